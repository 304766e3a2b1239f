* biaspair from driver-sky130.toml, written by annulet views; do not edit
* gate bias resistors, 2 segments of 1410 nm by 7650 nm in parallel per side
.subckt biaspair inp inn vcm vss
XR1_0 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=7.65
XR1_1 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=7.65
XR2_0 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=7.65
XR2_1 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=7.65
XRD_0 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=7.65
XRD_1 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=7.65
.ends biaspair
