# A signoff configuration written for the datasheet's tests (not a design's): two corners, a
# binding row and a stretch row, each at 27 C.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 27
res = "wcs"
cap = "wcs"

[[spec]]
name = "fc"
figure = "ac.fc_mhz"
min = 180
max = 220
unit = "MHz"
at = {temp = [27]}

[[spec]]
name = "ipd"
figure = "pd.ipd_ua"
max = 2
unit = "uA"
stretch = true
at = {temp = [27]}
