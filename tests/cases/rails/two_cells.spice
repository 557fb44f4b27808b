* test input for tests/test_rails.py: two Gm cells flattened by hand, INV1, INV2 and INV6 of each,
* each cell on a vt rail of its own (a port, as vtune) and a vsl rail of its own (an inner net, as vsl)
.subckt two in_p in_n out_p out_n vta vtb vss
* cell a: in -> mid
Xa_mp1 mid_n in_p vta vta sg13_lv_pmos w=4u l=0.2u ng=2 m=1
Xa_mn1 mid_n in_p vsla vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
Xa_mp2 mid_p in_n vta vta sg13_lv_pmos w=4u l=0.2u ng=2 m=1
Xa_mn2 mid_p in_n vsla vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
Xa_mp6 mid_n mid_n vta vta sg13_lv_pmos w=2u l=0.15u ng=2 m=1
Xa_mn6 mid_n mid_n vsla vss sg13_lv_nmos w=1u l=0.15u ng=2 m=1
* cell b: mid -> out
Xb_mp1 out_n mid_p vtb vtb sg13_lv_pmos w=4u l=0.2u ng=2 m=1
Xb_mn1 out_n mid_p vslb vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
Xb_mp2 out_p mid_n vtb vtb sg13_lv_pmos w=4u l=0.2u ng=2 m=1
Xb_mn2 out_p mid_n vslb vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
Xb_mp6 out_n out_n vtb vtb sg13_lv_pmos w=2u l=0.15u ng=2 m=1
Xb_mn6 out_n out_n vslb vss sg13_lv_nmos w=1u l=0.15u ng=2 m=1
.ends two
