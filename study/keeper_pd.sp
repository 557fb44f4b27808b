lpf4 keeper check: the vcm pin in power-down against its level when on, and the supply current off
.include ../benches/lpf4/dut.inc
Vpd  pd  0 0
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
.include ../benches/lpf4/tune.inc
op
let vcm_on_v = v(vcm)
let vsl_on_mv = v(xdut.vsl)*1e3
print vcm_on_v vsl_on_mv
set vcm_on = "$&vcm_on_v"
let pd_high = v(vdd)
set pd_high = "$&pd_high"
alter vpd dc = $pd_high
op
let ipd_ua = -(i(vvt) + i(vvdd))*1e6
let dvcm_mv = (v(vcm) - $vcm_on)*1e3
print ipd_ua dvcm_mv
.endc
.end
