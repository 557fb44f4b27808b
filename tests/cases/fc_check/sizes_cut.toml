# a sizes file cut mid-number in its last line: p = 0.3 cut to p = 0 (still TOML); no end of line
[node.int1]
c_side_drawn_f = 0.9e-12
p = 0