# limits of a made-up bias block, for the datasheet's tests
kind = "models"
kit = "sky130"
models.no_liberty = "no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]                  # slow and cold
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "noise_1k"
about = "output noise at 1 kHz, worst branch"
figure = "noise.in_1k_pa"
max = 40
unit = "pA/rtHz"

[[spec]]
name = "trim_accuracy"
about = "worst output's error from 20 uA, \"after trim\""
figure = "trim.err_pct"
max = 5
unit = "%"
at = {temp = 27, vdd = [1.62, 1.80, 1.98]}

[[spec]]
name = "mismatch"
about = "sigma of (I1-I2)/mean"
figure = "mismatch.pair_pct"
max = 1
unit = "%"
samples = 30
statistic = "sigma"

[[spec]]
name = "supply_current"
about = "supply current less the outputs"
figure = "startup.iq_ua"
max = 100
unit = "uA"
corners = ["tt"]
reason = "typical only"
