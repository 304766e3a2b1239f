Driver stage: mixed-mode Y parameters of driver and driver_nocx

* Feed every block and its ideal reference from vdd, and hold the common mode on vcm
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* Copy each block with its inputs on vcm and its outputs open, for the outputs' operating point
* Each copy carries no AC, so the vcvs below hold its block's outputs at the op with zero AC.
Iref_copy vdd ibias_copy {iref}
xcopy vcm vcm outp_copy outn_copy vcm ibias_copy vdd 0 driver
Iref_copy_nocx vdd ibias_copy_nocx {iref}
xcopy_nocx vcm vcm outp_copy_nocx outn_copy_nocx vcm ibias_copy_nocx vdd 0 driver_nocx

* Hold the inputs of driver at vcm and its outputs at the op, each through a source that can drive it
Iref vdd ibias {iref}
Vinp inp 0 dc {vcm} ac 0
Vinn inn 0 dc {vcm} ac 0 180
Eoutp holdp 0 outp_copy 0 1
Eoutn holdn 0 outn_copy 0 1
Voutp outp holdp dc 0 ac 0
Voutn outn holdn dc 0 ac 0 180
xdut inp inn outp outn vcm ibias vdd 0 driver
Cloadp outp 0 100f
Cloadn outn 0 100f

* Hold driver_nocx the same way
Iref_nocx vdd ibias_nocx {iref}
Vinp_nocx inp_nocx 0 dc {vcm} ac 0
Vinn_nocx inn_nocx 0 dc {vcm} ac 0 180
Eoutp_nocx holdp_nocx 0 outp_copy_nocx 0 1
Eoutn_nocx holdn_nocx 0 outn_copy_nocx 0 1
Voutp_nocx outp_nocx holdp_nocx dc 0 ac 0
Voutn_nocx outn_nocx holdn_nocx dc 0 ac 0 180
xdut_nocx inp_nocx inn_nocx outp_nocx outn_nocx vcm ibias_nocx vdd 0 driver_nocx
Cloadp_nocx outp_nocx 0 100f
Cloadn_nocx outn_nocx 0 100f

.control
set num_threads=1
op

* Report the DC current in the output sources, which is zero when they hold the op
let hold_ua = 1e6 * (abs(i(voutp)) + abs(i(voutn)) + abs(i(voutp_nocx)) + abs(i(voutn_nocx)))
print hold_ua

* Drive port 1 of driver with 1 V differential
alter vinp acmag = 0.5
alter vinn acmag = 0.5
ac dec 40 10meg 10g

* Form Y11,dd and Y21,dd with Id = (I+ - I-)/2, where I into the block is minus the source's current
let y11 = (i(vinn) - i(vinp)) / 2
let y21 = (i(voutn) - i(voutp)) / 2
set port1 = $curplot

* Drive port 2 of both blocks
alter vinp acmag = 0
alter vinn acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
alter voutp_nocx acmag = 0.5
alter voutn_nocx acmag = 0.5
ac dec 40 10meg 10g

* Form Y12,dd and Y22,dd, and bring Y11,dd and Y21,dd over from the first sweep
let y12 = (i(vinn) - i(vinp)) / 2
let y22 = (i(voutn) - i(voutp)) / 2
let y12_nocx = (i(vinn_nocx) - i(vinp_nocx)) / 2
let y11 = {$port1}.y11
let y21 = {$port1}.y21

* Compare |Y12,dd| without and with Cx, and read each one's per-side capacitance as +2 Im(Y12,dd)/w
let rejection = db(mag(y12_nocx) / mag(y12))
meas ac y12_rejection_db find rejection at=1g
let residual = 2 * imag(y12) / (2 * pi * frequency) * 1e15
let residual_nocx = 2 * imag(y12_nocx) / (2 * pi * frequency) * 1e15
meas ac dc_ff find residual at=1g
meas ac cgd_ff find residual_nocx at=1g

* Take the least Rollett k over the sweep's points, skipping any point where Y12 Y21 = 0 leaves k undefined
* With no point left, k_min stays undefined and its print fails the run.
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
  let k_min_mhz = real(frequency[least]) / 1e6
  let y11_re_ms = real(y11[least]) * 1e3
  let y11_im_ms = imag(y11[least]) * 1e3
  let y12_re_ms = real(y12[least]) * 1e3
  let y12_im_ms = imag(y12[least]) * 1e3
  let y21_re_ms = real(y21[least]) * 1e3
  let y21_im_ms = imag(y21[least]) * 1e3
  let y22_re_ms = real(y22[least]) * 1e3
  let y22_im_ms = imag(y22[least]) * 1e3
end
print k_min
print k_min_mhz
print y11_re_ms y11_im_ms y12_re_ms y12_im_ms
print y21_re_ms y21_im_ms y22_re_ms y22_im_ms

* Drive each output of driver alone at 1 GHz, for each side's Cgd - Cx from the single-ended Y parameters
alter voutp_nocx acmag = 0
alter voutn_nocx acmag = 0
alter voutp acmag = 1
alter voutn acmag = 0
ac lin 1 1g 1g
let y_inp_outp = -i(vinp)
let y_inn_outp = -i(vinn)
set outp_alone = $curplot
alter voutp acmag = 0
alter voutn acmag = 1
alter voutn acphase = 0
ac lin 1 1g 1g
let y_inp_outn = -i(vinp)
let y_inn_outn = -i(vinn)
let y_inp_outp = {$outp_alone}.y_inp_outp
let y_inn_outp = {$outp_alone}.y_inn_outp

* Take Cgd1 from inp to outn less Cx1 from inp to outp, and Cgd2 from inn to outp less Cx2 from inn to outn
let dc_side1_ff = imag(y_inp_outp - y_inp_outn) / (2 * pi * 1e9) * 1e15
let dc_side2_ff = imag(y_inn_outn - y_inn_outp) / (2 * pi * 1e9) * 1e15
print dc_side1_ff dc_side2_ff
.endc
.end
