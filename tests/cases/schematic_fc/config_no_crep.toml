[[spec]]
name = "fc_load"
figure = "ac.fc_mhz"
min = 180
max = 220
unit = "MHz"
at = {temp = [-40, 27, 125], cout = ["20f", "100f"]}
