* taprow from driver-sky130.toml, written by annulet views; do not edit
* tap row, tap and metal only
.subckt taprow vss
.ends taprow
