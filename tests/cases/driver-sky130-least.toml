# SKY130 recipe at the least values the drawer takes
#
# The default recipe with the input pair's and the tail mirror's fingers and both
# resistor bodies at their least values (lengths in nm).

kit = "sky130"

[diffpair]
fingers = 8
finger_width = 1200
length = 150
dummies = 1

[tailmirror]
ratio = 8
finger_width = 1500
length = 500
dummies = 1
reference_current = 130

[loadpair]
segments = 4
width = 1410
length = 510
dummies = 1

[biaspair]
segments = 4
width = 1410
length = 510
dummies = 1

[cxpair]
width = 2105
length = 2105

[bias]
vcm = 1200
