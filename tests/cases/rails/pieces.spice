* test input for tests/test_rails.py: two Gm cells as Magic's RC extraction writes them, one device a
* finger, both cells on one vt (a port) and one vsl, every net in pieces NET__*, wired by R lines
.subckt two in_p in_n out_p out_n vt
+ vss
X0 mid_n__label5xt0 in_p__label0xt0 vt__label0xt1 vt__label0xt0 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u pre_layout=0
X1 vt__label0xt2 in_p__label0xt1 mid_n__label5xt1 vt__label0xt0 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u pre_layout=0
X2 mid_n__label5xt2 in_p__label0xt0 vsl__label1xt1 vss__label2xt0 sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X3 vsl__label1xt2 in_p__label0xt1 mid_n__label5xt3 vss__label2xt1 sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X4 mid_p__label6xt0 in_n__label3xt0 vt__label0xt9 vt__label0xt0 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u pre_layout=0
X5 mid_p__label6xt1 in_n__label3xt0 vsl__label1xt9 vss__label2xt2 sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X6 out_n__label7xt0 mid_p__label6xt2 vt__label0xt3 vt__label0xt0 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u pre_layout=0
X7 vt__label0xt4 mid_p__label6xt3 out_n__label7xt1 vt__label0xt0 sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.2u pre_layout=0
X8 out_n__label7xt2 mid_p__label6xt2 vsl__label1xt3 vss__label2xt3 sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X9 vsl__label1xt4 mid_p__label6xt3 out_n__label7xt3 vss__label2xt4 sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
Rw0 vt vt__label0xt1 0.5
Rw1 vt vt__label0xt2 0.6
Rw2 vt vt__label0xt3 2.1
Rw3 vt vt__label0xt4 2.3
Rw4 vsl vsl__label1xt1 0.7
Rw5 vsl vsl__label1xt2 0.8
Rw6 vsl vsl__label1xt3 1.9
Rw7 vsl vsl__label1xt4 2.2
C0 mid_n__label5xt0 vss 1.2f
C1 out_n__label7xt0 vss 1.3f
.ends
