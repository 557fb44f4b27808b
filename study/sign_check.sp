gm_cell sign check at DC (eq. 1): +10 mV differential input, outputs held at the trip point
* run: python3 study/run_bench.py is not needed; see study/README.md (models and the stand-in are included here)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vtune=1.15
.include gm_cell_standin.spice
Vvt vt 0 {vtune}
Vvsl vsl 0 0
Vvss vss 0 0
xtrip ntrip ntrip ntrip ntrip vt vsl vss gm_cell
Ebias bias 0 ntrip 0 1
Vip inp bias dc 5m
Vin inn bias dc -5m
* + terminal on the pin: i(Vop) = current the cell pushes out of outp
Vop outp bias dc 0
Von outn bias dc 0
xdut inp inn outp outn vt vsl vss gm_cell
.control
op
let iout_diff_ua = (i(vop) - i(von))*1e6
let gm_dc_ms = (i(vop) - i(von))/10e-3*1e3
print iout_diff_ua
print gm_dc_ms
.endc
.end
