v {xschem version=3.4.7 file_version=1.2
* GENERATED from design/lpf4_sizes.toml by xschem/gen_lpf4.py: do not edit by hand.
* The sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 40 0 0 {name=p2 lab=inn}
C {opin.sym} -900 80 2 0 {name=p3 lab=outp}
C {opin.sym} -900 120 2 0 {name=p4 lab=outn}
C {ipin.sym} -900 160 0 0 {name=p5 lab=rep_inp}
C {ipin.sym} -900 200 0 0 {name=p6 lab=rep_inn}
C {opin.sym} -900 240 2 0 {name=p7 lab=rep_outp}
C {opin.sym} -900 280 2 0 {name=p8 lab=rep_outn}
C {opin.sym} -900 320 2 0 {name=p9 lab=vcm}
C {ipin.sym} -900 360 0 0 {name=p10 lab=vtune}
C {iopin.sym} -900 400 0 0 {name=p11 lab=vdd}
C {ipin.sym} -900 440 0 0 {name=p12 lab=pd}
C {iopin.sym} -900 480 0 0 {name=p13 lab=vss}
C {gm_cell.sym} 0 0 0 0 {name=Xs1g1}
N -80 -20 -120 -20 {lab=inp}
C {lab_pin.sym} -120 -20 0 0 {name=l1 sig_type=std_logic lab=inp}
N -80 20 -120 20 {lab=inn}
C {lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=inn}
N 80 -20 120 -20 {lab=s1a_p}
C {lab_pin.sym} 120 -20 2 0 {name=l3 sig_type=std_logic lab=s1a_p}
N 80 20 120 20 {lab=s1a_n}
C {lab_pin.sym} 120 20 2 0 {name=l4 sig_type=std_logic lab=s1a_n}
N 0 -80 0 -120 {lab=vtune}
C {lab_pin.sym} 0 -120 1 0 {name=l5 sig_type=std_logic lab=vtune}
N -20 80 -20 120 {lab=vsl}
C {lab_pin.sym} -20 120 3 0 {name=l6 sig_type=std_logic lab=vsl}
N 20 80 20 120 {lab=vss}
C {lab_pin.sym} 20 120 3 0 {name=l7 sig_type=std_logic lab=vss}
C {gm_cell.sym} 520 0 0 0 {name=Xs1g3}
N 440 -20 400 -20 {lab=s1b_n}
C {lab_pin.sym} 400 -20 0 0 {name=l8 sig_type=std_logic lab=s1b_n}
N 440 20 400 20 {lab=s1b_p}
C {lab_pin.sym} 400 20 0 0 {name=l9 sig_type=std_logic lab=s1b_p}
N 600 -20 640 -20 {lab=s1a_p}
C {lab_pin.sym} 640 -20 2 0 {name=l10 sig_type=std_logic lab=s1a_p}
N 600 20 640 20 {lab=s1a_n}
C {lab_pin.sym} 640 20 2 0 {name=l11 sig_type=std_logic lab=s1a_n}
N 520 -80 520 -120 {lab=vtune}
C {lab_pin.sym} 520 -120 1 0 {name=l12 sig_type=std_logic lab=vtune}
N 500 80 500 120 {lab=vsl}
C {lab_pin.sym} 500 120 3 0 {name=l13 sig_type=std_logic lab=vsl}
N 540 80 540 120 {lab=vss}
C {lab_pin.sym} 540 120 3 0 {name=l14 sig_type=std_logic lab=vss}
C {gm_cell_gq1.sym} 1040 0 0 0 {name=Xs1q}
N 960 -20 920 -20 {lab=s1a_n}
C {lab_pin.sym} 920 -20 0 0 {name=l15 sig_type=std_logic lab=s1a_n}
N 960 20 920 20 {lab=s1a_p}
C {lab_pin.sym} 920 20 0 0 {name=l16 sig_type=std_logic lab=s1a_p}
N 1120 -20 1160 -20 {lab=s1a_p}
C {lab_pin.sym} 1160 -20 2 0 {name=l17 sig_type=std_logic lab=s1a_p}
N 1120 20 1160 20 {lab=s1a_n}
C {lab_pin.sym} 1160 20 2 0 {name=l18 sig_type=std_logic lab=s1a_n}
N 1040 -80 1040 -120 {lab=vtune}
C {lab_pin.sym} 1040 -120 1 0 {name=l19 sig_type=std_logic lab=vtune}
N 1020 80 1020 120 {lab=vsl}
C {lab_pin.sym} 1020 120 3 0 {name=l20 sig_type=std_logic lab=vsl}
N 1060 80 1060 120 {lab=vss}
C {lab_pin.sym} 1060 120 3 0 {name=l21 sig_type=std_logic lab=vss}
C {gm_cell.sym} 1560 0 0 0 {name=Xs1g2a}
N 1480 -20 1440 -20 {lab=s1a_p}
C {lab_pin.sym} 1440 -20 0 0 {name=l22 sig_type=std_logic lab=s1a_p}
N 1480 20 1440 20 {lab=s1a_n}
C {lab_pin.sym} 1440 20 0 0 {name=l23 sig_type=std_logic lab=s1a_n}
N 1640 -20 1680 -20 {lab=s1b_p}
C {lab_pin.sym} 1680 -20 2 0 {name=l24 sig_type=std_logic lab=s1b_p}
N 1640 20 1680 20 {lab=s1b_n}
C {lab_pin.sym} 1680 20 2 0 {name=l25 sig_type=std_logic lab=s1b_n}
N 1560 -80 1560 -120 {lab=vtune}
C {lab_pin.sym} 1560 -120 1 0 {name=l26 sig_type=std_logic lab=vtune}
N 1540 80 1540 120 {lab=vsl}
C {lab_pin.sym} 1540 120 3 0 {name=l27 sig_type=std_logic lab=vsl}
N 1580 80 1580 120 {lab=vss}
C {lab_pin.sym} 1580 120 3 0 {name=l28 sig_type=std_logic lab=vss}
C {gm_cell.sym} 2080 0 0 0 {name=Xs1g2b}
N 2000 -20 1960 -20 {lab=s1a_p}
C {lab_pin.sym} 1960 -20 0 0 {name=l29 sig_type=std_logic lab=s1a_p}
N 2000 20 1960 20 {lab=s1a_n}
C {lab_pin.sym} 1960 20 0 0 {name=l30 sig_type=std_logic lab=s1a_n}
N 2160 -20 2200 -20 {lab=s1b_p}
C {lab_pin.sym} 2200 -20 2 0 {name=l31 sig_type=std_logic lab=s1b_p}
N 2160 20 2200 20 {lab=s1b_n}
C {lab_pin.sym} 2200 20 2 0 {name=l32 sig_type=std_logic lab=s1b_n}
N 2080 -80 2080 -120 {lab=vtune}
C {lab_pin.sym} 2080 -120 1 0 {name=l33 sig_type=std_logic lab=vtune}
N 2060 80 2060 120 {lab=vsl}
C {lab_pin.sym} 2060 120 3 0 {name=l34 sig_type=std_logic lab=vsl}
N 2100 80 2100 120 {lab=vss}
C {lab_pin.sym} 2100 120 3 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 470 0 0 {name=Xcs1aa
model=cap_cmim
w=2.835u
l=2.835u
m=16
spiceprefix=""
}
N 0 440 0 400 {lab=s1a_p}
C {lab_pin.sym} 0 400 1 0 {name=l36 sig_type=std_logic lab=s1a_p}
N 0 500 0 540 {lab=s1a_n}
C {lab_pin.sym} 0 540 3 0 {name=l37 sig_type=std_logic lab=s1a_n}
C {sg13g2_pr/cap_cmim.sym} 220 470 0 0 {name=Xcs1ab
model=cap_cmim
w=2.835u
l=2.835u
m=16
spiceprefix=""
}
N 220 440 220 400 {lab=s1a_n}
C {lab_pin.sym} 220 400 1 0 {name=l38 sig_type=std_logic lab=s1a_n}
N 220 500 220 540 {lab=s1a_p}
C {lab_pin.sym} 220 540 3 0 {name=l39 sig_type=std_logic lab=s1a_p}
C {sg13g2_pr/cap_cmim.sym} 440 470 0 0 {name=Xcs1ba
model=cap_cmim
w=2.935u
l=2.935u
m=36
spiceprefix=""
}
N 440 440 440 400 {lab=s1b_p}
C {lab_pin.sym} 440 400 1 0 {name=l40 sig_type=std_logic lab=s1b_p}
N 440 500 440 540 {lab=s1b_n}
C {lab_pin.sym} 440 540 3 0 {name=l41 sig_type=std_logic lab=s1b_n}
C {sg13g2_pr/cap_cmim.sym} 660 470 0 0 {name=Xcs1bb
model=cap_cmim
w=2.935u
l=2.935u
m=36
spiceprefix=""
}
N 660 440 660 400 {lab=s1b_n}
C {lab_pin.sym} 660 400 1 0 {name=l42 sig_type=std_logic lab=s1b_n}
N 660 500 660 540 {lab=s1b_p}
C {lab_pin.sym} 660 540 3 0 {name=l43 sig_type=std_logic lab=s1b_p}
C {gm_cell.sym} 2900 0 0 0 {name=Xs2g1}
N 2820 -20 2780 -20 {lab=s1b_p}
C {lab_pin.sym} 2780 -20 0 0 {name=l44 sig_type=std_logic lab=s1b_p}
N 2820 20 2780 20 {lab=s1b_n}
C {lab_pin.sym} 2780 20 0 0 {name=l45 sig_type=std_logic lab=s1b_n}
N 2980 -20 3020 -20 {lab=s2a_p}
C {lab_pin.sym} 3020 -20 2 0 {name=l46 sig_type=std_logic lab=s2a_p}
N 2980 20 3020 20 {lab=s2a_n}
C {lab_pin.sym} 3020 20 2 0 {name=l47 sig_type=std_logic lab=s2a_n}
N 2900 -80 2900 -120 {lab=vtune}
C {lab_pin.sym} 2900 -120 1 0 {name=l48 sig_type=std_logic lab=vtune}
N 2880 80 2880 120 {lab=vsl}
C {lab_pin.sym} 2880 120 3 0 {name=l49 sig_type=std_logic lab=vsl}
N 2920 80 2920 120 {lab=vss}
C {lab_pin.sym} 2920 120 3 0 {name=l50 sig_type=std_logic lab=vss}
C {gm_cell.sym} 3420 0 0 0 {name=Xs2g3}
N 3340 -20 3300 -20 {lab=outn}
C {lab_pin.sym} 3300 -20 0 0 {name=l51 sig_type=std_logic lab=outn}
N 3340 20 3300 20 {lab=outp}
C {lab_pin.sym} 3300 20 0 0 {name=l52 sig_type=std_logic lab=outp}
N 3500 -20 3540 -20 {lab=s2a_p}
C {lab_pin.sym} 3540 -20 2 0 {name=l53 sig_type=std_logic lab=s2a_p}
N 3500 20 3540 20 {lab=s2a_n}
C {lab_pin.sym} 3540 20 2 0 {name=l54 sig_type=std_logic lab=s2a_n}
N 3420 -80 3420 -120 {lab=vtune}
C {lab_pin.sym} 3420 -120 1 0 {name=l55 sig_type=std_logic lab=vtune}
N 3400 80 3400 120 {lab=vsl}
C {lab_pin.sym} 3400 120 3 0 {name=l56 sig_type=std_logic lab=vsl}
N 3440 80 3440 120 {lab=vss}
C {lab_pin.sym} 3440 120 3 0 {name=l57 sig_type=std_logic lab=vss}
C {gm_cell_gq2.sym} 3940 0 0 0 {name=Xs2q}
N 3860 -20 3820 -20 {lab=s2a_n}
C {lab_pin.sym} 3820 -20 0 0 {name=l58 sig_type=std_logic lab=s2a_n}
N 3860 20 3820 20 {lab=s2a_p}
C {lab_pin.sym} 3820 20 0 0 {name=l59 sig_type=std_logic lab=s2a_p}
N 4020 -20 4060 -20 {lab=s2a_p}
C {lab_pin.sym} 4060 -20 2 0 {name=l60 sig_type=std_logic lab=s2a_p}
N 4020 20 4060 20 {lab=s2a_n}
C {lab_pin.sym} 4060 20 2 0 {name=l61 sig_type=std_logic lab=s2a_n}
N 3940 -80 3940 -120 {lab=vtune}
C {lab_pin.sym} 3940 -120 1 0 {name=l62 sig_type=std_logic lab=vtune}
N 3920 80 3920 120 {lab=vsl}
C {lab_pin.sym} 3920 120 3 0 {name=l63 sig_type=std_logic lab=vsl}
N 3960 80 3960 120 {lab=vss}
C {lab_pin.sym} 3960 120 3 0 {name=l64 sig_type=std_logic lab=vss}
C {gm_cell.sym} 4460 0 0 0 {name=Xs2g2a}
N 4380 -20 4340 -20 {lab=s2a_p}
C {lab_pin.sym} 4340 -20 0 0 {name=l65 sig_type=std_logic lab=s2a_p}
N 4380 20 4340 20 {lab=s2a_n}
C {lab_pin.sym} 4340 20 0 0 {name=l66 sig_type=std_logic lab=s2a_n}
N 4540 -20 4580 -20 {lab=outp}
C {lab_pin.sym} 4580 -20 2 0 {name=l67 sig_type=std_logic lab=outp}
N 4540 20 4580 20 {lab=outn}
C {lab_pin.sym} 4580 20 2 0 {name=l68 sig_type=std_logic lab=outn}
N 4460 -80 4460 -120 {lab=vtune}
C {lab_pin.sym} 4460 -120 1 0 {name=l69 sig_type=std_logic lab=vtune}
N 4440 80 4440 120 {lab=vsl}
C {lab_pin.sym} 4440 120 3 0 {name=l70 sig_type=std_logic lab=vsl}
N 4480 80 4480 120 {lab=vss}
C {lab_pin.sym} 4480 120 3 0 {name=l71 sig_type=std_logic lab=vss}
C {gm_cell.sym} 4980 0 0 0 {name=Xs2g2b}
N 4900 -20 4860 -20 {lab=s2a_p}
C {lab_pin.sym} 4860 -20 0 0 {name=l72 sig_type=std_logic lab=s2a_p}
N 4900 20 4860 20 {lab=s2a_n}
C {lab_pin.sym} 4860 20 0 0 {name=l73 sig_type=std_logic lab=s2a_n}
N 5060 -20 5100 -20 {lab=outp}
C {lab_pin.sym} 5100 -20 2 0 {name=l74 sig_type=std_logic lab=outp}
N 5060 20 5100 20 {lab=outn}
C {lab_pin.sym} 5100 20 2 0 {name=l75 sig_type=std_logic lab=outn}
N 4980 -80 4980 -120 {lab=vtune}
C {lab_pin.sym} 4980 -120 1 0 {name=l76 sig_type=std_logic lab=vtune}
N 4960 80 4960 120 {lab=vsl}
C {lab_pin.sym} 4960 120 3 0 {name=l77 sig_type=std_logic lab=vsl}
N 5000 80 5000 120 {lab=vss}
C {lab_pin.sym} 5000 120 3 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 470 0 0 {name=Xcs2aa
model=cap_cmim
w=2.91u
l=2.91u
m=16
spiceprefix=""
}
N 2900 440 2900 400 {lab=s2a_p}
C {lab_pin.sym} 2900 400 1 0 {name=l79 sig_type=std_logic lab=s2a_p}
N 2900 500 2900 540 {lab=s2a_n}
C {lab_pin.sym} 2900 540 3 0 {name=l80 sig_type=std_logic lab=s2a_n}
C {sg13g2_pr/cap_cmim.sym} 3120 470 0 0 {name=Xcs2ab
model=cap_cmim
w=2.91u
l=2.91u
m=16
spiceprefix=""
}
N 3120 440 3120 400 {lab=s2a_n}
C {lab_pin.sym} 3120 400 1 0 {name=l81 sig_type=std_logic lab=s2a_n}
N 3120 500 3120 540 {lab=s2a_p}
C {lab_pin.sym} 3120 540 3 0 {name=l82 sig_type=std_logic lab=s2a_p}
C {sg13g2_pr/cap_cmim.sym} 3340 470 0 0 {name=Xcs2ba
model=cap_cmim
w=2.925u
l=2.925u
m=36
spiceprefix=""
}
N 3340 440 3340 400 {lab=outp}
C {lab_pin.sym} 3340 400 1 0 {name=l83 sig_type=std_logic lab=outp}
N 3340 500 3340 540 {lab=outn}
C {lab_pin.sym} 3340 540 3 0 {name=l84 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 3560 470 0 0 {name=Xcs2bb
model=cap_cmim
w=2.925u
l=2.925u
m=36
spiceprefix=""
}
N 3560 440 3560 400 {lab=outn}
C {lab_pin.sym} 3560 400 1 0 {name=l85 sig_type=std_logic lab=outn}
N 3560 500 3560 540 {lab=outp}
C {lab_pin.sym} 3560 540 3 0 {name=l86 sig_type=std_logic lab=outp}
C {gm_cell.sym} 0 1150 0 0 {name=Xrg}
N -80 1130 -120 1130 {lab=rep_inp}
C {lab_pin.sym} -120 1130 0 0 {name=l87 sig_type=std_logic lab=rep_inp}
N -80 1170 -120 1170 {lab=rep_inn}
C {lab_pin.sym} -120 1170 0 0 {name=l88 sig_type=std_logic lab=rep_inn}
N 80 1130 120 1130 {lab=rep_outp}
C {lab_pin.sym} 120 1130 2 0 {name=l89 sig_type=std_logic lab=rep_outp}
N 80 1170 120 1170 {lab=rep_outn}
C {lab_pin.sym} 120 1170 2 0 {name=l90 sig_type=std_logic lab=rep_outn}
N 0 1070 0 1030 {lab=vtune}
C {lab_pin.sym} 0 1030 1 0 {name=l91 sig_type=std_logic lab=vtune}
N -20 1230 -20 1270 {lab=vsl}
C {lab_pin.sym} -20 1270 3 0 {name=l92 sig_type=std_logic lab=vsl}
N 20 1230 20 1270 {lab=vss}
C {lab_pin.sym} 20 1270 3 0 {name=l93 sig_type=std_logic lab=vss}
C {gm_cell.sym} 520 1150 0 0 {name=Xro}
N 440 1130 400 1130 {lab=vcm}
C {lab_pin.sym} 400 1130 0 0 {name=l94 sig_type=std_logic lab=vcm}
N 440 1170 400 1170 {lab=vcm}
C {lab_pin.sym} 400 1170 0 0 {name=l95 sig_type=std_logic lab=vcm}
N 600 1130 640 1130 {lab=rep_outp}
C {lab_pin.sym} 640 1130 2 0 {name=l96 sig_type=std_logic lab=rep_outp}
N 600 1170 640 1170 {lab=rep_outn}
C {lab_pin.sym} 640 1170 2 0 {name=l97 sig_type=std_logic lab=rep_outn}
N 520 1070 520 1030 {lab=vtune}
C {lab_pin.sym} 520 1030 1 0 {name=l98 sig_type=std_logic lab=vtune}
N 500 1230 500 1270 {lab=vsl}
C {lab_pin.sym} 500 1270 3 0 {name=l99 sig_type=std_logic lab=vsl}
N 540 1230 540 1270 {lab=vss}
C {lab_pin.sym} 540 1270 3 0 {name=l100 sig_type=std_logic lab=vss}
C {gm_cell_damp.sym} 1040 1150 0 0 {name=Xrd}
N 960 1130 920 1130 {lab=rep_outn}
C {lab_pin.sym} 920 1130 0 0 {name=l101 sig_type=std_logic lab=rep_outn}
N 960 1170 920 1170 {lab=rep_outp}
C {lab_pin.sym} 920 1170 0 0 {name=l102 sig_type=std_logic lab=rep_outp}
N 1120 1130 1160 1130 {lab=rep_outp}
C {lab_pin.sym} 1160 1130 2 0 {name=l103 sig_type=std_logic lab=rep_outp}
N 1120 1170 1160 1170 {lab=rep_outn}
C {lab_pin.sym} 1160 1170 2 0 {name=l104 sig_type=std_logic lab=rep_outn}
N 1040 1070 1040 1030 {lab=vtune}
C {lab_pin.sym} 1040 1030 1 0 {name=l105 sig_type=std_logic lab=vtune}
N 1020 1230 1020 1270 {lab=vsl}
C {lab_pin.sym} 1020 1270 3 0 {name=l106 sig_type=std_logic lab=vsl}
N 1060 1230 1060 1270 {lab=vss}
C {lab_pin.sym} 1060 1270 3 0 {name=l107 sig_type=std_logic lab=vss}
C {gm_cell.sym} 1560 1150 0 0 {name=Xria}
N 1480 1130 1440 1130 {lab=rep_outp}
C {lab_pin.sym} 1440 1130 0 0 {name=l108 sig_type=std_logic lab=rep_outp}
N 1480 1170 1440 1170 {lab=rep_outn}
C {lab_pin.sym} 1440 1170 0 0 {name=l109 sig_type=std_logic lab=rep_outn}
N 1640 1130 1680 1130 {lab=rep_da}
C {lab_pin.sym} 1680 1130 2 0 {name=l110 sig_type=std_logic lab=rep_da}
N 1640 1170 1680 1170 {lab=rep_da}
C {lab_pin.sym} 1680 1170 2 0 {name=l111 sig_type=std_logic lab=rep_da}
N 1560 1070 1560 1030 {lab=vtune}
C {lab_pin.sym} 1560 1030 1 0 {name=l112 sig_type=std_logic lab=vtune}
N 1540 1230 1540 1270 {lab=vsl}
C {lab_pin.sym} 1540 1270 3 0 {name=l113 sig_type=std_logic lab=vsl}
N 1580 1230 1580 1270 {lab=vss}
C {lab_pin.sym} 1580 1270 3 0 {name=l114 sig_type=std_logic lab=vss}
C {gm_cell.sym} 2080 1150 0 0 {name=Xrib}
N 2000 1130 1960 1130 {lab=rep_outp}
C {lab_pin.sym} 1960 1130 0 0 {name=l115 sig_type=std_logic lab=rep_outp}
N 2000 1170 1960 1170 {lab=rep_outn}
C {lab_pin.sym} 1960 1170 0 0 {name=l116 sig_type=std_logic lab=rep_outn}
N 2160 1130 2200 1130 {lab=rep_db}
C {lab_pin.sym} 2200 1130 2 0 {name=l117 sig_type=std_logic lab=rep_db}
N 2160 1170 2200 1170 {lab=rep_db}
C {lab_pin.sym} 2200 1170 2 0 {name=l118 sig_type=std_logic lab=rep_db}
N 2080 1070 2080 1030 {lab=vtune}
C {lab_pin.sym} 2080 1030 1 0 {name=l119 sig_type=std_logic lab=vtune}
N 2060 1230 2060 1270 {lab=vsl}
C {lab_pin.sym} 2060 1270 3 0 {name=l120 sig_type=std_logic lab=vsl}
N 2100 1230 2100 1270 {lab=vss}
C {lab_pin.sym} 2100 1270 3 0 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 1150 0 0 {name=Xcrepa
model=cap_cmim
w=2.855u
l=2.855u
m=16
spiceprefix=""
}
N 2600 1120 2600 1080 {lab=rep_outp}
C {lab_pin.sym} 2600 1080 1 0 {name=l122 sig_type=std_logic lab=rep_outp}
N 2600 1180 2600 1220 {lab=rep_outn}
C {lab_pin.sym} 2600 1220 3 0 {name=l123 sig_type=std_logic lab=rep_outn}
C {sg13g2_pr/cap_cmim.sym} 2820 1150 0 0 {name=Xcrepb
model=cap_cmim
w=2.855u
l=2.855u
m=16
spiceprefix=""
}
N 2820 1120 2820 1080 {lab=rep_outn}
C {lab_pin.sym} 2820 1080 1 0 {name=l124 sig_type=std_logic lab=rep_outn}
N 2820 1180 2820 1220 {lab=rep_outp}
C {lab_pin.sym} 2820 1220 3 0 {name=l125 sig_type=std_logic lab=rep_outp}
C {gm_cell_vcm.sym} 3290 1150 0 0 {name=Xvc}
N 3210 1130 3170 1130 {lab=vcmi}
C {lab_pin.sym} 3170 1130 0 0 {name=l126 sig_type=std_logic lab=vcmi}
N 3210 1170 3170 1170 {lab=vcmi}
C {lab_pin.sym} 3170 1170 0 0 {name=l127 sig_type=std_logic lab=vcmi}
N 3370 1130 3410 1130 {lab=vcmi}
C {lab_pin.sym} 3410 1130 2 0 {name=l128 sig_type=std_logic lab=vcmi}
N 3370 1170 3410 1170 {lab=vcmi}
C {lab_pin.sym} 3410 1170 2 0 {name=l129 sig_type=std_logic lab=vcmi}
N 3290 1070 3290 1030 {lab=vtune}
C {lab_pin.sym} 3290 1030 1 0 {name=l130 sig_type=std_logic lab=vtune}
N 3270 1230 3270 1270 {lab=vsl}
C {lab_pin.sym} 3270 1270 3 0 {name=l131 sig_type=std_logic lab=vsl}
N 3310 1230 3310 1270 {lab=vss}
C {lab_pin.sym} 3310 1270 3 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3810 1150 0 0 {name=Xmsn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 3830 1120 3830 1080 {lab=vcmi}
C {lab_pin.sym} 3830 1080 1 0 {name=l133 sig_type=std_logic lab=vcmi}
N 3790 1150 3750 1150 {lab=pdb}
C {lab_pin.sym} 3750 1150 0 0 {name=l134 sig_type=std_logic lab=pdb}
N 3830 1180 3830 1220 {lab=vcm}
C {lab_pin.sym} 3830 1220 3 0 {name=l135 sig_type=std_logic lab=vcm}
N 3830 1150 3940 1150 {lab=vss}
C {lab_pin.sym} 3940 1150 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4170 1150 0 0 {name=Xmsp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 4190 1180 4190 1220 {lab=vcmi}
C {lab_pin.sym} 4190 1220 3 0 {name=l137 sig_type=std_logic lab=vcmi}
N 4150 1150 4110 1150 {lab=pd}
C {lab_pin.sym} 4110 1150 0 0 {name=l138 sig_type=std_logic lab=pd}
N 4190 1120 4190 1080 {lab=vcm}
C {lab_pin.sym} 4190 1080 1 0 {name=l139 sig_type=std_logic lab=vcm}
N 4190 1150 4300 1150 {lab=vtune}
C {lab_pin.sym} 4300 1150 2 0 {name=l140 sig_type=std_logic lab=vtune}
C {vcm_keeper.sym} 4530 1150 0 0 {name=Xkp}
N 4610 1150 4650 1150 {lab=vcm}
C {lab_pin.sym} 4650 1150 2 0 {name=l141 sig_type=std_logic lab=vcm}
N 4510 1070 4510 1030 {lab=vtune}
C {lab_pin.sym} 4510 1030 1 0 {name=l142 sig_type=std_logic lab=vtune}
N 4550 1070 4550 1030 {lab=vdd}
C {lab_pin.sym} 4550 1030 1 0 {name=l143 sig_type=std_logic lab=vdd}
N 4530 1230 4530 1270 {lab=vss}
C {lab_pin.sym} 4530 1270 3 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 1150 0 0 {name=Xmf1
l=0.13u
w=2310u
ng=168
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 5320 1120 5320 1080 {lab=vsl}
C {lab_pin.sym} 5320 1080 1 0 {name=l145 sig_type=std_logic lab=vsl}
N 5280 1150 5240 1150 {lab=pdb}
C {lab_pin.sym} 5240 1150 0 0 {name=l146 sig_type=std_logic lab=pdb}
N 5320 1180 5320 1220 {lab=vf}
C {lab_pin.sym} 5320 1220 3 0 {name=l147 sig_type=std_logic lab=vf}
N 5320 1150 5430 1150 {lab=vss}
C {lab_pin.sym} 5430 1150 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 1150 0 0 {name=Xmf2
l=0.13u
w=2310u
ng=168
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 5680 1120 5680 1080 {lab=vf}
C {lab_pin.sym} 5680 1080 1 0 {name=l149 sig_type=std_logic lab=vf}
N 5640 1150 5600 1150 {lab=pdb}
C {lab_pin.sym} 5600 1150 0 0 {name=l150 sig_type=std_logic lab=pdb}
N 5680 1180 5680 1220 {lab=vss}
C {lab_pin.sym} 5680 1220 3 0 {name=l151 sig_type=std_logic lab=vss}
N 5680 1150 5790 1150 {lab=vss}
C {lab_pin.sym} 5790 1150 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6020 1150 0 0 {name=Xmbn
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 6040 1120 6040 1080 {lab=pdb}
C {lab_pin.sym} 6040 1080 1 0 {name=l153 sig_type=std_logic lab=pdb}
N 6000 1150 5960 1150 {lab=pd}
C {lab_pin.sym} 5960 1150 0 0 {name=l154 sig_type=std_logic lab=pd}
N 6040 1180 6040 1220 {lab=vss}
C {lab_pin.sym} 6040 1220 3 0 {name=l155 sig_type=std_logic lab=vss}
N 6040 1150 6150 1150 {lab=vss}
C {lab_pin.sym} 6150 1150 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6380 1150 0 0 {name=Xmbp
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 6400 1180 6400 1220 {lab=pdb}
C {lab_pin.sym} 6400 1220 3 0 {name=l157 sig_type=std_logic lab=pdb}
N 6360 1150 6320 1150 {lab=pd}
C {lab_pin.sym} 6320 1150 0 0 {name=l158 sig_type=std_logic lab=pd}
N 6400 1120 6400 1080 {lab=vdd}
C {lab_pin.sym} 6400 1080 1 0 {name=l159 sig_type=std_logic lab=vdd}
N 6400 1150 6510 1150 {lab=vdd}
C {lab_pin.sym} 6510 1150 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6740 1150 0 0 {name=Xmhp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 6760 1180 6760 1220 {lab=outp}
C {lab_pin.sym} 6760 1220 3 0 {name=l161 sig_type=std_logic lab=outp}
N 6720 1150 6680 1150 {lab=pdb}
C {lab_pin.sym} 6680 1150 0 0 {name=l162 sig_type=std_logic lab=pdb}
N 6760 1120 6760 1080 {lab=vtune}
C {lab_pin.sym} 6760 1080 1 0 {name=l163 sig_type=std_logic lab=vtune}
N 6760 1150 6870 1150 {lab=vtune}
C {lab_pin.sym} 6870 1150 2 0 {name=l164 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 1150 0 0 {name=Xmhn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 7120 1180 7120 1220 {lab=outn}
C {lab_pin.sym} 7120 1220 3 0 {name=l165 sig_type=std_logic lab=outn}
N 7080 1150 7040 1150 {lab=pdb}
C {lab_pin.sym} 7040 1150 0 0 {name=l166 sig_type=std_logic lab=pdb}
N 7120 1120 7120 1080 {lab=vtune}
C {lab_pin.sym} 7120 1080 1 0 {name=l167 sig_type=std_logic lab=vtune}
N 7120 1150 7230 1150 {lab=vtune}
C {lab_pin.sym} 7230 1150 2 0 {name=l168 sig_type=std_logic lab=vtune}
T {Section 1 (architecture §2.2, Q1 = 0.541196): Gm1, Gm3, Gq, Gm2; nodes s1a, s1b (V1, V2), two cap_cmim each in anti-parallel} -120 -220 0 0 0.35 0.35 {}
T {Section 2 (architecture §2.2, Q2 = 1.30656): Gm1, Gm3, Gq, Gm2; nodes s2a, s2b (V1, V2), two cap_cmim each in anti-parallel} 2780 -220 0 0 0.35 0.35 {}
T {Tuning replica (architecture §2.4):
unit cell onto its own node, damping cell, two MIMs} -120 910 0 0 0.35 0.35 {}
T {vcm (architecture §2.2, §2.5):
the six inverters at reduced width, all signal pins on vcmi;
a switch vcmi - vcm, on while pd = 0; the keeper on vcm} 3170 890 0 0 0.35 0.35 {}
T {Power-down (architecture §2.5):
footer stack, pd buffer on vdd, output hold switches} 5180 910 0 0 0.35 0.35 {}
T {lpf4: fully differential fourth-order Butterworth Gm-C low-pass, fc = 200 MHz (euclay — architecture of the IF channel filter, §2.2-2.5)
GENERATED from design/lpf4_sizes.toml by xschem/gen_lpf4.py (euclay.blocks.lpf4 INSTANCES): do not edit by hand;
the sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic
Gm cells: gm_cell (unit, Gm = 1.384 mS), gm_cell_gq1, gm_cell_gq2, gm_cell_damp, gm_cell_vcm; c_side = 1.101 pF a node side, each MIM mim_units x mim_units square cap_cmim of side mim_unit_um; vcm_keeper: the keeper of the pin vcm while off, on a scaled copy of the footer
every cell's NMOS sources on vsl (the footer's drain), its PMOS sources and bulks on vtune

Xs1g1: gm_cell, Gm1, input to V1: in inp/inn, out s1a_p/s1a_n
Xs1g3: gm_cell, Gm3, -V2 to V1 (inputs swapped: the minus sign): in s1b_n/s1b_p, out s1a_p/s1a_n
Xs1q: gm_cell_gq1, Gq, wired as a resistor on V1: in s1a_n/s1a_p, out s1a_p/s1a_n
Xs1g2a: gm_cell, Gm2, V1 to V2: in s1a_p/s1a_n, out s1b_p/s1b_n
Xs1g2b: gm_cell, Gm2, V1 to V2: in s1a_p/s1a_n, out s1b_p/s1b_n
Xcs1aa: cap_cmim 4 x 4 units of 2.835 x 2.835 um of node s1a, top plate (c0, PLUS) on s1a_p, bottom on s1a_n
Xcs1ab: cap_cmim 4 x 4 units of 2.835 x 2.835 um of node s1a, top plate (c0, PLUS) on s1a_n, bottom on s1a_p
Xcs1ba: cap_cmim 6 x 6 units of 2.935 x 2.935 um of node s1b, top plate (c0, PLUS) on s1b_p, bottom on s1b_n
Xcs1bb: cap_cmim 6 x 6 units of 2.935 x 2.935 um of node s1b, top plate (c0, PLUS) on s1b_n, bottom on s1b_p

Xs2g1: gm_cell, Gm1, input to V1: in s1b_p/s1b_n, out s2a_p/s2a_n
Xs2g3: gm_cell, Gm3, -V2 to V1 (inputs swapped: the minus sign): in outn/outp, out s2a_p/s2a_n
Xs2q: gm_cell_gq2, Gq, wired as a resistor on V1: in s2a_n/s2a_p, out s2a_p/s2a_n
Xs2g2a: gm_cell, Gm2, V1 to V2: in s2a_p/s2a_n, out outp/outn
Xs2g2b: gm_cell, Gm2, V1 to V2: in s2a_p/s2a_n, out outp/outn
Xcs2aa: cap_cmim 4 x 4 units of 2.91 x 2.91 um of node s2a, top plate (c0, PLUS) on s2a_p, bottom on s2a_n
Xcs2ab: cap_cmim 4 x 4 units of 2.91 x 2.91 um of node s2a, top plate (c0, PLUS) on s2a_n, bottom on s2a_p
Xcs2ba: cap_cmim 6 x 6 units of 2.925 x 2.925 um of node s2b, top plate (c0, PLUS) on outp, bottom on outn
Xcs2bb: cap_cmim 6 x 6 units of 2.925 x 2.925 um of node s2b, top plate (c0, PLUS) on outn, bottom on outp

Xrg: gm_cell, the replica's unit cell: in rep_inp/rep_inn, out rep_outp/rep_outn
Xro: gm_cell, a dummy output on the replica's node, its inputs on vcm: in vcm/vcm, out rep_outp/rep_outn
Xrd: gm_cell_damp, the replica's damping cell (about 0.1 Gm), wired as a resistor: in rep_outn/rep_outp, out rep_outp/rep_outn
Xria: gm_cell, a dummy input on the replica's node, its outputs joined: in rep_outp/rep_outn, out rep_da/rep_da
Xrib: gm_cell, a dummy input on the replica's node, its outputs joined: in rep_outp/rep_outn, out rep_db/rep_db
Xcrepa: cap_cmim 4 x 4 units of 2.855 x 2.855 um of node rep, top plate (c0, PLUS) on rep_outp, bottom on rep_outn
Xcrepb: cap_cmim 4 x 4 units of 2.855 x 2.855 um of node rep, top plate (c0, PLUS) on rep_outn, bottom on rep_outp

Xvc: gm_cell_vcm, the vcm cell: every signal pin on one net, at the cell's trip point: in vcmi/vcmi, out vcmi/vcmi
Xmsn: sg13_lv_nmos w 1 um l 0.13 um ng 1, vcm switch NMOS, the vcm cell's output vcmi to the pin vcm, on while pd = 0 (d vcmi, g pdb, s vcm, b vss)
Xmsp: sg13_lv_pmos w 2 um l 0.13 um ng 1, vcm switch PMOS, vcmi to vcm, gated by pd (d vcmi, g pd, s vcm, b vtune)
Xkp: vcm_keeper, the keeper of the pin vcm while off, always on, from vtune to vss through its own footer copy gated by vdd: two diode-connected PMOS in series, vcm between them

Xmf1: sg13_lv_nmos w 2310 um l 0.13 um ng 168, footer, vsl to vss, gated by pdb (off when pd = 1) (d vsl, g pdb, s vf, b vss)
Xmf2: sg13_lv_nmos w 2310 um l 0.13 um ng 168, footer, vsl to vss, gated by pdb (off when pd = 1) (d vf, g pdb, s vss, b vss)
Xmbn: sg13_lv_nmos w 4 um l 0.13 um ng 2, pd buffer NMOS, pdb = not pd (d pdb, g pd, s vss, b vss)
Xmbp: sg13_lv_pmos w 10 um l 0.13 um ng 4, pd buffer PMOS on vdd (d pdb, g pd, s vdd, b vdd)
Xmhp: sg13_lv_pmos w 1 um l 0.13 um ng 1, output hold switch to vtune while off (d outp, g pdb, s vtune, b vtune)
Xmhn: sg13_lv_pmos w 1 um l 0.13 um ng 1, output hold switch to vtune while off (d outn, g pdb, s vtune, b vtune)} -900 1600 0 0 0.3 0.3 {}
