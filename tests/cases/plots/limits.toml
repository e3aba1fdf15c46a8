# two corners and two rows, for tests/test_plots.py

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "swept"
figure = "bench.swept_e"
max = 250
at = {temp = [-40, 105]}

[[spec]]
name = "plain"
figure = "bench.plain_e"
max = 250
