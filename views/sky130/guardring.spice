* guardring from driver-sky130.toml, written by annulet views; do not edit
* guard ring, tap and metal only
.subckt guardring vss
.ends guardring
