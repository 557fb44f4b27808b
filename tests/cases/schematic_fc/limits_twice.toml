[[spec]]
name = "fc"
figure = "ac.fc_mhz"
min = 180
max = 220
unit = "MHz"

[[spec]]
name = "fc"
figure = "ac.fc_post_mhz"
min = 180
max = 220
unit = "MHz"
