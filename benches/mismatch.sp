Driver stage: one mismatch sample, differential gain, least Rollett k, tail current and mean load

* Feed the block and its ideal reference from vdd, and hold the common mode on vcm
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* Sense the reference's current on its own, so the tail current is the supply's less it
Vref vdd reference 0
Iref reference ibias {iref}

* Hold the inputs at vcm, and couple the output sources through 1 F, so the sample keeps its own operating point
* A copy of the block, as the yparams bench uses, draws its own mismatch, and holding the outputs at its operating
* point moved the gain by up to 0.05 dB, about three times the sigma of the samples.
Vinp inp 0 dc {vcm} ac 0
Vinn inn 0 dc {vcm} ac 0 180
Voutp holdp 0 dc 0 ac 0
Voutn holdn 0 dc 0 ac 0 180
Choldp holdp outp 1
Choldn holdn outn 1
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
set num_threads=1

* Take the tail current as the supply current less the reference, and the mean load resistance as both
* loads' drop over it; the extracted block's devices are renumbered, so no device is read by name
op
let tail_ua = (-i(vdd) - i(vref)) * 1e6
let rl_ohm = (2 * v(vdd) - v(outp) - v(outn)) / (tail_ua * 1e-6)
print tail_ua rl_ohm

* Drive port 1 with 1 V differential
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 40 10meg 10g

* Form Y11,dd and Y21,dd with Id = (I+ - I-)/2, where I into the block is minus the source's current
let y11 = (i(vinn) - i(vinp)) / 2
let y21 = (i(voutn) - i(voutp)) / 2
set port1 = $curplot

* Drive port 2
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
ac dec 40 10meg 10g

* Form Y12,dd and Y22,dd, and bring Y11,dd and Y21,dd over from the first sweep
let y12 = (i(vinn) - i(vinp)) / 2
let y22 = (i(voutn) - i(voutp)) / 2
let y11 = {$port1}.y11
let y21 = {$port1}.y21

* Take the gain with the outputs open, -Y21 / Y22, where Y22 holds the 100 fF loads
let gain = db(-y21 / y22)
meas ac gain_db find gain at=10meg

* Take the least Rollett k over the sweep's points, skipping any point where Y12 Y21 = 0 leaves k undefined
* With no point left, k_min stays undefined and the judgement below fails the run.
let num = 2 * real(y11) * real(y22) - real(y12 * y21)
let den = mag(y12 * y21)
let least = -1
let j = 0
while j < length(frequency)
  if den[j] > 0
    if least < 0
      let least = j
    else
      if num[j] / den[j] < num[least] / den[least]
        let least = j
      end
    end
  end
  let j = j + 1
end
if least >= 0
  let k_min = num[least] / den[least]
end
print k_min

* Pass the sample when the gain is at least 12 dB and k_min is above 1
let pass = 0
if gain_db >= 12
  if k_min > 1
    let pass = 1
  end
end
print pass
.endc
.end
