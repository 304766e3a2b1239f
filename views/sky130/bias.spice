* bench bias from driver-sky130.toml, written by annulet views; do not edit
* vcm sets the input common mode through RG1 and RG2, and iref feeds ibias from vdd
.param vcm = 1.2
.param iref = 130u
