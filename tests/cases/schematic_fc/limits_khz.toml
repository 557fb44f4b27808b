[[spec]]
name = "fc"
figure = "ac.fc_khz"
min = 180000
max = 220000
unit = "kHz"
