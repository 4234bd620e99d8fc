# The corners of lcvco and the five rows of its start-up and tuning benches
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[spec]]
name = "band_low"
figure = "tune.f_min_ghz"
max = 2.2
unit = "GHz"

[[spec]]
name = "band_high"
figure = "tune.f_max_ghz"
min = 2.7
unit = "GHz"

[[spec]]
name = "core_current"
figure = "startup.i_core_ma"
max = 4
unit = "mA"

[[spec]]
name = "swing"
figure = "startup.swing_mv"
min = 400
unit = "mV"

[[spec]]
name = "startup_time"
figure = "startup.startup_ns"
max = 200
unit = "ns"

[[spec]]
name = "startup_time_mc"
figure = "startup.startup_ns"
max = 200
unit = "ns"
samples = 30
corners = ["ss_hot", "ss_cold"]
