* biaspair from driver-sky130.toml, written by annulet views; do not edit
* gate bias resistors, 4 segments of 1410 nm by 80300 nm in parallel per side
.subckt biaspair inp inn vcm vss
XR1_0 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR1_1 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR1_2 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR1_3 vcm inp vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR2_0 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR2_1 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR2_2 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XR2_3 vcm inn vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XRD_0 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=80.3
XRD_1 vss vss vss sky130_fd_pr__res_high_po W=1.41 L=80.3
.ends biaspair
