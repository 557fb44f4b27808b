v {xschem version=3.4.7 file_version=1.2
* GENERATED from design/lpf4_sizes.toml [cells.gm] by xschem/gen_gm_cell.py: do not edit by hand.
* The sizes are written by python3 -m euclay.blocks.lpf4.sizing; after a change run: make -f mk/xschem.mk schematic
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 -120 0 0 {name=p1 lab=inp}
C {ipin.sym} -420 -80 0 0 {name=p2 lab=inn}
C {opin.sym} -420 -40 2 0 {name=p3 lab=outp}
C {opin.sym} -420 0 2 0 {name=p4 lab=outn}
C {iopin.sym} -420 40 0 0 {name=p5 lab=vt}
C {iopin.sym} -420 80 0 0 {name=p6 lab=vsl}
C {iopin.sym} -420 120 0 0 {name=p7 lab=vss}
N 20 -30 20 0 {lab=outn}
N 20 0 20 30 {lab=outn}
N 20 0 80 0 {lab=outn}
N -20 -60 -20 0 {lab=inp}
N -20 0 -20 60 {lab=inp}
N -80 0 -20 0 {lab=inp}
N 20 -90 20 -120 {lab=vt}
N 20 -120 70 -120 {lab=vt}
N 20 -60 70 -60 {lab=vt}
N 20 90 20 120 {lab=vsl}
N 20 120 70 120 {lab=vsl}
N 20 60 70 60 {lab=vss}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 70 -120 2 0 {name=l3 sig_type=std_logic lab=vt}
C {lab_pin.sym} 70 -60 2 0 {name=l4 sig_type=std_logic lab=vt}
C {lab_pin.sym} 70 120 2 0 {name=l5 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 70 60 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=XMP1
l=0.2u
w=7.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=XMN1
l=0.2u
w=3.82u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
T {INV1 (signal): inp -> outn
nf_signal = 2
wn_um = 1.91, wp_um = 3.82
l_um = 0.2} -90 -250 0 0 0.25 0.25 {}
N 320 -30 320 0 {lab=outp}
N 320 0 320 30 {lab=outp}
N 320 0 380 0 {lab=outp}
N 280 -60 280 0 {lab=inn}
N 280 0 280 60 {lab=inn}
N 220 0 280 0 {lab=inn}
N 320 -90 320 -120 {lab=vt}
N 320 -120 370 -120 {lab=vt}
N 320 -60 370 -60 {lab=vt}
N 320 90 320 120 {lab=vsl}
N 320 120 370 120 {lab=vsl}
N 320 60 370 60 {lab=vss}
C {lab_pin.sym} 380 0 2 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} 370 -120 2 0 {name=l9 sig_type=std_logic lab=vt}
C {lab_pin.sym} 370 -60 2 0 {name=l10 sig_type=std_logic lab=vt}
C {lab_pin.sym} 370 120 2 0 {name=l11 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 370 60 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=XMP2
l=0.2u
w=7.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=XMN2
l=0.2u
w=3.82u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
T {INV2 (signal): inn -> outp
nf_signal = 2
wn_um = 1.91, wp_um = 3.82
l_um = 0.2} 210 -250 0 0 0.25 0.25 {}
N 620 -30 620 0 {lab=outp}
N 620 0 620 30 {lab=outp}
N 620 0 680 0 {lab=outp}
N 580 -60 580 0 {lab=outp}
N 580 0 580 60 {lab=outp}
N 520 0 580 0 {lab=outp}
N 620 -90 620 -120 {lab=vt}
N 620 -120 670 -120 {lab=vt}
N 620 -60 670 -60 {lab=vt}
N 620 90 620 120 {lab=vsl}
N 620 120 670 120 {lab=vsl}
N 620 60 670 60 {lab=vss}
C {lab_pin.sym} 680 0 2 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 0 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 670 -120 2 0 {name=l15 sig_type=std_logic lab=vt}
C {lab_pin.sym} 670 -60 2 0 {name=l16 sig_type=std_logic lab=vt}
C {lab_pin.sym} 670 120 2 0 {name=l17 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 670 60 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=XMP3
l=0.135u
w=3.61u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=XMN3
l=0.135u
w=1.81u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
T {INV3 (self): outp -> outp
nf_self = 2
wn_self_um = 0.905, wp_self_um = 1.805
l_self_um = 0.135} 510 -250 0 0 0.25 0.25 {}
N 920 -30 920 0 {lab=outn}
N 920 0 920 30 {lab=outn}
N 920 0 980 0 {lab=outn}
N 880 -60 880 0 {lab=outp}
N 880 0 880 60 {lab=outp}
N 820 0 880 0 {lab=outp}
N 920 -90 920 -120 {lab=vt}
N 920 -120 970 -120 {lab=vt}
N 920 -60 970 -60 {lab=vt}
N 920 90 920 120 {lab=vsl}
N 920 120 970 120 {lab=vsl}
N 920 60 970 60 {lab=vss}
C {lab_pin.sym} 980 0 2 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} 970 -120 2 0 {name=l21 sig_type=std_logic lab=vt}
C {lab_pin.sym} 970 -60 2 0 {name=l22 sig_type=std_logic lab=vt}
C {lab_pin.sym} 970 120 2 0 {name=l23 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 970 60 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=XMP4
l=0.13u
w=4.34u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=XMN4
l=0.13u
w=2.17u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
T {INV4 (cross): outp -> outn
nf_cross = 2
wn_cross_um = 1.085, wp_cross_um = 2.17
l_cross_um = 0.13} 810 -250 0 0 0.25 0.25 {}
N 1220 -30 1220 0 {lab=outp}
N 1220 0 1220 30 {lab=outp}
N 1220 0 1280 0 {lab=outp}
N 1180 -60 1180 0 {lab=outn}
N 1180 0 1180 60 {lab=outn}
N 1120 0 1180 0 {lab=outn}
N 1220 -90 1220 -120 {lab=vt}
N 1220 -120 1270 -120 {lab=vt}
N 1220 -60 1270 -60 {lab=vt}
N 1220 90 1220 120 {lab=vsl}
N 1220 120 1270 120 {lab=vsl}
N 1220 60 1270 60 {lab=vss}
C {lab_pin.sym} 1280 0 2 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 0 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1270 -120 2 0 {name=l27 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1270 -60 2 0 {name=l28 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1270 120 2 0 {name=l29 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1270 60 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=XMP5
l=0.13u
w=4.34u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=XMN5
l=0.13u
w=2.17u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
T {INV5 (cross): outn -> outp
nf_cross = 2
wn_cross_um = 1.085, wp_cross_um = 2.17
l_cross_um = 0.13} 1110 -250 0 0 0.25 0.25 {}
N 1520 -30 1520 0 {lab=outn}
N 1520 0 1520 30 {lab=outn}
N 1520 0 1580 0 {lab=outn}
N 1480 -60 1480 0 {lab=outn}
N 1480 0 1480 60 {lab=outn}
N 1420 0 1480 0 {lab=outn}
N 1520 -90 1520 -120 {lab=vt}
N 1520 -120 1570 -120 {lab=vt}
N 1520 -60 1570 -60 {lab=vt}
N 1520 90 1520 120 {lab=vsl}
N 1520 120 1570 120 {lab=vsl}
N 1520 60 1570 60 {lab=vss}
C {lab_pin.sym} 1580 0 2 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1570 -120 2 0 {name=l33 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1570 -60 2 0 {name=l34 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1570 120 2 0 {name=l35 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1570 60 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=XMP6
l=0.135u
w=3.61u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=XMN6
l=0.135u
w=1.81u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
T {INV6 (self): outn -> outn
nf_self = 2
wn_self_um = 0.905, wp_self_um = 1.805
l_self_um = 0.135} 1410 -250 0 0 0.25 0.25 {}
T {Nauta Gm cell, sizes from design/lpf4_sizes.toml [cells.gm]: l = 0.2 um for INV1, INV2 (signal), 0.135 um for INV3, INV6 (self-loaded), 0.13 um for INV4, INV5 (cross-coupled); each kind (signal, self, cross) has its own nf and NMOS/PMOS finger w; w shown = nf x finger w of the kind, ng = nf} -440 -320 0 0 0.4 0.4 {}
T {GENERATED from design/lpf4_sizes.toml [cells.gm] by xschem/gen_gm_cell.py: do not edit this file} -440 200 0 0 0.3 0.3 {layer=7}
