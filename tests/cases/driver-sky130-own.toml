# A size of one's own for the SKY130 driver stage
#
# The committed recipe with the loads' segments lengthened from 27205 to 30000 nm,
# as a user's own size would change one value. make test draws it into
# build/sky130-own and signs off its planted faults on those views, so a fault's
# build must draw the views under test and not the committed recipe's.

kit = "sky130"

[diffpair]
fingers = 8          # per device
finger_width = 5000
length = 180             # written by annulet size
dummies = 1          # per row end

[tailmirror]
ratio = 8                # N, MT units per MR unit
finger_width = 8000      # a unit is two fingers around a shared drain
length = 500
dummies = 1              # per row end
reference_current = 130  # into MR, so the tail carries 1040 uA

# Each resistor is 4 segments in parallel, ABBA BAAB. A segment of 1410 by 30000 nm
# is 7197.8 Ohm at tt, so RL is 1799.4 Ohm. RG's segment length is sizing's: 80300 nm
# gives 4.7 kOhm, the top of its list, where k_min still keeps its aim.
[loadpair]
segments = 4         # per resistor, in parallel
width = 1410
length = 30000
dummies = 1          # per row end

[biaspair]
segments = 4         # per resistor, in parallel
width = 1410
length = 80300           # written by annulet size
dummies = 1          # per row end

# Cx1 and Cx2, each a cap_mim_m3_1 square, which sizing centres across the corners
# and their crossings on the extracted driver_nocx: 2070 nm is 9.86 fF at tt.
[cxpair]
width = 2070             # written by annulet size
length = 2070            # written by annulet size

# The input common mode, which the benches set on vcm
[bias]
vcm = 1200               # written by annulet size
