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
