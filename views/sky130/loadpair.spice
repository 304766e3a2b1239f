* loadpair from driver-sky130.toml, written by annulet views; do not edit
* load resistors, 2 segments of 1410 nm by 13000 nm in parallel per side
.subckt loadpair outp outn vdd vss
XR1_0 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=13
XR1_1 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=13
XR2_0 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=13
XR2_1 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=13
XRD_0 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=13
XRD_1 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=13
.ends loadpair
