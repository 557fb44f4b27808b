* two integrator nodes of a made-up extraction, for the node wiring tests
.subckt blk a_p a_n b_p b_n vss
X0 a_p__s1 a_n__s1 vss vss sg13_lv_nmos w=1u l=0.13u
R0 a_p a_p__s1 2.5
R1 a_n a_n__s1 2.5
R2 b_p b_p__s1 1.0
R3 b_n b_n__s1 1.0
C0 a_p vss 10f
C1 a_p__s1 vss 2e-15
C2 a_n vss 11f
C3 a_p a_n 3f
C4 a_n__s1 a_p__s1 1f
C5 a_p b_n 0.5f
C6 b_p vss 20f
C7 b_n vss 20f
C8 b_p b_n 0.25f
C9 b_p__s1 b_p 7f
.ends blk
