# Stand-in specification for the datasheet tests: the five corners and the rows the generator reads.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
hbt = "typ"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "offset_sigma"
figure = "dc.offset_mv"
statistic = "sigma"
samples = 3
max = 1.5
corners = ["tt"]
unit = "mV"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.8
corners = ["tt"]
unit = "mW"

[[spec]]
name = "model_bandwidth"
figure = "model.bw_error_pct"
max = 15
unit = "%"
