# Second input-pair size for the SKY130 drawer
#
# Lengths in nm. Each side holds 4 fingers of 2 um, with two dummy gates at
# each row end. At tt a load segment of 690 by 6000 nm is 3356.1 Ohm, so each
# load resistor is 839.0 Ohm, and a bias segment of 2850 by 9255 nm is 1199.0 Ohm,
# so each bias resistor is 299.8 Ohm. Each MIM is 3000 by 1500 nm, 10.395 fF at tt,
# drawn oblong so that LVS sees its width and length the right way round.

kit = "sky130"

[diffpair]
fingers = 4          # per device
finger_width = 2000
length = 150
dummies = 2          # per row end

[tailmirror]
ratio = 4
finger_width = 2000
length = 300
dummies = 2
reference_current = 100

[loadpair]
segments = 4
width = 690
length = 6000
dummies = 2

[biaspair]
segments = 4
width = 2850
length = 9255
dummies = 1

[cxpair]
width = 3000
length = 1500

[bias]
vcm = 1200
