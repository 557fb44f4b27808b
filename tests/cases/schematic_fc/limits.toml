[[spec]]
name = "fc"
figure = "ac.fc_mhz"
min = 180
max = 220
unit = "MHz"

[[spec]]
name = "vtune"
figure = "ac.vtune_v"
min = 1.0
max = 1.3
unit = "V"
