lpf4 ac bench: tuning loop, fc, butter_dev, attenuation at 2 fc and 4 fc
* Architecture Table 2 (fc, vtune, butter_dev), §2.4 (the tuning loop); own rows att_2fc, att_4fc.
* signoff supplies models, .temp, {vdd} and the lpf4 netlist; this deck holds none of them.
* vdd: the 1.2 V logic supply (pd buffer); vtune: found by the loop (benches/lpf4/tune.inc).
* The block, its supplies and loads are in dut.inc.

.include dut.inc
Vpd  pd  0 0
* inputs biased from the vcm pin (the cell's trip point), +-0.5 V AC: 1 V differential
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
.include tune.inc
* 50 points a decade, the post's floor, over a whole number of its steps: ngspice spreads a
* sweep's points to end on its stop, and to 2 GHz that gives 49.99 a decade, which the post
* refuses. 6.4 decades end at 2.512 GHz, 4 fc for fc up to 628 MHz, so that a planted fault that
* moves fc well over the row (halved_integrator_cap, about 250 MHz) is still measured.
ac dec 50 1k 2.51189g
let h = v(outp,outn)
let hdb = db(h)
meas ac g1m_db find hdb at=1e6
let g3 = g1m_db - 3
meas ac fc_hz when hdb=$&g3 fall=1
let fc_mhz = fc_hz/1e6
print fc_mhz
wrdata lpf4_ac.txt h
.endc
.end
