# SKY130 recipe at the greatest values the drawer takes
#
# The default recipe with the input pair's finger and the MIM's width at their
# greatest values (lengths in nm). loadpair sets the block's edges.

kit = "sky130"

[diffpair]
fingers = 8
finger_width = 9730
length = 150
dummies = 1

[tailmirror]
ratio = 8
finger_width = 8000
length = 500
dummies = 1
reference_current = 130

[loadpair]
segments = 4
width = 1410
length = 27205
dummies = 1

[biaspair]
segments = 4
width = 1410
length = 16505
dummies = 1

[cxpair]
width = 3455
length = 2105

[bias]
vcm = 1200
