# Sizes of test nodes for the fc cross-check (architecture §2.3, eq. 4). Not the design's sizes.
# int1: gm 1.6 mS against 0.9 pF drawn, p 0.3: gm/(2 pi c) = 282.94 MHz, predicted fc 198.06 MHz.
[node.int1]
c_side_drawn_f = 0.9e-12
p = 0.3

[node.p_as_text]
c_side_drawn_f = 0.9e-12
p = "0.3"

[node.no_p]
c_side_drawn_f = 0.9e-12

[node.extra_key]
c_side_drawn_f = 0.9e-12
p = 0.3
c_parr_f = 0.27e-12

[node.p_one]
c_side_drawn_f = 0.9e-12
p = 1.0

[node.c_zero]
c_side_drawn_f = 0
p = 0.3
