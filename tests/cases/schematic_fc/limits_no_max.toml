[[spec]]
name = "fc"
figure = "ac.fc_mhz"
min = 180
unit = "MHz"
