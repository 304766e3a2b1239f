Driver stage: systematic output offset, with no mismatch, with both inputs at vcm

* Feed the block and its ideal reference from vdd
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vcm vcm 0 {vcm}

* Hold both inputs at vcm, so any difference of the outputs is the layout's own
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set num_threads=1
op

* Take v(outp) - v(outn) in mV, positive when M1 carries more current than M2
let offset_mv = (v(outp) - v(outn)) * 1e3
print offset_mv
.endc
.end
