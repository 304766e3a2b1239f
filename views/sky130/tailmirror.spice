* tailmirror from driver-sky130.toml, written by annulet views; do not edit
* tail mirror, N = 8, units of two fingers of 8000 nm by 500 nm, 130 uA into MR
.subckt tailmirror ibias tail vss
XMR_0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMR_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_0 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_1 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_2 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_3 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_4 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_6 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_7 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_8 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_9 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_10 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_11 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_12 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_13 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_14 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMT_15 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=1.12 PS=8.28
XMD_0 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=1.12 PD=8.28 AS=2.12 PS=16.53
XMD_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.12 PD=16.53 AS=1.12 PS=8.28
.ends tailmirror
