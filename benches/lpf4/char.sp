lpf4 cell characterisation for sizing: node capacitances and conductances of each cell kind
* Architecture §2.3: c_par of a node sums the capacitances of every cell pin on it at the
* operating point. Run by euclay.blocks.lpf4.char (tt, 27 C, the nominal vtune), not by signoff. Each cell is
* biased at the trip point of the unit cell (xtrip, copied by Ebias); every figure is per side,
* from one .ac at 1 MHz with +-0.5 V differential drive:
*   xin   unit cell, inputs driven, outputs held        cin_ff   (input pins)
*   xout  unit cell, outputs driven, inputs held        cout_ff  (output pins, Miller of INV4/5)
*   xq1/xq2/xqd  gm_cell_gq1/gq2/damp in the damping wiring of §2.2, driven   cq1_ff cq2_ff cqd_ff,
*         and their conductances gq1_ms gq2_ms gqd_ms; gm_ms of the unit cell (xg)
*   xcm   unit cell, outputs driven in common mode      gcm_ms; xcmi inputs in CM: gmcm_ms
*   xq1c/xq2c  gm_cell_gq1/gq2 in the damping wiring, driven in common mode   gq1cm_ms gq2cm_ms
.param vtune=1.15

Vvt  vt  0 {vtune}
Vvsl vsl 0 0
Vvss vss 0 0
Vtt  vt  vtt 0
xtrip ntrip ntrip ntrip ntrip vtt vsl vss gm_cell
Ebias bias 0 ntrip 0 1

Vip ip bias dc 0 ac 0.5
Vin in bias dc 0 ac 0.5 180
Vop1 op1 bias dc 0
Von1 on1 bias dc 0
xin ip in op1 on1 vt vsl vss gm_cell

Vop op bias dc 0 ac 0.5
Von on bias dc 0 ac 0.5 180
xout bias bias op on vt vsl vss gm_cell

Vgp gp bias dc 0 ac 0.5
Vgn gn bias dc 0 ac 0.5 180
Vgo1 go1 bias dc 0
Vgo2 go2 bias dc 0
xg gp gn go1 go2 vt vsl vss gm_cell

Vq1p q1p bias dc 0 ac 0.5
Vq1n q1n bias dc 0 ac 0.5 180
xq1 q1n q1p q1p q1n vt vsl vss gm_cell_gq1
Vq2p q2p bias dc 0 ac 0.5
Vq2n q2n bias dc 0 ac 0.5 180
xq2 q2n q2p q2p q2n vt vsl vss gm_cell_gq2
Vqdp qdp bias dc 0 ac 0.5
Vqdn qdn bias dc 0 ac 0.5 180
xqd qdn qdp qdp qdn vt vsl vss gm_cell_damp

Vcmo cmo bias dc 0 ac 1
xcm bias bias cmo cmo vt vsl vss gm_cell
Vcmi cmi bias dc 0 ac 1
Vcmp cmp bias dc 0
Vcmn cmn bias dc 0
xcmi cmi cmi cmp cmn vt vsl vss gm_cell
Vq1c q1c bias dc 0 ac 1
xq1c q1c q1c q1c q1c vt vsl vss gm_cell_gq1
Vq2c q2c bias dc 0 ac 1
xq2c q2c q2c q2c q2c vt vsl vss gm_cell_gq2

.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*real(frequency)
* a capacitance C from a driven pin to ground draws i = j w C v out of the source's + terminal
let cin_ff = -imag(i(vip))/(w*0.5)*1e15
let cout_ff = -imag(i(vop))/(w*0.5)*1e15
let cq1_ff = -imag(i(vq1p))/(w*0.5)*1e15
let cq2_ff = -imag(i(vq2p))/(w*0.5)*1e15
let cqd_ff = -imag(i(vqdp))/(w*0.5)*1e15
let gm_ms = real(i(vgo1) - i(vgo2))*1e3
let gres_ms = -real(i(vop) - i(von))*1e3
let gq1_ms = -real(i(vq1p) - i(vq1n))*1e3
let gq2_ms = -real(i(vq2p) - i(vq2n))*1e3
let gqd_ms = -real(i(vqdp) - i(vqdn))*1e3
let gcm_ms = -real(i(vcmo))/2*1e3
let gmcm_ms = real(i(vcmp) + i(vcmn))/2*1e3
let gq1cm_ms = -real(i(vq1c))/2*1e3
let gq2cm_ms = -real(i(vq2c))/2*1e3
print cin_ff cout_ff cq1_ff cq2_ff cqd_ff
print gm_ms gres_ms gq1_ms gq2_ms gqd_ms gcm_ms gmcm_ms gq1cm_ms gq2cm_ms
.endc
.end
