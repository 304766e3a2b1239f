Tail mirror: MT at the slow, hot corner (ss, 125 C)

* Include the kit's ss section with the recipe's iref, and the built cell
* `make characterise` writes both files into the run folder beside this deck.
.include header.spice
.include tailmirror.spice
.temp 125

* Feed the ideal reference source from the supply
* Vdd feeds nothing else, so its 1.62 V changes no figure of this deck.
Vdd vdd 0 1.62
Iref vdd ibias {iref}

* Hold MT's drain at an assumed bias of 0.4 V
* No run of the block gives the voltage of its tail node yet.
Vtail tail 0 0.4
xdut ibias tail 0 tailmirror

.control
set num_threads=1
op

* Read one MT finger; every finger has the same bias
let tail_ua = -i(vtail) * 1e6
let mt_vdsat_mv = @m.xdut.xmt_0.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
let mt_vth_mv = @m.xdut.xmt_0.msky130_fd_pr__nfet_01v8[vth] * 1e3
let mt_vgs_mv = v(ibias) * 1e3
let mt_vds_mv = v(tail) * 1e3
let mt_gds_us = @m.xdut.xmt_0.msky130_fd_pr__nfet_01v8[gds] * 1e6

echo "tail_ua = $&tail_ua"
echo "mt_vdsat_mv = $&mt_vdsat_mv"
echo "mt_vth_mv = $&mt_vth_mv"
echo "mt_vgs_mv = $&mt_vgs_mv"
echo "mt_vds_mv = $&mt_vds_mv"
echo "mt_gds_us = $&mt_gds_us"

* Take the mirror's output resistance from 10 mV either side
dc Vtail 0.39 0.41 0.01
let itail = -i(vtail)
let mt_rout_kohm = 0.02 / (itail[2] - itail[0]) * 1e-3
echo "mt_rout_kohm = $&mt_rout_kohm"
.endc
.end
