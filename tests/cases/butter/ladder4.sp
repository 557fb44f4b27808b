doubly terminated LC ladder, fourth-order Butterworth at 200 MHz, output buffered by 2 (0 dB)
* Shunt-C first prototype, g_k = 2 sin((2k-1) pi/8) = 0.7654, 1.8478, 1.8478, 0.7654, R0 = 1 kohm,
* wc = 2 pi 200 MHz: C1 = g1/(wc R0), L2 = g2 R0/wc, C3 = g3/(wc R0), L4 = g4 R0/wc.
* Run with the working folder set to where lpf4_ac.txt is to be written; stdout is the run.log.
V1 in 0 dc 0 ac 1
Rs in n1 1k
C1 n1 0 0.60905960p
L2 n1 n2 1.47039994u
C3 n2 0 1.47039994p
L4 n2 n3 0.60905960u
Rl n3 0 1k
E1 out 0 n3 0 2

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
