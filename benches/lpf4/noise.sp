lpf4 noise bench: differential output noise, 1 kHz to 200 MHz, at the tuning loop's vtune
* Architecture Table 2 (noise); §2.4 (the tuning loop). signoff supplies models, .temp, {vdd} and
* the lpf4 netlist; the block, its supplies and loads are in dut.inc.

.include dut.inc
Vpd  pd  0 0
Vip inp inn dc 0 ac 1
Ein inn 0 vcm 0 1

.control
set num_threads=1
.include tune.inc
* the integrated output noise of the range: noise leaves the integrated plot current
* ngspice runs no .noise under KLU, which the tuning loop selects: back to Sparse 1.3 for it
option sparse
* 20 points a decade: ngspice integrates between them as a power law, and the total is 0.08 %
* below that of 100 points a decade at a third of the time (extracted layout, tt 27 C)
noise v(outp,outn) vip dec 20 1k 200meg
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
