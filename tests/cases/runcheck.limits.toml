kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "dc.gain"
min = 1

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 2.5
samples = 3
statistic = "sigma"
corners = ["tt"]
