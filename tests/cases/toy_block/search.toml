# a search for the optimiser's tests, over the toy estimator beside it
estimator = "estimate.py"
points = ["tt"]
reruns = ["ss_cold_0.05p", "ff_hot_0.5p"]

[[objective]]
figure = "enc_e"
at = "tt"
unmeasured = 1000.0

[[objective]]
figure = "dispersion_e"
at = "tt"
unmeasured = 1000.0

[[constraint]]
figure = "current_na"
most = 20.0
at = ["tt", "ss_cold_0.05p", "ff_hot_0.5p"]

[[constraint]]
figure = "area_um2"
most = 350.0
at = ["tt"]

[[constraint]]
figure = "threshold_e"
least = 150.0
most = 190.0
at = ["tt"]

[[constraint]]
figure = "threshold_e"
least = 115.0
most = 235.0
at = ["ss_cold_0.05p", "ff_hot_0.5p"]

[[variable]]
key = "bias.ibias_na"
low = 2.0
high = 5.5
scale = "log"

[[variable]]
key = "bias.vth_step_v"
low = 0.08
high = 0.16
grid = 0.005

[[variable]]
key = "device.M1.w"
low = 0.15
high = 1.0
grid = 0.005

[[variable]]
key = "device.M5.l"
low = 6.0
high = 20.0
grid = 0.005
