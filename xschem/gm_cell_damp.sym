v {xschem version=3.4.7 file_version=1.2
* GENERATED from design/lpf4_sizes.toml [cells.damp] by xschem/gen_lpf4.py: do not edit by hand.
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
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in sim_pinnumber=1}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in sim_pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out sim_pinnumber=3}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=vt dir=inout sim_pinnumber=5}
B 5 -22.5 77.5 -17.5 82.5 {name=vsl dir=inout sim_pinnumber=6}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout sim_pinnumber=7}
L 4 -80 -20 -60 -20 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {outp} 55 -26 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {outn} 55 14 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vt} -5 -56 0 0 0.2 0.2 {}
L 4 -20 60 -20 80 {}
T {vsl} -28 44 0 0 0.2 0.2 {}
L 4 20 60 20 80 {}
T {vss} 12 44 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 5 -92 0 0 0.2 0.2 {}
