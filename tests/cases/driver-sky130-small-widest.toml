# Second SKY130 size at the widest MIM the drawer takes
#
# The second size with the MIM's width at its greatest value (lengths in nm).
# biaspair sets the block's edges.

kit = "sky130"

[diffpair]
fingers = 4
finger_width = 2000
length = 150
dummies = 2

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
width = 10655
length = 1500

[bias]
vcm = 1200
