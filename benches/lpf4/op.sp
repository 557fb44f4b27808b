lpf4 op bench: supply current and each integrator node's common mode against the trip point
* Architecture Table 2 (idd: total current from every supply, active, no signal); §2.2 (the
* benches print each integrator node's CM minus the trip point, taken here as the vcm pin, a copy
* of the cell's inverters with every signal pin on one net). The op runs at the tuning loop's vtune.
* The post prints each Gm cell's vt - vsl at the sources of its signal inverter (vtvsl_<cell>_mv),
* their spread, and the replica's mean less the filter's (vtvsl_rep_offset_mv).

.include dut.inc
Vpd  pd  0 0
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
.include tune.inc
op
* every node voltage, for the post
set filetype=ascii
write lpf4_op.raw
* currents into the + terminal of each source: a supply that delivers current reads negative
let idd_ma = -(i(vvt) + i(vvdd))*1e3
let ivtune_ma = -i(vvt)*1e3
let ivdd_ua = -i(vvdd)*1e6
let cm_s1a_mv = ((v(xdut.s1a_p) + v(xdut.s1a_n))/2 - v(vcm))*1e3
let cm_s1b_mv = ((v(xdut.s1b_p) + v(xdut.s1b_n))/2 - v(vcm))*1e3
let cm_s2a_mv = ((v(xdut.s2a_p) + v(xdut.s2a_n))/2 - v(vcm))*1e3
let cm_out_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let cm_rep_mv = ((v(rep_outp) + v(rep_outn))/2 - v(vcm))*1e3
let vsl_mv = v(xdut.vsl)*1e3
let vcm_v = v(vcm)
print idd_ma ivtune_ma ivdd_ua
print cm_s1a_mv cm_s1b_mv cm_s2a_mv cm_out_mv cm_rep_mv
print vsl_mv vcm_v
.endc
.end
