lpf4 pd bench: current from every supply in power-down (pd = 1)
* Architecture Table 3 (ipd, stretch), §2.5. vtune held where the tuning loop left it with pd = 0
* (the receiver locks with pd = 0 and holds vtune over power-down); then pd = vdd and an op.

.include dut.inc
Vpd  pd  0 0
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
.include tune.inc
* pd to the logic high, the value of vdd at this corner
op
let pd_high = v(vdd)
set pd_high = "$&pd_high"
alter vpd dc = $pd_high
op
let ipd_ua = -(i(vvt) + i(vvdd))*1e6
let ipd_vtune_ua = -i(vvt)*1e6
let ipd_vdd_ua = -i(vvdd)*1e6
let pd_vsl_mv = v(xdut.vsl)*1e3
let pd_outp_v = v(outp)
print ipd_ua ipd_vtune_ua ipd_vdd_ua
print pd_vsl_mv pd_outp_v
.endc
.end
