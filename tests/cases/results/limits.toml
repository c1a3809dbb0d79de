# limits for the results tests
[[spec]]
name = "gain"
figure = "dc.gain_vv"
min = 9.9
max = 10.1
unit = "V/V"

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 0.4
unit = "us"

[[spec]]
name = "noise"
figure = "noise.en_nv"
max = 25
stretch = true
unit = "nV/rtHz"
