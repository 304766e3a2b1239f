Driver stage: supply current with the bias reference

* Feed the block and the ideal reference from vdd, and hold the inputs' common mode on vcm
Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vcm vcm 0 {vcm}
xdut inp inn outp outn vcm ibias vdd 0 driver

* Load each output with 100 fF
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set num_threads=1
op

* Take the current from vdd, which also feeds the reference
let idd_ma = -i(vdd) * 1e3
print idd_ma
.endc
.end
