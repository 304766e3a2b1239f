One load segment: resistance and substrate capacitance at its output end, at tt

* Include the case's library
.include corner.spice

* Hold the vdd end at 1.8 V and draw the segment's operating current from the output end
* 121 uA is a quarter of one side's current in the extracted driver at tt (0.79 V across RL).
Vdd vdd 0 1.8
Vsub sub 0 0
Iout out 0 dc 121u ac 1
xsegment vdd out sub sky130_fd_pr__res_high_po_1p41 l=27.205

.control
set num_threads=1

* Take the resistance at the operating point
op
let r_ohm = (1.8 - v(out)) / 121u
print r_ohm

* Take the capacitance at the output end from the admittance at 1 GHz
* The AC current leaves the node, so v(out) is minus the segment's impedance.
ac dec 10 1meg 10g
let c_ff = -1e15 * imag(1 / v(out)) / (2 * pi * frequency)
meas ac c_end_ff find c_ff at=1g
.endc
.end
