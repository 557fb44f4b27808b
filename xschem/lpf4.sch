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
w=12.96u
l=12.96u
m=1
spiceprefix=""
}
N 0 440 0 400 {lab=s1a_p}
C {lab_pin.sym} 0 400 1 0 {name=l36 sig_type=std_logic lab=s1a_p}
N 0 500 0 540 {lab=s1a_n}
C {lab_pin.sym} 0 540 3 0 {name=l37 sig_type=std_logic lab=s1a_n}
C {sg13g2_pr/cap_cmim.sym} 220 470 0 0 {name=Xcs1ab
model=cap_cmim
w=12.96u
l=12.96u
m=1
spiceprefix=""
}
N 220 440 220 400 {lab=s1a_n}
C {lab_pin.sym} 220 400 1 0 {name=l38 sig_type=std_logic lab=s1a_n}
N 220 500 220 540 {lab=s1a_p}
C {lab_pin.sym} 220 540 3 0 {name=l39 sig_type=std_logic lab=s1a_p}
C {sg13g2_pr/cap_cmim.sym} 440 470 0 0 {name=Xcs1ba
model=cap_cmim
w=19.555u
l=19.555u
m=1
spiceprefix=""
}
N 440 440 440 400 {lab=s1b_p}
C {lab_pin.sym} 440 400 1 0 {name=l40 sig_type=std_logic lab=s1b_p}
N 440 500 440 540 {lab=s1b_n}
C {lab_pin.sym} 440 540 3 0 {name=l41 sig_type=std_logic lab=s1b_n}
C {sg13g2_pr/cap_cmim.sym} 660 470 0 0 {name=Xcs1bb
model=cap_cmim
w=19.555u
l=19.555u
m=1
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
w=13.235u
l=13.235u
m=1
spiceprefix=""
}
N 2900 440 2900 400 {lab=s2a_p}
C {lab_pin.sym} 2900 400 1 0 {name=l79 sig_type=std_logic lab=s2a_p}
N 2900 500 2900 540 {lab=s2a_n}
C {lab_pin.sym} 2900 540 3 0 {name=l80 sig_type=std_logic lab=s2a_n}
C {sg13g2_pr/cap_cmim.sym} 3120 470 0 0 {name=Xcs2ab
model=cap_cmim
w=13.235u
l=13.235u
m=1
spiceprefix=""
}
N 3120 440 3120 400 {lab=s2a_n}
C {lab_pin.sym} 3120 400 1 0 {name=l81 sig_type=std_logic lab=s2a_n}
N 3120 500 3120 540 {lab=s2a_p}
C {lab_pin.sym} 3120 540 3 0 {name=l82 sig_type=std_logic lab=s2a_p}
C {sg13g2_pr/cap_cmim.sym} 3340 470 0 0 {name=Xcs2ba
model=cap_cmim
w=19.405u
l=19.405u
m=1
spiceprefix=""
}
N 3340 440 3340 400 {lab=outp}
C {lab_pin.sym} 3340 400 1 0 {name=l83 sig_type=std_logic lab=outp}
N 3340 500 3340 540 {lab=outn}
C {lab_pin.sym} 3340 540 3 0 {name=l84 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 3560 470 0 0 {name=Xcs2bb
model=cap_cmim
w=19.405u
l=19.405u
m=1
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
C {gm_cell_damp.sym} 520 1150 0 0 {name=Xrd}
N 440 1130 400 1130 {lab=rep_outn}
C {lab_pin.sym} 400 1130 0 0 {name=l94 sig_type=std_logic lab=rep_outn}
N 440 1170 400 1170 {lab=rep_outp}
C {lab_pin.sym} 400 1170 0 0 {name=l95 sig_type=std_logic lab=rep_outp}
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
C {sg13g2_pr/cap_cmim.sym} 1040 1150 0 0 {name=Xcrepa
model=cap_cmim
w=13.55u
l=13.55u
m=1
spiceprefix=""
}
N 1040 1120 1040 1080 {lab=rep_outp}
C {lab_pin.sym} 1040 1080 1 0 {name=l101 sig_type=std_logic lab=rep_outp}
N 1040 1180 1040 1220 {lab=rep_outn}
C {lab_pin.sym} 1040 1220 3 0 {name=l102 sig_type=std_logic lab=rep_outn}
C {sg13g2_pr/cap_cmim.sym} 1260 1150 0 0 {name=Xcrepb
model=cap_cmim
w=13.55u
l=13.55u
m=1
spiceprefix=""
}
N 1260 1120 1260 1080 {lab=rep_outn}
C {lab_pin.sym} 1260 1080 1 0 {name=l103 sig_type=std_logic lab=rep_outn}
N 1260 1180 1260 1220 {lab=rep_outp}
C {lab_pin.sym} 1260 1220 3 0 {name=l104 sig_type=std_logic lab=rep_outp}
C {gm_cell_vcm.sym} 1730 1150 0 0 {name=Xvc}
N 1650 1130 1610 1130 {lab=vcmi}
C {lab_pin.sym} 1610 1130 0 0 {name=l105 sig_type=std_logic lab=vcmi}
N 1650 1170 1610 1170 {lab=vcmi}
C {lab_pin.sym} 1610 1170 0 0 {name=l106 sig_type=std_logic lab=vcmi}
N 1810 1130 1850 1130 {lab=vcmi}
C {lab_pin.sym} 1850 1130 2 0 {name=l107 sig_type=std_logic lab=vcmi}
N 1810 1170 1850 1170 {lab=vcmi}
C {lab_pin.sym} 1850 1170 2 0 {name=l108 sig_type=std_logic lab=vcmi}
N 1730 1070 1730 1030 {lab=vtune}
C {lab_pin.sym} 1730 1030 1 0 {name=l109 sig_type=std_logic lab=vtune}
N 1710 1230 1710 1270 {lab=vsl}
C {lab_pin.sym} 1710 1270 3 0 {name=l110 sig_type=std_logic lab=vsl}
N 1750 1230 1750 1270 {lab=vss}
C {lab_pin.sym} 1750 1270 3 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1150 0 0 {name=Xmsn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2270 1120 2270 1080 {lab=vcmi}
C {lab_pin.sym} 2270 1080 1 0 {name=l112 sig_type=std_logic lab=vcmi}
N 2230 1150 2190 1150 {lab=pdb}
C {lab_pin.sym} 2190 1150 0 0 {name=l113 sig_type=std_logic lab=pdb}
N 2270 1180 2270 1220 {lab=vcm}
C {lab_pin.sym} 2270 1220 3 0 {name=l114 sig_type=std_logic lab=vcm}
N 2270 1150 2380 1150 {lab=vss}
C {lab_pin.sym} 2380 1150 2 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2610 1150 0 0 {name=Xmsp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 2630 1180 2630 1220 {lab=vcmi}
C {lab_pin.sym} 2630 1220 3 0 {name=l116 sig_type=std_logic lab=vcmi}
N 2590 1150 2550 1150 {lab=pd}
C {lab_pin.sym} 2550 1150 0 0 {name=l117 sig_type=std_logic lab=pd}
N 2630 1120 2630 1080 {lab=vcm}
C {lab_pin.sym} 2630 1080 1 0 {name=l118 sig_type=std_logic lab=vcm}
N 2630 1150 2740 1150 {lab=vtune}
C {lab_pin.sym} 2740 1150 2 0 {name=l119 sig_type=std_logic lab=vtune}
C {vcm_keeper.sym} 2970 1150 0 0 {name=Xkp}
N 3050 1150 3090 1150 {lab=vcm}
C {lab_pin.sym} 3090 1150 2 0 {name=l120 sig_type=std_logic lab=vcm}
N 2950 1070 2950 1030 {lab=vtune}
C {lab_pin.sym} 2950 1030 1 0 {name=l121 sig_type=std_logic lab=vtune}
N 2990 1070 2990 1030 {lab=vdd}
C {lab_pin.sym} 2990 1030 1 0 {name=l122 sig_type=std_logic lab=vdd}
N 2970 1230 2970 1270 {lab=vss}
C {lab_pin.sym} 2970 1270 3 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 1150 0 0 {name=Xmf1
l=0.13u
w=2200u
ng=220
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 3760 1120 3760 1080 {lab=vsl}
C {lab_pin.sym} 3760 1080 1 0 {name=l124 sig_type=std_logic lab=vsl}
N 3720 1150 3680 1150 {lab=pdb}
C {lab_pin.sym} 3680 1150 0 0 {name=l125 sig_type=std_logic lab=pdb}
N 3760 1180 3760 1220 {lab=vf}
C {lab_pin.sym} 3760 1220 3 0 {name=l126 sig_type=std_logic lab=vf}
N 3760 1150 3870 1150 {lab=vss}
C {lab_pin.sym} 3870 1150 2 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1150 0 0 {name=Xmf2
l=0.13u
w=2200u
ng=220
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 4120 1120 4120 1080 {lab=vf}
C {lab_pin.sym} 4120 1080 1 0 {name=l128 sig_type=std_logic lab=vf}
N 4080 1150 4040 1150 {lab=pdb}
C {lab_pin.sym} 4040 1150 0 0 {name=l129 sig_type=std_logic lab=pdb}
N 4120 1180 4120 1220 {lab=vss}
C {lab_pin.sym} 4120 1220 3 0 {name=l130 sig_type=std_logic lab=vss}
N 4120 1150 4230 1150 {lab=vss}
C {lab_pin.sym} 4230 1150 2 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 1150 0 0 {name=Xmbn
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 4480 1120 4480 1080 {lab=pdb}
C {lab_pin.sym} 4480 1080 1 0 {name=l132 sig_type=std_logic lab=pdb}
N 4440 1150 4400 1150 {lab=pd}
C {lab_pin.sym} 4400 1150 0 0 {name=l133 sig_type=std_logic lab=pd}
N 4480 1180 4480 1220 {lab=vss}
C {lab_pin.sym} 4480 1220 3 0 {name=l134 sig_type=std_logic lab=vss}
N 4480 1150 4590 1150 {lab=vss}
C {lab_pin.sym} 4590 1150 2 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4820 1150 0 0 {name=Xmbp
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 4840 1180 4840 1220 {lab=pdb}
C {lab_pin.sym} 4840 1220 3 0 {name=l136 sig_type=std_logic lab=pdb}
N 4800 1150 4760 1150 {lab=pd}
C {lab_pin.sym} 4760 1150 0 0 {name=l137 sig_type=std_logic lab=pd}
N 4840 1120 4840 1080 {lab=vdd}
C {lab_pin.sym} 4840 1080 1 0 {name=l138 sig_type=std_logic lab=vdd}
N 4840 1150 4950 1150 {lab=vdd}
C {lab_pin.sym} 4950 1150 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 1150 0 0 {name=Xmhp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 5200 1180 5200 1220 {lab=outp}
C {lab_pin.sym} 5200 1220 3 0 {name=l140 sig_type=std_logic lab=outp}
N 5160 1150 5120 1150 {lab=pdb}
C {lab_pin.sym} 5120 1150 0 0 {name=l141 sig_type=std_logic lab=pdb}
N 5200 1120 5200 1080 {lab=vtune}
C {lab_pin.sym} 5200 1080 1 0 {name=l142 sig_type=std_logic lab=vtune}
N 5200 1150 5310 1150 {lab=vtune}
C {lab_pin.sym} 5310 1150 2 0 {name=l143 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 5540 1150 0 0 {name=Xmhn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 5560 1180 5560 1220 {lab=outn}
C {lab_pin.sym} 5560 1220 3 0 {name=l144 sig_type=std_logic lab=outn}
N 5520 1150 5480 1150 {lab=pdb}
C {lab_pin.sym} 5480 1150 0 0 {name=l145 sig_type=std_logic lab=pdb}
N 5560 1120 5560 1080 {lab=vtune}
C {lab_pin.sym} 5560 1080 1 0 {name=l146 sig_type=std_logic lab=vtune}
N 5560 1150 5670 1150 {lab=vtune}
C {lab_pin.sym} 5670 1150 2 0 {name=l147 sig_type=std_logic lab=vtune}
T {Section 1 (architecture §2.2, Q1 = 0.541196): Gm1, Gm3, Gq, Gm2; nodes s1a, s1b (V1, V2), two cap_cmim each in anti-parallel} -120 -220 0 0 0.35 0.35 {}
T {Section 2 (architecture §2.2, Q2 = 1.30656): Gm1, Gm3, Gq, Gm2; nodes s2a, s2b (V1, V2), two cap_cmim each in anti-parallel} 2780 -220 0 0 0.35 0.35 {}
T {Tuning replica (architecture §2.4):
unit cell onto its own node, damping cell, two MIMs} -120 910 0 0 0.35 0.35 {}
T {vcm (architecture §2.2, §2.5):
the six inverters at reduced width, all signal pins on vcmi;
a switch vcmi - vcm, on while pd = 0; the keeper on vcm} 1610 890 0 0 0.35 0.35 {}
T {Power-down (architecture §2.5):
footer stack, pd buffer on vdd, output hold switches} 3620 910 0 0 0.35 0.35 {}
T {lpf4: fully differential fourth-order Butterworth Gm-C low-pass, fc = 200 MHz (euclay — architecture of the IF channel filter, §2.2-2.5)
GENERATED from design/lpf4_sizes.toml by xschem/gen_lpf4.py (euclay.blocks.lpf4 INSTANCES): do not edit by hand;
the sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic
Gm cells: gm_cell (unit, Gm = 1.524 mS), gm_cell_gq1, gm_cell_gq2, gm_cell_damp, gm_cell_vcm; c_side = 1.213 pF a node side, mim_um = side of each square cap_cmim; vcm_keeper: the keeper of the pin vcm while off, on a scaled copy of the footer
every cell's NMOS sources on vsl (the footer's drain), its PMOS sources and bulks on vtune

Xs1g1: gm_cell, Gm1, input to V1: in inp/inn, out s1a_p/s1a_n
Xs1g3: gm_cell, Gm3, -V2 to V1 (inputs swapped: the minus sign): in s1b_n/s1b_p, out s1a_p/s1a_n
Xs1q: gm_cell_gq1, Gq, wired as a resistor on V1: in s1a_n/s1a_p, out s1a_p/s1a_n
Xs1g2a: gm_cell, Gm2, V1 to V2: in s1a_p/s1a_n, out s1b_p/s1b_n
Xs1g2b: gm_cell, Gm2, V1 to V2: in s1a_p/s1a_n, out s1b_p/s1b_n
Xcs1aa: cap_cmim 12.96 x 12.96 um of node s1a, top plate (c0, PLUS) on s1a_p, bottom on s1a_n
Xcs1ab: cap_cmim 12.96 x 12.96 um of node s1a, top plate (c0, PLUS) on s1a_n, bottom on s1a_p
Xcs1ba: cap_cmim 19.555 x 19.555 um of node s1b, top plate (c0, PLUS) on s1b_p, bottom on s1b_n
Xcs1bb: cap_cmim 19.555 x 19.555 um of node s1b, top plate (c0, PLUS) on s1b_n, bottom on s1b_p

Xs2g1: gm_cell, Gm1, input to V1: in s1b_p/s1b_n, out s2a_p/s2a_n
Xs2g3: gm_cell, Gm3, -V2 to V1 (inputs swapped: the minus sign): in outn/outp, out s2a_p/s2a_n
Xs2q: gm_cell_gq2, Gq, wired as a resistor on V1: in s2a_n/s2a_p, out s2a_p/s2a_n
Xs2g2a: gm_cell, Gm2, V1 to V2: in s2a_p/s2a_n, out outp/outn
Xs2g2b: gm_cell, Gm2, V1 to V2: in s2a_p/s2a_n, out outp/outn
Xcs2aa: cap_cmim 13.235 x 13.235 um of node s2a, top plate (c0, PLUS) on s2a_p, bottom on s2a_n
Xcs2ab: cap_cmim 13.235 x 13.235 um of node s2a, top plate (c0, PLUS) on s2a_n, bottom on s2a_p
Xcs2ba: cap_cmim 19.405 x 19.405 um of node s2b, top plate (c0, PLUS) on outp, bottom on outn
Xcs2bb: cap_cmim 19.405 x 19.405 um of node s2b, top plate (c0, PLUS) on outn, bottom on outp

Xrg: gm_cell, the replica's unit cell: in rep_inp/rep_inn, out rep_outp/rep_outn
Xrd: gm_cell_damp, the replica's damping cell (about 0.1 Gm), wired as a resistor: in rep_outn/rep_outp, out rep_outp/rep_outn
Xcrepa: cap_cmim 13.55 x 13.55 um of node rep, top plate (c0, PLUS) on rep_outp, bottom on rep_outn
Xcrepb: cap_cmim 13.55 x 13.55 um of node rep, top plate (c0, PLUS) on rep_outn, bottom on rep_outp

Xvc: gm_cell_vcm, the vcm cell: every signal pin on one net, at the cell's trip point: in vcmi/vcmi, out vcmi/vcmi
Xmsn: sg13_lv_nmos w 1 um l 0.13 um ng 1, vcm switch NMOS, the vcm cell's output vcmi to the pin vcm, on while pd = 0 (d vcmi, g pdb, s vcm, b vss)
Xmsp: sg13_lv_pmos w 2 um l 0.13 um ng 1, vcm switch PMOS, vcmi to vcm, gated by pd (d vcmi, g pd, s vcm, b vtune)
Xkp: vcm_keeper, the keeper of the pin vcm while off, always on, from vtune to vss through its own footer copy gated by vdd: two diode-connected PMOS in series, vcm between them

Xmf1: sg13_lv_nmos w 2200 um l 0.13 um ng 220, footer, vsl to vss, gated by pdb (off when pd = 1) (d vsl, g pdb, s vf, b vss)
Xmf2: sg13_lv_nmos w 2200 um l 0.13 um ng 220, footer, vsl to vss, gated by pdb (off when pd = 1) (d vf, g pdb, s vss, b vss)
Xmbn: sg13_lv_nmos w 4 um l 0.13 um ng 2, pd buffer NMOS, pdb = not pd (d pdb, g pd, s vss, b vss)
Xmbp: sg13_lv_pmos w 10 um l 0.13 um ng 4, pd buffer PMOS on vdd (d pdb, g pd, s vdd, b vdd)
Xmhp: sg13_lv_pmos w 1 um l 0.13 um ng 1, output hold switch to vtune while off (d outp, g pdb, s vtune, b vtune)
Xmhn: sg13_lv_pmos w 1 um l 0.13 um ng 1, output hold switch to vtune while off (d outn, g pdb, s vtune, b vtune)} -900 1600 0 0 0.3 0.3 {}
