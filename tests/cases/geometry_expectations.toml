# Geometry expectations: what each cell that `make gds` builds must have (architecture §3.3, design
# review R9). Written by hand, apart from the generators and their manifests; euclay.geometry holds
# both the manifest and the GDS of each cell to its entry. One table a primitive kind, one
# sub-table a parameter set, named as the cell in euclay/cells.py.
#
#   ring             "ptap", "ntap" or "none": a closed ring of that tap, contacted on all four
#                    sides, around every transistor gate of the cell
#   rows             diffusion rows (Activ that holds gates)
#   dummies_per_row  dummy gates a row: 2, one at each end (the only count the check decides)
#   mim_grid         cmim_array only: [rows, cols] of the capacitor's own MIM units
#   dummy_ring       cmim_array only: a ring of dummy MIMs around them
#   mim_grids        blocks only: [rows, cols] of every MIM array placed, each in its dummy ring
#
# A block (lpf4) is judged as one flattened drawing: ring is the tap of the closed ring that each
# placed cell's gates must lie in, rows counts every diffusion row of the block, and the MIMs over
# each Metal5 plate must form one of the mim_grids with its dummy ring.
#
# A cell with no entry here, or an entry with no cell, fails the check.

[inverter_array.inverter_array_a]      # L 0.13 um, wn 0.30, wp 0.60, one inverter of 2 fingers
ring = "none"
rows = 2                               # the NMOS row and the PMOS row
dummies_per_row = [2, 2]

[inverter_array.inverter_array_b]      # L 0.20 um, wn 0.50, wp 1.20, fingers 2, 4, 6
ring = "none"
rows = 2
dummies_per_row = [2, 2]

[inverter_array.inverter_array_c]      # L 0.30 um, finger widths per inverter, fingers 8, 4
ring = "none"
rows = 2
dummies_per_row = [2, 2]

[inverter_array.inverter_array_d]      # a gate length per inverter: 0.13, 0.20, 0.13 um
ring = "none"
rows = 2
dummies_per_row = [2, 2]

[guard_ring.guard_ring_a]              # ptap ring 0.30 um wide around a one-inverter array
ring = "ptap"
rows = 2
dummies_per_row = [2, 2]

[guard_ring.guard_ring_b]              # ntap ring 0.50 um wide (on vt) around a one-inverter array
ring = "ntap"
rows = 2
dummies_per_row = [2, 2]

[guard_ring.guard_ring_c]              # ptap ring 1.00 um wide around a two-inverter array
ring = "ptap"
rows = 2
dummies_per_row = [2, 2]

[gm_cell.gm_cell]                      # six inverters in two mirrored arrays of three inside a ptap ring on vss (architecture §2.1, design review R17)
ring = "ptap"
rows = 4                               # each array's NMOS row and PMOS row
dummies_per_row = [2, 2, 2, 2]

# lpf4's Gm cell variants: the gm_cell at other sizes
[gm_cell.gm_cell_gq1]
ring = "ptap"
rows = 4
dummies_per_row = [2, 2, 2, 2]

[gm_cell.gm_cell_gq2]
ring = "ptap"
rows = 4
dummies_per_row = [2, 2, 2, 2]

[gm_cell.gm_cell_damp]
ring = "ptap"
rows = 4
dummies_per_row = [2, 2, 2, 2]

[gm_cell.gm_cell_vcm]
ring = "ptap"
rows = 4
dummies_per_row = [2, 2, 2, 2]

# lpf4's small device cells, each in a ptap ring on vss
[lpf4_part.lpf4_footer]                # mf1 over mf2, stacked, in two rows facing each other
ring = "ptap"
rows = 2
dummies_per_row = [2, 2]

[lpf4_part.lpf4_pdbuf]                 # the NMOS row and the PMOS row
ring = "ptap"
rows = 2
dummies_per_row = [2, 2]

[lpf4_part.lpf4_vcm_switch]            # the NMOS row and the PMOS row
ring = "ptap"
rows = 2
dummies_per_row = [2, 2]

[lpf4_part.lpf4_hold]                  # mhp and mhn in one PMOS row
ring = "ptap"
rows = 1
dummies_per_row = [2]

[lpf4_part.vcm_keeper]                 # the footer copy, mpb and mpt
ring = "ptap"
rows = 3
dummies_per_row = [2, 2, 2]

# cap_cmim arrays: no transistors, so no ring and no diffusion rows.
[cmim_array.cmim_array_a]              # 1 x 2 units, no dummy ring: 2 MIMs
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [1, 2]
dummy_ring = false

[cmim_array.cmim_array_b]              # 2 x 3 units in a ring of dummies: 4 x 5 MIMs
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [2, 3]
dummy_ring = true

[cmim_array.cmim_array_c]              # a C1 node's MIM: 4 x 4 units in a ring of dummies, 6 x 6 MIMs
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [4, 4]
dummy_ring = true

# lpf4's node MIMs: mim_units x mim_units units in a ring of dummies (design/lpf4_sizes.toml)
[cmim_array.lpf4_c_s1a_mim]
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [4, 4]
dummy_ring = true

[cmim_array.lpf4_c_rep_mim]
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [4, 4]
dummy_ring = true

[cmim_array.lpf4_c_s2a_mim]
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [4, 4]
dummy_ring = true

[cmim_array.lpf4_c_s1b_mim]
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [6, 6]
dummy_ring = true

[cmim_array.lpf4_c_s2b_mim]
ring = "none"
rows = 0
dummies_per_row = []
mim_grid = [6, 6]
dummy_ring = true

# The filter: 16 Gm cells of 4 rows each, the footer (4), the pd buffer (2), the vcm switch (2),
# the hold switches (1) and the keeper (3), each cell in its own ptap ring; two MIM arrays a node,
# s1a, rep and s2a of 4 x 4 units, s1b and s2b of 6 x 6.
[lpf4.lpf4]
ring = "ptap"
rows = 74
dummies_per_row = [2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2,
                   2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2, 2]
mim_grids = [[4, 4], [4, 4], [4, 4], [4, 4], [4, 4], [4, 4], [6, 6], [6, 6], [6, 6], [6, 6]]
