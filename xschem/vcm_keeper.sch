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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=XMPT
l=8u
w=0.8u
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
N 20 30 20 50 {lab=out}
N 20 50 20 70 {lab=out}
N 20 50 150 50 {lab=out}
C {lab_pin.sym} 150 50 2 0 {name=l4 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=XMPB
l=8u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 100 -60 100 {lab=vsl_k}
C {lab_pin.sym} -60 100 0 0 {name=l5 sig_type=std_logic lab=vsl_k}
N 20 100 130 100 {lab=out}
C {lab_pin.sym} 130 100 2 0 {name=l6 sig_type=std_logic lab=out}
N 20 130 20 170 {lab=vsl_k}
C {lab_pin.sym} 20 170 3 0 {name=l7 sig_type=std_logic lab=vsl_k}
T {divider: 2 x sg13_lv_pmos w 0.8 um l 8 um ng 1 ([device.keep_div])
from vt down to out and from out down to vsl_k, each diode-connected,
each bulk on its source (the lower one in its own n-well)} -120 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=XMF1
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 720 0 830 0 {lab=vss}
C {lab_pin.sym} 830 0 2 0 {name=l9 sig_type=std_logic lab=vss}
N 720 -30 720 -70 {lab=vsl_k}
C {lab_pin.sym} 720 -70 1 0 {name=l10 sig_type=std_logic lab=vsl_k}
N 720 30 720 50 {lab=vf}
N 720 50 720 70 {lab=vf}
N 720 50 850 50 {lab=vf}
C {lab_pin.sym} 850 50 2 0 {name=l11 sig_type=std_logic lab=vf}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=XMF2
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 680 100 640 100 {lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 720 100 830 100 {lab=vss}
C {lab_pin.sym} 830 100 2 0 {name=l13 sig_type=std_logic lab=vss}
N 720 130 720 170 {lab=vss}
C {lab_pin.sym} 720 170 3 0 {name=l14 sig_type=std_logic lab=vss}
T {footer copy: 2 x sg13_lv_nmos w 0.3 um l 0.26 um ng 1 ([device.keep_foot])
from vsl_k down to vss, gates on vdd, always on} 580 -200 0 0 0.3 0.3 {}
T {vcm_keeper: the keeper of the lpf4 pin vcm (instance Xkp, out = vcm, vt = vtune), always on: two equal
diode-connected PMOS in series, which put out halfway between vt and their ground, sinking into
vsl_k, a copy of the footer scaled to the keeper's current. It holds vcm near the trip level while the
filter is powered down, at tt, ss and ff only, because the trip level follows the NMOS/PMOS strength ratio.
GENERATED from design/lpf4_sizes.toml [device.keep_*] by xschem/gen_lpf4.py (euclay.blocks.lpf4.keeper.keeper_devices): do not edit by hand} -420 -420 0 0 0.35 0.35 {}
