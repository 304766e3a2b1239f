Extracted driver: differential gain and bandwidth at tt, 100 fF per output, under one model library

* Include the case's library and swaps, the bench bias and the extracted block
.include corner.spice
.include bias.spice
.include driver.spice

* Feed the block and its ideal reference from vdd
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vcm vcm 0 {vcm}

* Drive the inputs around vcm with half the AC on each, in opposite phase
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set num_threads=1
ac dec 40 1meg 20g

* Take the edge 3 dB below the gain at 10 MHz
* A sweep that never reaches the edge leaves bw_hz undefined, and bw_mhz then fails the run.
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10meg
let edge = gain_db - 3
meas ac bw_hz when gain = edge fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc
.end
