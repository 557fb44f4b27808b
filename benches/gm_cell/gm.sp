gm_cell bench: trip point, Gm, g_res/Gm, CM gain, damping-wiring conductance, unity-gain frequency
* Architecture 2.1 (eq. 1), 2.2; design review R1, R2, R6.
* Parameters from signoff (or study/run_bench.py): vtune (the cell supply vt), vdd (logic, unused).
* Models, .temp and the gm_cell netlist come from signoff; this deck holds none of them.
*
* Sign convention: i_out(X) = current that the cell pushes OUT of pin X into the node.
* Every output pin is held by a 0 V source "Vname pin bias" whose + terminal is on the pin,
* so i(Vname) = i_out(pin). Eq. 1: i_out(outp) - i_out(outn) = +Gm*(v(inp) - v(inn)).
* A conductance g from a pin to AC ground gives i_out = -g*v.
*
* All small-signal figures come from one .ac at 1 MHz on separate instances of the cell, each
* biased at the trip point by Ebias (a copy of the self-biased instance xtrip):
*   xdut  inputs +-0.5 V differential, outputs held         -> Gm
*   xgo   inputs held, outputs +-0.5 V differential         -> g_res
*   xcmi  inputs +1 V common mode, outputs held             -> Gm_cm
*   xcmo  inputs held, outputs +1 V common mode             -> G_cm
*   xq    damping wiring (2.2): inp->n, inn->p, outp->p, outn->n, p/n driven +-0.5 V -> Gq
*   xcs   cap_cmim of drawn value c_side, 1 V AC           -> c_side as the models give it

.param c_side=1.12182p
* c_side: the replica's integrator capacitance per side, c_side_f times rep_trim of [filter] in
* design/lpf4_sizes.toml (a test holds the two equal). The loop holds the replica's unity-gain
* frequency at fc, and the sizing centres the window on the filter's fc at the clamp ends, so
* fu = Gm/(2 pi c_side) with the replica's capacitance is the cell's proxy for the window
* (doc/gm_cell.md, "Targets"). The filter's own nodes carry c_side_f alone: the trim makes up
* what the replica and they differ by on the extraction.
.param cs_side={sqrt(c_side/1.5e-3)}

Vvt  vt  0 {vtune}
Vvsl vsl 0 0
Vvss vss 0 0

* trip point: all four signal pins tied; own supply ammeter for the cell current
Vtt  vt  vtt 0
xtrip ntrip ntrip ntrip ntrip vtt vsl vss gm_cell
Ebias bias 0 ntrip 0 1

* Gm: inputs at trip +- 0.5 V AC, outputs held at trip
Vip  inp  bias dc 0 ac 0.5
Vin  inn  bias dc 0 ac 0.5 180
Vop  outp bias dc 0
Von  outn bias dc 0
xdut inp inn outp outn vt vsl vss gm_cell

* g_res: inputs at trip (AC ground), outputs at trip +- 0.5 V AC
Vgop gop bias dc 0 ac 0.5
Vgon gon bias dc 0 ac 0.5 180
xgo bias bias gop gon vt vsl vss gm_cell

* Gm_cm: inputs at trip + 1 V AC common mode, outputs held
Vci  ci   bias dc 0 ac 1
Vcip cop  bias dc 0
Vcin con  bias dc 0
xcmi ci ci cop con vt vsl vss gm_cell

* G_cm: inputs at trip, outputs at trip + 1 V AC common mode
Vcop oop  bias dc 0 ac 1
Vcon oon  bias dc 0 ac 1
xcmo bias bias oop oon vt vsl vss gm_cell

* damping wiring (architecture 2.2): inp to n, inn to p, outp to p, outn to n
Vqp  qp   bias dc 0 ac 0.5
Vqn  qn   bias dc 0 ac 0.5 180
xq qn qp qp qn vt vsl vss gm_cell

* integrator capacitor: drawn c_side as one square cap_cmim (the corner's cap factor via the model)
Vcs  ncs  0 dc 0 ac 1
xcs  ncs  0 cap_cmim w={cs_side} l={cs_side}

.control
set num_threads=1
op
* opdiff = 0 only if this op made the current plot (a failed op prints nothing)
strcmp opdiff $curplot op1
if $opdiff = 0
  let trip_mv = (v(ntrip) - v(vt)/2)*1e3
  let idd_ua = i(vtt)*1e6
  print trip_mv
  print idd_ua
end
ac lin 1 1e6 1e6
* acdiff = 0 only if this ac made the current plot (else op1 vectors would be stale)
strcmp acdiff $curplot ac1
if $acdiff = 0
  let gm = real(i(vop) - i(von))
  let gres = -real(i(vgop) - i(vgon))
  let gmcm = real(i(vcip) + i(vcin))/2
  let gcm = -real(i(vcop) + i(vcon))/2
  let gq = -real(i(vqp) - i(vqn))
  let csd = -imag(i(vcs))/(2*pi*real(frequency))
  let gm_ms = gm*1e3
  let gres_rel = gres/gm
  let acm = abs(gmcm/gcm)
  let gq_ms = gq*1e3
  let fu_mhz = gm/(2*pi*csd)/1e6
  let cside_pf = csd*1e12
  print gm_ms
  print gres_rel
  print acm
  print gq_ms
  print fu_mhz
  print cside_pf
end
.endc
.end
