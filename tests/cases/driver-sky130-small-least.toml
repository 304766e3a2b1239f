# Second SKY130 size at the least values the drawer takes
#
# The second size with the input pair's and the tail mirror's fingers and both
# resistor bodies at their least values (lengths in nm).

kit = "sky130"

[diffpair]
fingers = 4
finger_width = 1200
length = 150
dummies = 2

[tailmirror]
ratio = 4
finger_width = 1500
length = 300
dummies = 2
reference_current = 100

[loadpair]
segments = 4
width = 690
length = 510
dummies = 2

[biaspair]
segments = 4
width = 2850
length = 510
dummies = 1

[cxpair]
width = 3000
length = 1500

[bias]
vcm = 1200
