# the lcvco corners in another order than the specification's
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
