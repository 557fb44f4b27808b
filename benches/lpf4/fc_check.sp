lpf4 fc cross-check bench: fc at the tuning loop's vtune and the operating-point Gm of one cell
* Architecture §2.3, eq. 4: fc_meas ~ (1 - p) gm_op / (2 pi c_side_drawn). Run by
* `python3 -m euclay.blocks.lpf4.fc_check --run` (make check) on the schematic at tt, 27 C, not by
* signoff (devices are probed by their schematic names). gm_op_ms is the Gm that integrates onto
* node s1b: Gm2 of section 1, two unit cells in parallel (xs1g2a, xs1g2b); each cell's Gm is the
* mean of its two signal inverters' gm (NMOS + PMOS), eq. 1.

.include dut.inc
Vpd  pd  0 0
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
.include tune.inc
ac dec 100 1k 2g
let hdb = db(v(outp,outn))
meas ac g1m_db find hdb at=1e6
let g3 = g1m_db - 3
meas ac fc_hz when hdb=$&g3 fall=1
let fc_mhz = fc_hz/1e6
print fc_mhz
op
let ga1 = @n.xdut.xs1g2a.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xs1g2a.xmp1.nsg13_lv_pmos[gm]
let ga2 = @n.xdut.xs1g2a.xmn2.nsg13_lv_nmos[gm] + @n.xdut.xs1g2a.xmp2.nsg13_lv_pmos[gm]
let gb1 = @n.xdut.xs1g2b.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xs1g2b.xmp1.nsg13_lv_pmos[gm]
let gb2 = @n.xdut.xs1g2b.xmn2.nsg13_lv_nmos[gm] + @n.xdut.xs1g2b.xmp2.nsg13_lv_pmos[gm]
let gm_op_ms = ((ga1 + ga2)/2 + (gb1 + gb2)/2)*1e3
print gm_op_ms
.endc
.end
