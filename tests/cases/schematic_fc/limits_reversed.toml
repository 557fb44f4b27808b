[[spec]]
name = "fc"
figure = "ac.fc_mhz"
min = 220
max = 180
unit = "MHz"
