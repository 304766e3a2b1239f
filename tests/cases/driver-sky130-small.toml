# Second input-pair size for the SKY130 drawer
#
# Lengths in nm. Each side holds 4 fingers of 2 um, with two dummy gates at
# each row end.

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
segments = 2
width = 2850
length = 4000
dummies = 1
