lpf4 im3 bench: two tones at 100 MHz - 2 and - 4 channel steps, IM3 on the 100 MHz channel
* Architecture Table 3 (im3, stretch, at most -50 dBc): channel step 4.375 MHz; tones of 50 mVpp
* differential each at f1 = 100 - 2*4.375 = 91.25 MHz and f2 = 100 - 4*4.375 = 82.5 MHz; the
* product 2 f1 - f2 = 100 MHz. The post (benches/lpf4/im3_post.py, euclay/measure/fft.py) prints
* im3_dbc against the smaller tone's output and each level in dBV (rms).
* signoff supplies models, .temp, {vdd} and the lpf4 netlist; this deck holds none of them.
* vtune: found by the receiver's loop (benches/lpf4/tune.inc) with the tones' sources at 0 V,
* their ac parts as in ac.sp, so that the loop's small-signal runs are those of the ac bench.
* The block, its supplies and loads are in dut.inc, as in ac.sp.

.include dut.inc
Vpd  pd  0 0
* inputs biased from the vcm pin; +-0.5 V AC as in ac.sp; two sources in series on each side,
* 12.5 mV peak each in antiphase: 25 mV peak, 50 mVpp differential per tone
Vip  inp ip2 dc 0 ac 0.5 sin(0 12.5m 91.25meg)
Vip2 ip2 vcm dc 0 sin(0 12.5m 82.5meg)
Vin  inn in2 dc 0 ac 0.5 180 sin(0 -12.5m 91.25meg)
Vin2 in2 vcm dc 0 sin(0 -12.5m 82.5meg)

.control
set num_threads=1
.include tune.inc
* from the operating point at the loop's vtune; the first 100 ns settle, then a window of 800 ns
* (bins of 1.25 MHz: 73, 66 and 80 periods of f1, f2 and 2 f1 - f2). Windows from 50, 100 and
* 200 ns read the same figures to 1e-4 dB on the extracted layout at tt 27 C. Step 0.25 ns,
* checked against a tenth of it in benches/lpf4/steps.md.
tran 0.25n 0.9u 0.1u 0.25n
* a uniform grid of 0.25 ns from 0.1 to 0.9 us (both ends) for the post's FFT
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata lpf4_im3.txt vd
.endc
.end
