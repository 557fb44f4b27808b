v {xschem version=3.4.7 file_version=1.2
* GENERATED from design/lpf4_sizes.toml by xschem/gen_lpf4.py: do not edit by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -160 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in sim_pinnumber=1}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in sim_pinnumber=2}
B 5 137.5 -102.5 142.5 -97.5 {name=outp dir=out sim_pinnumber=3}
B 5 137.5 -62.5 142.5 -57.5 {name=outn dir=out sim_pinnumber=4}
B 5 -142.5 -2.5 -137.5 2.5 {name=rep_inp dir=in sim_pinnumber=5}
B 5 -142.5 37.5 -137.5 42.5 {name=rep_inn dir=in sim_pinnumber=6}
B 5 137.5 -2.5 142.5 2.5 {name=rep_outp dir=out sim_pinnumber=7}
B 5 137.5 37.5 142.5 42.5 {name=rep_outn dir=out sim_pinnumber=8}
B 5 137.5 97.5 142.5 102.5 {name=vcm dir=out sim_pinnumber=9}
B 5 -142.5 97.5 -137.5 102.5 {name=vtune dir=in sim_pinnumber=10}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout sim_pinnumber=11}
B 5 -142.5 137.5 -137.5 142.5 {name=pd dir=in sim_pinnumber=12}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout sim_pinnumber=13}
L 4 -140 -100 -120 -100 {}
T {inp} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {inn} -115 -66 0 0 0.2 0.2 {}
L 4 120 -100 140 -100 {}
T {outp} 115 -106 0 1 0.2 0.2 {}
L 4 120 -60 140 -60 {}
T {outn} 115 -66 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {rep_inp} -115 -6 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {rep_inn} -115 34 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
T {rep_outp} 115 -6 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {rep_outn} 115 34 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
T {vcm} 115 94 0 1 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {vtune} -115 94 0 0 0.2 0.2 {}
L 4 0 -180 0 -160 {}
T {vdd} -10 -156 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
T {pd} -115 134 0 0 0.2 0.2 {}
L 4 0 200 0 220 {}
T {vss} -10 184 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.3 0.3 {}
T {@name} 5 -192 0 0 0.2 0.2 {}
T {4th-order Butterworth Gm-C} -90 20 0 0 0.2 0.2 {}
