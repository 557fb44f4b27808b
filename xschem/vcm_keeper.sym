v {xschem version=3.4.7 file_version=1.2
* GENERATED from design/lpf4_sizes.toml [device.keep_*] by xschem/gen_lpf4.py: do not edit by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out sim_pinnumber=1}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vt dir=inout sim_pinnumber=2}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=4}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -60 {}
T {vt} -25 -56 0 0 0.2 0.2 {}
L 4 20 -80 20 -60 {}
T {vdd} 15 -56 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} -8 44 0 0 0.2 0.2 {}
T {@symname} -50 10 0 0 0.2 0.2 {}
T {@name} 5 -92 0 0 0.2 0.2 {}
