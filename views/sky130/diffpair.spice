* diffpair from driver-sky130.toml, written by annulet views; do not edit
* input pair, 8 fingers of 5000 nm by 180 nm per side
.subckt diffpair inp inn outp outn tail vss
XM1_0 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_1 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_2 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_3 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_4 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_5 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_6 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM1_7 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_0 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_1 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_2 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_3 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_4 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_5 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_6 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XM2_7 outp inn tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=0.7 PS=5.28
XMD_0 tail vss tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=0.7 PD=5.28 AS=1.325 PS=10.53
XMD_1 tail vss tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.18 AD=1.325 PD=10.53 AS=0.7 PS=5.28
.ends diffpair
