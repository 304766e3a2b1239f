Driver stage: common-mode rejection, 100 fF per output

* Feed the block and its ideal reference from vdd
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vcm vcm 0 {vcm}

* Drive the inputs around vcm; the AC magnitudes are set in turn below
Vinp inp 0 dc {vcm} ac 0
Vinn inn 0 dc {vcm} ac 0
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set num_threads=1

* Differential drive, half the AC on each input in opposite phase; the outputs read as their difference
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac dec 40 1meg 10g
let adm = (v(outp) - v(outn))
set differential = $curplot

* Common-mode drive, both inputs together with 1 V; the outputs read as their mean
alter vinn acphase = 0
alter vinp acmag = 1
alter vinn acmag = 1
ac dec 40 1meg 10g
let acm = (v(outp) + v(outn)) / 2
let adm = {$differential}.adm

* The ratio at 1 GHz, and the common-mode gain at 10 MHz and 1 GHz, where the tail's capacitance shows
let ratio = db(mag(adm) / mag(acm))
let acm_db = db(mag(acm))
meas ac cmrr_db find ratio at=1g
meas ac acm_db_10meg find acm_db at=10meg
meas ac acm_db_1g find acm_db at=1g
meas ac cmrr_db_10meg find ratio at=10meg
.endc
.end
