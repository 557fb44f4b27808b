* test input for tests/test_rails.py: two_cells.spice with each INV1 split into one device a finger,
* one finger of each pair with drain and source swapped, as Magic writes them
.subckt two in_p in_n out_p out_n vta vtb vss
X0 mid_n in_p vta vta sg13_lv_pmos w=2u l=0.2u
X1 vta in_p mid_n vta sg13_lv_pmos w=2u l=0.2u
X2 mid_n in_p vsla vss sg13_lv_nmos w=1u l=0.2u
X3 vsla in_p mid_n vss sg13_lv_nmos w=1u l=0.2u
X4 mid_p in_n vta vta sg13_lv_pmos w=2u l=0.2u
X5 vta in_n mid_p vta sg13_lv_pmos w=2u l=0.2u
X6 mid_p in_n vsla vss sg13_lv_nmos w=1u l=0.2u
X7 mid_p in_n vsla vss sg13_lv_nmos w=1u l=0.2u
X8 out_n mid_p vtb vtb sg13_lv_pmos w=2u l=0.2u
X9 vtb mid_p out_n vtb sg13_lv_pmos w=2u l=0.2u
X10 out_n mid_p vslb vss sg13_lv_nmos w=1u l=0.2u
X11 vslb mid_p out_n vss sg13_lv_nmos w=1u l=0.2u
X12 out_n out_n vtb vtb sg13_lv_pmos w=1u l=0.15u
X13 out_n out_n vtb vtb sg13_lv_pmos w=1u l=0.15u
.ends two
