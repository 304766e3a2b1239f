* loadpair from driver-sky130.toml, written by annulet views; do not edit
* load resistors, 4 segments of 1410 nm by 27205 nm in parallel per side
.subckt loadpair outp outn vdd vss
XR1_0 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR1_1 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR1_2 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR1_3 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR2_0 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR2_1 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR2_2 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XR2_3 vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XRD_0 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=27.205
XRD_1 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=27.205
.ends loadpair
