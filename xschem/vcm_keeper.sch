v {xschem version=3.4.7 file_version=1.2
* GENERATED from design/lpf4_sizes.toml [device.keep_*] by xschem/gen_lpf4.py: do not edit by hand.
* The sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 2 0 {name=p1 lab=out}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vt}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XMPsig1
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 0 -60 0 {lab=out}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=out}
N 20 0 130 0 {lab=vt}
C {lab_pin.sym} 130 0 2 0 {name=l2 sig_type=std_logic lab=vt}
N 20 -30 20 -70 {lab=vt}
C {lab_pin.sym} 20 -70 1 0 {name=l3 sig_type=std_logic lab=vt}
N 20 30 20 50 {lab=sig_p1}
N 20 50 20 70 {lab=sig_p1}
N 20 50 150 50 {lab=sig_p1}
C {lab_pin.sym} 150 50 2 0 {name=l4 sig_type=std_logic lab=sig_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=XMPsig2
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 100 -60 100 {lab=out}
C {lab_pin.sym} -60 100 0 0 {name=l5 sig_type=std_logic lab=out}
N 20 100 130 100 {lab=vt}
C {lab_pin.sym} 130 100 2 0 {name=l6 sig_type=std_logic lab=vt}
N 20 130 20 150 {lab=sig_p2}
N 20 150 20 170 {lab=sig_p2}
N 20 150 150 150 {lab=sig_p2}
C {lab_pin.sym} 150 150 2 0 {name=l7 sig_type=std_logic lab=sig_p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=XMPsig3
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 200 -60 200 {lab=out}
C {lab_pin.sym} -60 200 0 0 {name=l8 sig_type=std_logic lab=out}
N 20 200 130 200 {lab=vt}
C {lab_pin.sym} 130 200 2 0 {name=l9 sig_type=std_logic lab=vt}
N 20 230 20 250 {lab=sig_p3}
N 20 250 20 270 {lab=sig_p3}
N 20 250 150 250 {lab=sig_p3}
C {lab_pin.sym} 150 250 2 0 {name=l10 sig_type=std_logic lab=sig_p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=XMPsig4
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 300 -60 300 {lab=out}
C {lab_pin.sym} -60 300 0 0 {name=l11 sig_type=std_logic lab=out}
N 20 300 130 300 {lab=vt}
C {lab_pin.sym} 130 300 2 0 {name=l12 sig_type=std_logic lab=vt}
N 20 330 20 350 {lab=sig_p4}
N 20 350 20 370 {lab=sig_p4}
N 20 350 150 350 {lab=sig_p4}
C {lab_pin.sym} 150 350 2 0 {name=l13 sig_type=std_logic lab=sig_p4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=XMPsig5
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 400 -60 400 {lab=out}
C {lab_pin.sym} -60 400 0 0 {name=l14 sig_type=std_logic lab=out}
N 20 400 130 400 {lab=vt}
C {lab_pin.sym} 130 400 2 0 {name=l15 sig_type=std_logic lab=vt}
N 20 430 20 450 {lab=sig_p5}
N 20 450 20 470 {lab=sig_p5}
N 20 450 150 450 {lab=sig_p5}
C {lab_pin.sym} 150 450 2 0 {name=l16 sig_type=std_logic lab=sig_p5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=XMPsig6
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 500 -60 500 {lab=out}
C {lab_pin.sym} -60 500 0 0 {name=l17 sig_type=std_logic lab=out}
N 20 500 130 500 {lab=vt}
C {lab_pin.sym} 130 500 2 0 {name=l18 sig_type=std_logic lab=vt}
N 20 530 20 550 {lab=sig_p6}
N 20 550 20 570 {lab=sig_p6}
N 20 550 150 550 {lab=sig_p6}
C {lab_pin.sym} 150 550 2 0 {name=l19 sig_type=std_logic lab=sig_p6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=XMPsig7
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 600 -60 600 {lab=out}
C {lab_pin.sym} -60 600 0 0 {name=l20 sig_type=std_logic lab=out}
N 20 600 130 600 {lab=vt}
C {lab_pin.sym} 130 600 2 0 {name=l21 sig_type=std_logic lab=vt}
N 20 630 20 650 {lab=sig_p7}
N 20 650 20 670 {lab=sig_p7}
N 20 650 150 650 {lab=sig_p7}
C {lab_pin.sym} 150 650 2 0 {name=l22 sig_type=std_logic lab=sig_p7}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=XMPsig8
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 700 -60 700 {lab=out}
C {lab_pin.sym} -60 700 0 0 {name=l23 sig_type=std_logic lab=out}
N 20 700 130 700 {lab=vt}
C {lab_pin.sym} 130 700 2 0 {name=l24 sig_type=std_logic lab=vt}
N 20 730 20 750 {lab=sig_p8}
N 20 750 20 770 {lab=sig_p8}
N 20 750 150 750 {lab=sig_p8}
C {lab_pin.sym} 150 750 2 0 {name=l25 sig_type=std_logic lab=sig_p8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=XMPsig9
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 800 -60 800 {lab=out}
C {lab_pin.sym} -60 800 0 0 {name=l26 sig_type=std_logic lab=out}
N 20 800 130 800 {lab=vt}
C {lab_pin.sym} 130 800 2 0 {name=l27 sig_type=std_logic lab=vt}
N 20 830 20 850 {lab=sig_p9}
N 20 850 20 870 {lab=sig_p9}
N 20 850 150 850 {lab=sig_p9}
C {lab_pin.sym} 150 850 2 0 {name=l28 sig_type=std_logic lab=sig_p9}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=XMPsig10
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 900 -60 900 {lab=out}
C {lab_pin.sym} -60 900 0 0 {name=l29 sig_type=std_logic lab=out}
N 20 900 130 900 {lab=vt}
C {lab_pin.sym} 130 900 2 0 {name=l30 sig_type=std_logic lab=vt}
N 20 930 20 950 {lab=sig_p10}
N 20 950 20 970 {lab=sig_p10}
N 20 950 150 950 {lab=sig_p10}
C {lab_pin.sym} 150 950 2 0 {name=l31 sig_type=std_logic lab=sig_p10}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=XMPsig11
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1000 -60 1000 {lab=out}
C {lab_pin.sym} -60 1000 0 0 {name=l32 sig_type=std_logic lab=out}
N 20 1000 130 1000 {lab=vt}
C {lab_pin.sym} 130 1000 2 0 {name=l33 sig_type=std_logic lab=vt}
N 20 1030 20 1050 {lab=sig_p11}
N 20 1050 20 1070 {lab=sig_p11}
N 20 1050 150 1050 {lab=sig_p11}
C {lab_pin.sym} 150 1050 2 0 {name=l34 sig_type=std_logic lab=sig_p11}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=XMPsig12
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1100 -60 1100 {lab=out}
C {lab_pin.sym} -60 1100 0 0 {name=l35 sig_type=std_logic lab=out}
N 20 1100 130 1100 {lab=vt}
C {lab_pin.sym} 130 1100 2 0 {name=l36 sig_type=std_logic lab=vt}
N 20 1130 20 1150 {lab=sig_p12}
N 20 1150 20 1170 {lab=sig_p12}
N 20 1150 150 1150 {lab=sig_p12}
C {lab_pin.sym} 150 1150 2 0 {name=l37 sig_type=std_logic lab=sig_p12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=XMPsig13
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1200 -60 1200 {lab=out}
C {lab_pin.sym} -60 1200 0 0 {name=l38 sig_type=std_logic lab=out}
N 20 1200 130 1200 {lab=vt}
C {lab_pin.sym} 130 1200 2 0 {name=l39 sig_type=std_logic lab=vt}
N 20 1230 20 1250 {lab=sig_p13}
N 20 1250 20 1270 {lab=sig_p13}
N 20 1250 150 1250 {lab=sig_p13}
C {lab_pin.sym} 150 1250 2 0 {name=l40 sig_type=std_logic lab=sig_p13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=XMPsig14
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1300 -60 1300 {lab=out}
C {lab_pin.sym} -60 1300 0 0 {name=l41 sig_type=std_logic lab=out}
N 20 1300 130 1300 {lab=vt}
C {lab_pin.sym} 130 1300 2 0 {name=l42 sig_type=std_logic lab=vt}
N 20 1330 20 1350 {lab=sig_p14}
N 20 1350 20 1370 {lab=sig_p14}
N 20 1350 150 1350 {lab=sig_p14}
C {lab_pin.sym} 150 1350 2 0 {name=l43 sig_type=std_logic lab=sig_p14}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=XMPsig15
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1400 -60 1400 {lab=out}
C {lab_pin.sym} -60 1400 0 0 {name=l44 sig_type=std_logic lab=out}
N 20 1400 130 1400 {lab=vt}
C {lab_pin.sym} 130 1400 2 0 {name=l45 sig_type=std_logic lab=vt}
N 20 1430 20 1450 {lab=sig_p15}
N 20 1450 20 1470 {lab=sig_p15}
N 20 1450 150 1450 {lab=sig_p15}
C {lab_pin.sym} 150 1450 2 0 {name=l46 sig_type=std_logic lab=sig_p15}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=XMPsig16
l=0.2u
w=1.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1500 -60 1500 {lab=out}
C {lab_pin.sym} -60 1500 0 0 {name=l47 sig_type=std_logic lab=out}
N 20 1500 130 1500 {lab=vt}
C {lab_pin.sym} 130 1500 2 0 {name=l48 sig_type=std_logic lab=vt}
N 20 1530 20 1550 {lab=out}
N 20 1550 20 1570 {lab=out}
N 20 1550 150 1550 {lab=out}
C {lab_pin.sym} 150 1550 2 0 {name=l49 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=XMNsig1
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 1600 -60 1600 {lab=out}
C {lab_pin.sym} -60 1600 0 0 {name=l50 sig_type=std_logic lab=out}
N 20 1600 130 1600 {lab=vss}
C {lab_pin.sym} 130 1600 2 0 {name=l51 sig_type=std_logic lab=vss}
N 20 1630 20 1650 {lab=sig_n1}
N 20 1650 20 1670 {lab=sig_n1}
N 20 1650 150 1650 {lab=sig_n1}
C {lab_pin.sym} 150 1650 2 0 {name=l52 sig_type=std_logic lab=sig_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=XMNsig2
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 1700 -60 1700 {lab=out}
C {lab_pin.sym} -60 1700 0 0 {name=l53 sig_type=std_logic lab=out}
N 20 1700 130 1700 {lab=vss}
C {lab_pin.sym} 130 1700 2 0 {name=l54 sig_type=std_logic lab=vss}
N 20 1730 20 1750 {lab=sig_n2}
N 20 1750 20 1770 {lab=sig_n2}
N 20 1750 150 1750 {lab=sig_n2}
C {lab_pin.sym} 150 1750 2 0 {name=l55 sig_type=std_logic lab=sig_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=XMNsig3
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 1800 -60 1800 {lab=out}
C {lab_pin.sym} -60 1800 0 0 {name=l56 sig_type=std_logic lab=out}
N 20 1800 130 1800 {lab=vss}
C {lab_pin.sym} 130 1800 2 0 {name=l57 sig_type=std_logic lab=vss}
N 20 1830 20 1850 {lab=sig_n3}
N 20 1850 20 1870 {lab=sig_n3}
N 20 1850 150 1850 {lab=sig_n3}
C {lab_pin.sym} 150 1850 2 0 {name=l58 sig_type=std_logic lab=sig_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=XMNsig4
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 1900 -60 1900 {lab=out}
C {lab_pin.sym} -60 1900 0 0 {name=l59 sig_type=std_logic lab=out}
N 20 1900 130 1900 {lab=vss}
C {lab_pin.sym} 130 1900 2 0 {name=l60 sig_type=std_logic lab=vss}
N 20 1930 20 1950 {lab=sig_n4}
N 20 1950 20 1970 {lab=sig_n4}
N 20 1950 150 1950 {lab=sig_n4}
C {lab_pin.sym} 150 1950 2 0 {name=l61 sig_type=std_logic lab=sig_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=XMNsig5
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2000 -60 2000 {lab=out}
C {lab_pin.sym} -60 2000 0 0 {name=l62 sig_type=std_logic lab=out}
N 20 2000 130 2000 {lab=vss}
C {lab_pin.sym} 130 2000 2 0 {name=l63 sig_type=std_logic lab=vss}
N 20 2030 20 2050 {lab=sig_n5}
N 20 2050 20 2070 {lab=sig_n5}
N 20 2050 150 2050 {lab=sig_n5}
C {lab_pin.sym} 150 2050 2 0 {name=l64 sig_type=std_logic lab=sig_n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=XMNsig6
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2100 -60 2100 {lab=out}
C {lab_pin.sym} -60 2100 0 0 {name=l65 sig_type=std_logic lab=out}
N 20 2100 130 2100 {lab=vss}
C {lab_pin.sym} 130 2100 2 0 {name=l66 sig_type=std_logic lab=vss}
N 20 2130 20 2150 {lab=sig_n6}
N 20 2150 20 2170 {lab=sig_n6}
N 20 2150 150 2150 {lab=sig_n6}
C {lab_pin.sym} 150 2150 2 0 {name=l67 sig_type=std_logic lab=sig_n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=XMNsig7
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2200 -60 2200 {lab=out}
C {lab_pin.sym} -60 2200 0 0 {name=l68 sig_type=std_logic lab=out}
N 20 2200 130 2200 {lab=vss}
C {lab_pin.sym} 130 2200 2 0 {name=l69 sig_type=std_logic lab=vss}
N 20 2230 20 2250 {lab=sig_n7}
N 20 2250 20 2270 {lab=sig_n7}
N 20 2250 150 2250 {lab=sig_n7}
C {lab_pin.sym} 150 2250 2 0 {name=l70 sig_type=std_logic lab=sig_n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=XMNsig8
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2300 -60 2300 {lab=out}
C {lab_pin.sym} -60 2300 0 0 {name=l71 sig_type=std_logic lab=out}
N 20 2300 130 2300 {lab=vss}
C {lab_pin.sym} 130 2300 2 0 {name=l72 sig_type=std_logic lab=vss}
N 20 2330 20 2350 {lab=sig_n8}
N 20 2350 20 2370 {lab=sig_n8}
N 20 2350 150 2350 {lab=sig_n8}
C {lab_pin.sym} 150 2350 2 0 {name=l73 sig_type=std_logic lab=sig_n8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=XMNsig9
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2400 -60 2400 {lab=out}
C {lab_pin.sym} -60 2400 0 0 {name=l74 sig_type=std_logic lab=out}
N 20 2400 130 2400 {lab=vss}
C {lab_pin.sym} 130 2400 2 0 {name=l75 sig_type=std_logic lab=vss}
N 20 2430 20 2450 {lab=sig_n9}
N 20 2450 20 2470 {lab=sig_n9}
N 20 2450 150 2450 {lab=sig_n9}
C {lab_pin.sym} 150 2450 2 0 {name=l76 sig_type=std_logic lab=sig_n9}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=XMNsig10
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2500 -60 2500 {lab=out}
C {lab_pin.sym} -60 2500 0 0 {name=l77 sig_type=std_logic lab=out}
N 20 2500 130 2500 {lab=vss}
C {lab_pin.sym} 130 2500 2 0 {name=l78 sig_type=std_logic lab=vss}
N 20 2530 20 2550 {lab=sig_n10}
N 20 2550 20 2570 {lab=sig_n10}
N 20 2550 150 2550 {lab=sig_n10}
C {lab_pin.sym} 150 2550 2 0 {name=l79 sig_type=std_logic lab=sig_n10}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=XMNsig11
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2600 -60 2600 {lab=out}
C {lab_pin.sym} -60 2600 0 0 {name=l80 sig_type=std_logic lab=out}
N 20 2600 130 2600 {lab=vss}
C {lab_pin.sym} 130 2600 2 0 {name=l81 sig_type=std_logic lab=vss}
N 20 2630 20 2650 {lab=sig_n11}
N 20 2650 20 2670 {lab=sig_n11}
N 20 2650 150 2650 {lab=sig_n11}
C {lab_pin.sym} 150 2650 2 0 {name=l82 sig_type=std_logic lab=sig_n11}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=XMNsig12
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2700 -60 2700 {lab=out}
C {lab_pin.sym} -60 2700 0 0 {name=l83 sig_type=std_logic lab=out}
N 20 2700 130 2700 {lab=vss}
C {lab_pin.sym} 130 2700 2 0 {name=l84 sig_type=std_logic lab=vss}
N 20 2730 20 2750 {lab=sig_n12}
N 20 2750 20 2770 {lab=sig_n12}
N 20 2750 150 2750 {lab=sig_n12}
C {lab_pin.sym} 150 2750 2 0 {name=l85 sig_type=std_logic lab=sig_n12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=XMNsig13
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2800 -60 2800 {lab=out}
C {lab_pin.sym} -60 2800 0 0 {name=l86 sig_type=std_logic lab=out}
N 20 2800 130 2800 {lab=vss}
C {lab_pin.sym} 130 2800 2 0 {name=l87 sig_type=std_logic lab=vss}
N 20 2830 20 2850 {lab=sig_n13}
N 20 2850 20 2870 {lab=sig_n13}
N 20 2850 150 2850 {lab=sig_n13}
C {lab_pin.sym} 150 2850 2 0 {name=l88 sig_type=std_logic lab=sig_n13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=XMNsig14
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 2900 -60 2900 {lab=out}
C {lab_pin.sym} -60 2900 0 0 {name=l89 sig_type=std_logic lab=out}
N 20 2900 130 2900 {lab=vss}
C {lab_pin.sym} 130 2900 2 0 {name=l90 sig_type=std_logic lab=vss}
N 20 2930 20 2950 {lab=sig_n14}
N 20 2950 20 2970 {lab=sig_n14}
N 20 2950 150 2950 {lab=sig_n14}
C {lab_pin.sym} 150 2950 2 0 {name=l91 sig_type=std_logic lab=sig_n14}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=XMNsig15
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 3000 -60 3000 {lab=out}
C {lab_pin.sym} -60 3000 0 0 {name=l92 sig_type=std_logic lab=out}
N 20 3000 130 3000 {lab=vss}
C {lab_pin.sym} 130 3000 2 0 {name=l93 sig_type=std_logic lab=vss}
N 20 3030 20 3050 {lab=sig_n15}
N 20 3050 20 3070 {lab=sig_n15}
N 20 3050 150 3050 {lab=sig_n15}
C {lab_pin.sym} 150 3050 2 0 {name=l94 sig_type=std_logic lab=sig_n15}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=XMNsig16
l=0.2u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 3100 -60 3100 {lab=out}
C {lab_pin.sym} -60 3100 0 0 {name=l95 sig_type=std_logic lab=out}
N 20 3100 130 3100 {lab=vss}
C {lab_pin.sym} 130 3100 2 0 {name=l96 sig_type=std_logic lab=vss}
N 20 3130 20 3170 {lab=vsl_k}
C {lab_pin.sym} 20 3170 3 0 {name=l97 sig_type=std_logic lab=vsl_k}
T {stack sig: 16 x sg13_lv_pmos w 1.76 um l 0.2 um ng 1 ([device.keep_sig_p])
from vt down to out, then 16 x sg13_lv_nmos w 0.74 um l 0.2 um ng 1 ([device.keep_sig_n])
from out down to vsl_k; every gate on out, NMOS bulks on vss, PMOS bulks on vt} -120 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=XMPself1
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 0 640 0 {lab=out}
C {lab_pin.sym} 640 0 0 0 {name=l98 sig_type=std_logic lab=out}
N 720 0 830 0 {lab=vt}
C {lab_pin.sym} 830 0 2 0 {name=l99 sig_type=std_logic lab=vt}
N 720 -30 720 -70 {lab=vt}
C {lab_pin.sym} 720 -70 1 0 {name=l100 sig_type=std_logic lab=vt}
N 720 30 720 50 {lab=self_p1}
N 720 50 720 70 {lab=self_p1}
N 720 50 850 50 {lab=self_p1}
C {lab_pin.sym} 850 50 2 0 {name=l101 sig_type=std_logic lab=self_p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=XMPself2
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 100 640 100 {lab=out}
C {lab_pin.sym} 640 100 0 0 {name=l102 sig_type=std_logic lab=out}
N 720 100 830 100 {lab=vt}
C {lab_pin.sym} 830 100 2 0 {name=l103 sig_type=std_logic lab=vt}
N 720 130 720 150 {lab=self_p2}
N 720 150 720 170 {lab=self_p2}
N 720 150 850 150 {lab=self_p2}
C {lab_pin.sym} 850 150 2 0 {name=l104 sig_type=std_logic lab=self_p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=XMPself3
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 200 640 200 {lab=out}
C {lab_pin.sym} 640 200 0 0 {name=l105 sig_type=std_logic lab=out}
N 720 200 830 200 {lab=vt}
C {lab_pin.sym} 830 200 2 0 {name=l106 sig_type=std_logic lab=vt}
N 720 230 720 250 {lab=self_p3}
N 720 250 720 270 {lab=self_p3}
N 720 250 850 250 {lab=self_p3}
C {lab_pin.sym} 850 250 2 0 {name=l107 sig_type=std_logic lab=self_p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=XMPself4
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 300 640 300 {lab=out}
C {lab_pin.sym} 640 300 0 0 {name=l108 sig_type=std_logic lab=out}
N 720 300 830 300 {lab=vt}
C {lab_pin.sym} 830 300 2 0 {name=l109 sig_type=std_logic lab=vt}
N 720 330 720 350 {lab=self_p4}
N 720 350 720 370 {lab=self_p4}
N 720 350 850 350 {lab=self_p4}
C {lab_pin.sym} 850 350 2 0 {name=l110 sig_type=std_logic lab=self_p4}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=XMPself5
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 400 640 400 {lab=out}
C {lab_pin.sym} 640 400 0 0 {name=l111 sig_type=std_logic lab=out}
N 720 400 830 400 {lab=vt}
C {lab_pin.sym} 830 400 2 0 {name=l112 sig_type=std_logic lab=vt}
N 720 430 720 450 {lab=self_p5}
N 720 450 720 470 {lab=self_p5}
N 720 450 850 450 {lab=self_p5}
C {lab_pin.sym} 850 450 2 0 {name=l113 sig_type=std_logic lab=self_p5}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=XMPself6
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 500 640 500 {lab=out}
C {lab_pin.sym} 640 500 0 0 {name=l114 sig_type=std_logic lab=out}
N 720 500 830 500 {lab=vt}
C {lab_pin.sym} 830 500 2 0 {name=l115 sig_type=std_logic lab=vt}
N 720 530 720 550 {lab=self_p6}
N 720 550 720 570 {lab=self_p6}
N 720 550 850 550 {lab=self_p6}
C {lab_pin.sym} 850 550 2 0 {name=l116 sig_type=std_logic lab=self_p6}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=XMPself7
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 600 640 600 {lab=out}
C {lab_pin.sym} 640 600 0 0 {name=l117 sig_type=std_logic lab=out}
N 720 600 830 600 {lab=vt}
C {lab_pin.sym} 830 600 2 0 {name=l118 sig_type=std_logic lab=vt}
N 720 630 720 650 {lab=self_p7}
N 720 650 720 670 {lab=self_p7}
N 720 650 850 650 {lab=self_p7}
C {lab_pin.sym} 850 650 2 0 {name=l119 sig_type=std_logic lab=self_p7}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=XMPself8
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 700 640 700 {lab=out}
C {lab_pin.sym} 640 700 0 0 {name=l120 sig_type=std_logic lab=out}
N 720 700 830 700 {lab=vt}
C {lab_pin.sym} 830 700 2 0 {name=l121 sig_type=std_logic lab=vt}
N 720 730 720 750 {lab=self_p8}
N 720 750 720 770 {lab=self_p8}
N 720 750 850 750 {lab=self_p8}
C {lab_pin.sym} 850 750 2 0 {name=l122 sig_type=std_logic lab=self_p8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=XMPself9
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 800 640 800 {lab=out}
C {lab_pin.sym} 640 800 0 0 {name=l123 sig_type=std_logic lab=out}
N 720 800 830 800 {lab=vt}
C {lab_pin.sym} 830 800 2 0 {name=l124 sig_type=std_logic lab=vt}
N 720 830 720 850 {lab=self_p9}
N 720 850 720 870 {lab=self_p9}
N 720 850 850 850 {lab=self_p9}
C {lab_pin.sym} 850 850 2 0 {name=l125 sig_type=std_logic lab=self_p9}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=XMPself10
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 900 640 900 {lab=out}
C {lab_pin.sym} 640 900 0 0 {name=l126 sig_type=std_logic lab=out}
N 720 900 830 900 {lab=vt}
C {lab_pin.sym} 830 900 2 0 {name=l127 sig_type=std_logic lab=vt}
N 720 930 720 950 {lab=self_p10}
N 720 950 720 970 {lab=self_p10}
N 720 950 850 950 {lab=self_p10}
C {lab_pin.sym} 850 950 2 0 {name=l128 sig_type=std_logic lab=self_p10}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=XMPself11
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 1000 640 1000 {lab=out}
C {lab_pin.sym} 640 1000 0 0 {name=l129 sig_type=std_logic lab=out}
N 720 1000 830 1000 {lab=vt}
C {lab_pin.sym} 830 1000 2 0 {name=l130 sig_type=std_logic lab=vt}
N 720 1030 720 1050 {lab=self_p11}
N 720 1050 720 1070 {lab=self_p11}
N 720 1050 850 1050 {lab=self_p11}
C {lab_pin.sym} 850 1050 2 0 {name=l131 sig_type=std_logic lab=self_p11}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=XMPself12
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 1100 640 1100 {lab=out}
C {lab_pin.sym} 640 1100 0 0 {name=l132 sig_type=std_logic lab=out}
N 720 1100 830 1100 {lab=vt}
C {lab_pin.sym} 830 1100 2 0 {name=l133 sig_type=std_logic lab=vt}
N 720 1130 720 1150 {lab=self_p12}
N 720 1150 720 1170 {lab=self_p12}
N 720 1150 850 1150 {lab=self_p12}
C {lab_pin.sym} 850 1150 2 0 {name=l134 sig_type=std_logic lab=self_p12}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=XMPself13
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 1200 640 1200 {lab=out}
C {lab_pin.sym} 640 1200 0 0 {name=l135 sig_type=std_logic lab=out}
N 720 1200 830 1200 {lab=vt}
C {lab_pin.sym} 830 1200 2 0 {name=l136 sig_type=std_logic lab=vt}
N 720 1230 720 1250 {lab=self_p13}
N 720 1250 720 1270 {lab=self_p13}
N 720 1250 850 1250 {lab=self_p13}
C {lab_pin.sym} 850 1250 2 0 {name=l137 sig_type=std_logic lab=self_p13}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=XMPself14
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 1300 640 1300 {lab=out}
C {lab_pin.sym} 640 1300 0 0 {name=l138 sig_type=std_logic lab=out}
N 720 1300 830 1300 {lab=vt}
C {lab_pin.sym} 830 1300 2 0 {name=l139 sig_type=std_logic lab=vt}
N 720 1330 720 1350 {lab=self_p14}
N 720 1350 720 1370 {lab=self_p14}
N 720 1350 850 1350 {lab=self_p14}
C {lab_pin.sym} 850 1350 2 0 {name=l140 sig_type=std_logic lab=self_p14}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=XMPself15
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 1400 640 1400 {lab=out}
C {lab_pin.sym} 640 1400 0 0 {name=l141 sig_type=std_logic lab=out}
N 720 1400 830 1400 {lab=vt}
C {lab_pin.sym} 830 1400 2 0 {name=l142 sig_type=std_logic lab=vt}
N 720 1430 720 1450 {lab=self_p15}
N 720 1450 720 1470 {lab=self_p15}
N 720 1450 850 1450 {lab=self_p15}
C {lab_pin.sym} 850 1450 2 0 {name=l143 sig_type=std_logic lab=self_p15}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=XMPself16
l=0.135u
w=1.17u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 680 1500 640 1500 {lab=out}
C {lab_pin.sym} 640 1500 0 0 {name=l144 sig_type=std_logic lab=out}
N 720 1500 830 1500 {lab=vt}
C {lab_pin.sym} 830 1500 2 0 {name=l145 sig_type=std_logic lab=vt}
N 720 1530 720 1550 {lab=out}
N 720 1550 720 1570 {lab=out}
N 720 1550 850 1550 {lab=out}
C {lab_pin.sym} 850 1550 2 0 {name=l146 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=XMNself1
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 1600 640 1600 {lab=out}
C {lab_pin.sym} 640 1600 0 0 {name=l147 sig_type=std_logic lab=out}
N 720 1600 830 1600 {lab=vss}
C {lab_pin.sym} 830 1600 2 0 {name=l148 sig_type=std_logic lab=vss}
N 720 1630 720 1650 {lab=self_n1}
N 720 1650 720 1670 {lab=self_n1}
N 720 1650 850 1650 {lab=self_n1}
C {lab_pin.sym} 850 1650 2 0 {name=l149 sig_type=std_logic lab=self_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=XMNself2
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 1700 640 1700 {lab=out}
C {lab_pin.sym} 640 1700 0 0 {name=l150 sig_type=std_logic lab=out}
N 720 1700 830 1700 {lab=vss}
C {lab_pin.sym} 830 1700 2 0 {name=l151 sig_type=std_logic lab=vss}
N 720 1730 720 1750 {lab=self_n2}
N 720 1750 720 1770 {lab=self_n2}
N 720 1750 850 1750 {lab=self_n2}
C {lab_pin.sym} 850 1750 2 0 {name=l152 sig_type=std_logic lab=self_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=XMNself3
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 1800 640 1800 {lab=out}
C {lab_pin.sym} 640 1800 0 0 {name=l153 sig_type=std_logic lab=out}
N 720 1800 830 1800 {lab=vss}
C {lab_pin.sym} 830 1800 2 0 {name=l154 sig_type=std_logic lab=vss}
N 720 1830 720 1850 {lab=self_n3}
N 720 1850 720 1870 {lab=self_n3}
N 720 1850 850 1850 {lab=self_n3}
C {lab_pin.sym} 850 1850 2 0 {name=l155 sig_type=std_logic lab=self_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=XMNself4
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 1900 640 1900 {lab=out}
C {lab_pin.sym} 640 1900 0 0 {name=l156 sig_type=std_logic lab=out}
N 720 1900 830 1900 {lab=vss}
C {lab_pin.sym} 830 1900 2 0 {name=l157 sig_type=std_logic lab=vss}
N 720 1930 720 1950 {lab=self_n4}
N 720 1950 720 1970 {lab=self_n4}
N 720 1950 850 1950 {lab=self_n4}
C {lab_pin.sym} 850 1950 2 0 {name=l158 sig_type=std_logic lab=self_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=XMNself5
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2000 640 2000 {lab=out}
C {lab_pin.sym} 640 2000 0 0 {name=l159 sig_type=std_logic lab=out}
N 720 2000 830 2000 {lab=vss}
C {lab_pin.sym} 830 2000 2 0 {name=l160 sig_type=std_logic lab=vss}
N 720 2030 720 2050 {lab=self_n5}
N 720 2050 720 2070 {lab=self_n5}
N 720 2050 850 2050 {lab=self_n5}
C {lab_pin.sym} 850 2050 2 0 {name=l161 sig_type=std_logic lab=self_n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=XMNself6
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2100 640 2100 {lab=out}
C {lab_pin.sym} 640 2100 0 0 {name=l162 sig_type=std_logic lab=out}
N 720 2100 830 2100 {lab=vss}
C {lab_pin.sym} 830 2100 2 0 {name=l163 sig_type=std_logic lab=vss}
N 720 2130 720 2150 {lab=self_n6}
N 720 2150 720 2170 {lab=self_n6}
N 720 2150 850 2150 {lab=self_n6}
C {lab_pin.sym} 850 2150 2 0 {name=l164 sig_type=std_logic lab=self_n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=XMNself7
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2200 640 2200 {lab=out}
C {lab_pin.sym} 640 2200 0 0 {name=l165 sig_type=std_logic lab=out}
N 720 2200 830 2200 {lab=vss}
C {lab_pin.sym} 830 2200 2 0 {name=l166 sig_type=std_logic lab=vss}
N 720 2230 720 2250 {lab=self_n7}
N 720 2250 720 2270 {lab=self_n7}
N 720 2250 850 2250 {lab=self_n7}
C {lab_pin.sym} 850 2250 2 0 {name=l167 sig_type=std_logic lab=self_n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2300 0 0 {name=XMNself8
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2300 640 2300 {lab=out}
C {lab_pin.sym} 640 2300 0 0 {name=l168 sig_type=std_logic lab=out}
N 720 2300 830 2300 {lab=vss}
C {lab_pin.sym} 830 2300 2 0 {name=l169 sig_type=std_logic lab=vss}
N 720 2330 720 2350 {lab=self_n8}
N 720 2350 720 2370 {lab=self_n8}
N 720 2350 850 2350 {lab=self_n8}
C {lab_pin.sym} 850 2350 2 0 {name=l170 sig_type=std_logic lab=self_n8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=XMNself9
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2400 640 2400 {lab=out}
C {lab_pin.sym} 640 2400 0 0 {name=l171 sig_type=std_logic lab=out}
N 720 2400 830 2400 {lab=vss}
C {lab_pin.sym} 830 2400 2 0 {name=l172 sig_type=std_logic lab=vss}
N 720 2430 720 2450 {lab=self_n9}
N 720 2450 720 2470 {lab=self_n9}
N 720 2450 850 2450 {lab=self_n9}
C {lab_pin.sym} 850 2450 2 0 {name=l173 sig_type=std_logic lab=self_n9}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2500 0 0 {name=XMNself10
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2500 640 2500 {lab=out}
C {lab_pin.sym} 640 2500 0 0 {name=l174 sig_type=std_logic lab=out}
N 720 2500 830 2500 {lab=vss}
C {lab_pin.sym} 830 2500 2 0 {name=l175 sig_type=std_logic lab=vss}
N 720 2530 720 2550 {lab=self_n10}
N 720 2550 720 2570 {lab=self_n10}
N 720 2550 850 2550 {lab=self_n10}
C {lab_pin.sym} 850 2550 2 0 {name=l176 sig_type=std_logic lab=self_n10}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=XMNself11
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2600 640 2600 {lab=out}
C {lab_pin.sym} 640 2600 0 0 {name=l177 sig_type=std_logic lab=out}
N 720 2600 830 2600 {lab=vss}
C {lab_pin.sym} 830 2600 2 0 {name=l178 sig_type=std_logic lab=vss}
N 720 2630 720 2650 {lab=self_n11}
N 720 2650 720 2670 {lab=self_n11}
N 720 2650 850 2650 {lab=self_n11}
C {lab_pin.sym} 850 2650 2 0 {name=l179 sig_type=std_logic lab=self_n11}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=XMNself12
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2700 640 2700 {lab=out}
C {lab_pin.sym} 640 2700 0 0 {name=l180 sig_type=std_logic lab=out}
N 720 2700 830 2700 {lab=vss}
C {lab_pin.sym} 830 2700 2 0 {name=l181 sig_type=std_logic lab=vss}
N 720 2730 720 2750 {lab=self_n12}
N 720 2750 720 2770 {lab=self_n12}
N 720 2750 850 2750 {lab=self_n12}
C {lab_pin.sym} 850 2750 2 0 {name=l182 sig_type=std_logic lab=self_n12}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2800 0 0 {name=XMNself13
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2800 640 2800 {lab=out}
C {lab_pin.sym} 640 2800 0 0 {name=l183 sig_type=std_logic lab=out}
N 720 2800 830 2800 {lab=vss}
C {lab_pin.sym} 830 2800 2 0 {name=l184 sig_type=std_logic lab=vss}
N 720 2830 720 2850 {lab=self_n13}
N 720 2850 720 2870 {lab=self_n13}
N 720 2850 850 2850 {lab=self_n13}
C {lab_pin.sym} 850 2850 2 0 {name=l185 sig_type=std_logic lab=self_n13}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2900 0 0 {name=XMNself14
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 2900 640 2900 {lab=out}
C {lab_pin.sym} 640 2900 0 0 {name=l186 sig_type=std_logic lab=out}
N 720 2900 830 2900 {lab=vss}
C {lab_pin.sym} 830 2900 2 0 {name=l187 sig_type=std_logic lab=vss}
N 720 2930 720 2950 {lab=self_n14}
N 720 2950 720 2970 {lab=self_n14}
N 720 2950 850 2950 {lab=self_n14}
C {lab_pin.sym} 850 2950 2 0 {name=l188 sig_type=std_logic lab=self_n14}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3000 0 0 {name=XMNself15
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 3000 640 3000 {lab=out}
C {lab_pin.sym} 640 3000 0 0 {name=l189 sig_type=std_logic lab=out}
N 720 3000 830 3000 {lab=vss}
C {lab_pin.sym} 830 3000 2 0 {name=l190 sig_type=std_logic lab=vss}
N 720 3030 720 3050 {lab=self_n15}
N 720 3050 720 3070 {lab=self_n15}
N 720 3050 850 3050 {lab=self_n15}
C {lab_pin.sym} 850 3050 2 0 {name=l191 sig_type=std_logic lab=self_n15}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3100 0 0 {name=XMNself16
l=0.135u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 3100 640 3100 {lab=out}
C {lab_pin.sym} 640 3100 0 0 {name=l192 sig_type=std_logic lab=out}
N 720 3100 830 3100 {lab=vss}
C {lab_pin.sym} 830 3100 2 0 {name=l193 sig_type=std_logic lab=vss}
N 720 3130 720 3170 {lab=vsl_k}
C {lab_pin.sym} 720 3170 3 0 {name=l194 sig_type=std_logic lab=vsl_k}
T {stack self: 16 x sg13_lv_pmos w 1.17 um l 0.135 um ng 1 ([device.keep_self_p])
from vt down to out, then 16 x sg13_lv_nmos w 0.49 um l 0.135 um ng 1 ([device.keep_self_n])
from out down to vsl_k; every gate on out, NMOS bulks on vss, PMOS bulks on vt} 580 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=XMF1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1380 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l195 sig_type=std_logic lab=vdd}
N 1420 0 1530 0 {lab=vss}
C {lab_pin.sym} 1530 0 2 0 {name=l196 sig_type=std_logic lab=vss}
N 1420 -30 1420 -70 {lab=vsl_k}
C {lab_pin.sym} 1420 -70 1 0 {name=l197 sig_type=std_logic lab=vsl_k}
N 1420 30 1420 50 {lab=vf}
N 1420 50 1420 70 {lab=vf}
N 1420 50 1550 50 {lab=vf}
C {lab_pin.sym} 1550 50 2 0 {name=l198 sig_type=std_logic lab=vf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=XMF2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1380 100 1340 100 {lab=vdd}
C {lab_pin.sym} 1340 100 0 0 {name=l199 sig_type=std_logic lab=vdd}
N 1420 100 1530 100 {lab=vss}
C {lab_pin.sym} 1530 100 2 0 {name=l200 sig_type=std_logic lab=vss}
N 1420 130 1420 170 {lab=vss}
C {lab_pin.sym} 1420 170 3 0 {name=l201 sig_type=std_logic lab=vss}
T {footer copy: 2 x sg13_lv_nmos w 0.8 um l 0.13 um ng 1 ([device.keep_foot])
from vsl_k down to vss, gates on vdd, always on} 1280 -200 0 0 0.3 0.3 {}
T {vcm_keeper: the keeper of the lpf4 pin vcm (instance Xkp, out = vcm, vt = vtune), always on: a diode-connected
inverter made of series strings, one stack at the signal inverter's length, one at the self-loaded one's,
sinking into vsl_k, a copy of the footer scaled to the keeper's current. It holds vcm near the
trip level while the filter is powered down, so that the input network biased from vcm starts there on release.
GENERATED from design/lpf4_sizes.toml [device.keep_*] by xschem/gen_lpf4.py (euclay.blocks.lpf4.keeper.keeper_devices): do not edit by hand} -420 -420 0 0 0.35 0.35 {}
