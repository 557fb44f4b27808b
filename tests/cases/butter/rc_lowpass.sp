single-pole RC low-pass: a check of the wrdata reader and of fc against 1/(2 pi R C)
* R = 1 kohm, C = 0.8 pF: 1/(2 pi R C) = 198.944 MHz; its -3 dB point (3.000 dB, not 3.010 dB)
* lies at 198.944 MHz * sqrt(10^0.3 - 1) = 198.472 MHz.
* Run with the working folder set to where lpf4_ac.txt is to be written; stdout is the run.log.
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 0.8p

.control
ac dec 100 1k 2g
let h = v(out)/v(in)
let hdb = db(h)
meas ac g1m_db find hdb at=1e6
let g3 = g1m_db - 3
meas ac fc_hz when hdb=g3 fall=1
let fc_mhz = fc_hz/1e6
print fc_mhz
wrdata lpf4_ac.txt h
.endc
.end
