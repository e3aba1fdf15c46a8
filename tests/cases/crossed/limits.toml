kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a small case for tests/test_crossed_table.py"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "follower_saturation"
figure = "follower.sink_margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "settling"
figure = "settle.t01_ns"
max = 50
unit = "ns"
at = {temp = [-40, 105]}

[[spec]]
name = "settling_stretch"
figure = "settle.t001_ns"
max = 50
unit = "ns"
stretch = true
