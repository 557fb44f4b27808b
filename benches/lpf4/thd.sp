lpf4 thd bench: 100 mVpp differential 20 MHz tone, coherent FFT of v(outp,outn), harmonics 2-7
* Architecture Table 2 (thd, at most -40 dB); the figure thd_db is printed by the post
* (benches/lpf4/thd_post.py, euclay/measure/fft.py) from the window this deck writes.
* signoff supplies models, .temp, {vdd} and the lpf4 netlist; this deck holds none of them.
* vtune: found by the receiver's loop (benches/lpf4/tune.inc) with the tone's sources at 0 V,
* their ac parts as in ac.sp, so that the loop's small-signal runs are those of the ac bench.
* The block, its supplies and loads are in dut.inc, as in ac.sp.

.include dut.inc
Vpd  pd  0 0
* inputs biased from the vcm pin (the cell's trip point); +-0.5 V AC as in ac.sp; the tone is
* 25 mV peak on each side in antiphase: 50 mV peak, 100 mVpp differential, at 20 MHz
Vip inp vcm dc 0 ac 0.5 sin(0 25m 20meg)
Vin inn vcm dc 0 ac 0.5 180 sin(0 -25m 20meg)

.control
set num_threads=1
.include tune.inc
* from the operating point at the loop's vtune; the first 100 ns (two periods) settle, then a
* window of 250 ns = 5 periods. The tone starts at t = 0 from its zero crossing, and windows
* from 50, 100 and 200 ns read the same thd_db to 1e-4 dB on the extracted layout at tt 27 C; a
* window of 10 periods read it within 0.0013 dB at tt 27 C, ss 125 C and ff -40 C.
* Step 0.25 ns, checked against a tenth of it in benches/lpf4/steps.md.
tran 0.25n 0.35u 0.1u 0.25n
* ngspice's own check: harmonics 0..7 over the last period; its THD of 2..7 (vector thd11, in %)
* in dB; the post fails when it and the FFT's thd_db are more than 1 dB apart
set nfreqs=8
fourier 20e6 v(outp,outn)
let thd_fourier_db = 20*log10(thd11/100)
print thd_fourier_db
* a uniform grid of 0.25 ns from 0.1 to 0.6 us (both ends) for the post's FFT
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata lpf4_thd.txt vd
.endc
.end
