Neutralization capacitors: Cx1 and Cx2 at the typical corner (tt, 27 C)

* Include the kit's tt section and the built cell
* `make characterise` writes both files into the run folder beside this deck.
.include header.spice
.include cxpair.spice
.temp 27

* Drive inp alone and hold every other port at ground, so each output's source carries one capacitor's current
Vinp inp 0 dc 0 ac 1
Vinn inn 0 dc 0 ac 0
Voutp outp 0 dc 0
Voutn outn 0 dc 0
xdut inp inn outp outn cxpair

.control
set num_threads=1
ac lin 1 10meg 10meg

* Take C = |Im I| / (2 pi f V) at 10 MHz, with 1 V of drive
let cx_left_ff = abs(imag(i(voutp))) / (2 * pi * 10e6) * 1e15
let cross_ff = abs(imag(i(voutn))) / (2 * pi * 10e6) * 1e15
echo "cx_left_ff = $&cx_left_ff"
echo "cross_ff = $&cross_ff"

* Drive inn alone for Cx2
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 10meg 10meg
let cx_right_ff = abs(imag(i(voutn))) / (2 * pi * 10e6) * 1e15
echo "cx_right_ff = $&cx_right_ff"
.endc
.end
