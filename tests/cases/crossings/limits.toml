# Corners and rows for the crossing table tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "full_scale_typical"
figure = "full_scale.full_scale_ua"
min = 5.985
max = 6.615
corners = ["typical"]

[[spec]]
name = "full_scale_fast"
figure = "full_scale.full_scale_ua"
min = 5.04
max = 7.56
corners = ["fast"]
at = {temp = 27, vdd = 3.3}

[[spec]]
name = "full_scale_sigma"
figure = "full_scale.full_scale_ua"
max = 0.02
samples = 30
statistic = "sigma/mean"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 10
