* driver from driver-sky130.toml, written by annulet views; do not edit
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
* neutralization capacitors, one MIM of 2070 nm by 2070 nm per side
.subckt cxpair inp inn outp outn
XCx1 inp outp sky130_fd_pr__cap_mim_m3_1 W=2.07 L=2.07
XCx2 inn outn sky130_fd_pr__cap_mim_m3_1 W=2.07 L=2.07
.ends cxpair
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
* driver stage: load pair, neutralization capacitors, input pair, tail mirror and bias pair
.subckt driver inp inn outp outn vcm ibias vdd vss
Xload outp outn vdd vss loadpair
Xcx inp inn outp outn cxpair
Xpair inp inn outp outn tail vss diffpair
Xtail ibias tail vss tailmirror
Xbias inp inn vcm vss biaspair
.ends driver
