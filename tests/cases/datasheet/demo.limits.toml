# Datasheet test case: corners and rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "transfer.sensitivity_mv_per_ff"
min = 0.6745
max = 0.7455
unit = "mV/fF"

[[spec]]
name = "offset"
figure = "offset.output_mv"
max = 20
unit = "mV"
corners = ["tt"]

[[spec]]
name = "leak"
figure = "powerdown.current_na"
max = 300
unit = "nA"
at = { temp = [-20, 85] }

[[spec]]
name = "margin"
figure = "stability.pm_reset_deg"
min = 60
unit = "deg"

[[spec]]
name = "noise"
figure = "noise.density_dbv"
max = -106
unit = "dBV/rtHz"

[[spec]]
name = "noise_stretch"
figure = "noise.density_dbv"
max = -110
unit = "dBV/rtHz"
stretch = true
