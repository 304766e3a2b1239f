* cxpair from driver-sky130.toml, written by annulet views; do not edit
* neutralization capacitors, one MIM of 2070 nm by 2070 nm per side
.subckt cxpair inp inn outp outn
XCx1 inp outp sky130_fd_pr__cap_mim_m3_1 W=2.07 L=2.07
XCx2 inn outn sky130_fd_pr__cap_mim_m3_1 W=2.07 L=2.07
.ends cxpair
