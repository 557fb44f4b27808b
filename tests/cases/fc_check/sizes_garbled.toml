[node.int1
c_side_drawn_f = 0.9e-12
