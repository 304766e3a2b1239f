Driver stage: operating point of M1 and the capacitances on outn

* Bias the block as the ac bench does, with the inputs on vcm
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vcm vcm 0 {vcm}
Vinp inp 0 dc {vcm}
Vinn inn 0 dc {vcm}
xdut inp inn outp outn vcm ibias vdd 0 driver

.control
set num_threads=1
op

* Read one finger of M1 and MT and one segment of RL1; every finger and segment has the same bias
let m1_id_ua = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[id] * 1e6
let m1_gm_ms = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[gm] * 1e3
let m1_gds_us = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[gds] * 1e6
let m1_vdsat_mv = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
let mt_vdsat_mv = @m.xdut.xtail.xmt_0.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
let outn_mv = v(outn) * 1e3
let tail_mv = v(xdut.tail) * 1e3
let m1_vds_mv = outn_mv - tail_mv
print m1_id_ua m1_gm_ms m1_gds_us m1_vdsat_mv mt_vdsat_mv outn_mv tail_mv m1_vds_mv

* Read one MT finger's output conductance; the tail's output resistance is that of all MT fingers together
let mt_gds_us = @m.xdut.xtail.xmt_0.msky130_fd_pr__nfet_01v8[gds] * 1e6
print mt_gds_us

* Read what loads outn: M1's drain junction and gate overlap, BSIM's own gate-drain term, RL1's end and Cx2
* BSIM's cgd leaves the overlap out, so cgdo is read beside it.
let m1_capbd_ff = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[capbd] * 1e15
let m1_cgdo_ff = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[cgdo] * 1e15
let m1_cgd_ff = @m.xdut.xpair.xm1_0.msky130_fd_pr__nfet_01v8[cgd] * 1e15
let rl_end_ff = @c.xdut.xload.xr1_0.xc1.c0[capacitance] * 1e15
let cx2_ff = @c.xdut.xcx.xcx2.c1[capacitance] * 1e15
print m1_capbd_ff m1_cgdo_ff m1_cgd_ff rl_end_ff cx2_ff
.endc
.end
