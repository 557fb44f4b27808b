lpf4 noise bench: differential output noise, 1 kHz to 200 MHz, at the tuning loop's vtune
* Architecture Table 2 (noise); §2.4 (the tuning loop). signoff supplies models, .temp, {vdd} and
* the lpf4 netlist. Loads at the nominal of their ranges (architecture §2.3).
.param cout=60f crep=10f

Vvdd vdd 0 {vdd}
Vpd  pd  0 0
Vvss vss 0 0
vvt  vtune 0 1.15
Vip inp inn dc 0 ac 1
Ein inn 0 vcm 0 1
Vrp rep_inp vcm dc 0 ac 0.5
Vrn rep_inn vcm dc 0 ac 0.5 180
xdut inp inn outp outn rep_inp rep_inn rep_outp rep_outn vcm vtune vdd pd vss lpf4
Cop outp 0 {cout}
Con outn 0 {cout}
Crp rep_outp 0 {crep}
Crn rep_outn 0 {crep}

.control
set num_threads=1
.include tune.inc
* the integrated output noise of the range: noise leaves the integrated plot current
noise v(outp,outn) vip dec 100 1k 200meg
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
