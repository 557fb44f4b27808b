* lpf4 under test as every bench of this folder holds it: the supplies, the vtune source that the
* tuning loop moves, the replica driven +-0.5 V AC from the vcm pin (1 V differential, so that
* mag(v(rep_outp,rep_outn)) is its gain), and the loads at the nominal of their ranges
* (architecture §2.3): outp/outn 20-100 fF per side, rep_outp/rep_outn 0-20 fF per side. The rows
* at the range ends set cout and crep. The including deck drives pd and the signal inputs.
.param cout=60f crep=10f
Vvdd vdd 0 {vdd}
Vvss vss 0 0
vvt  vtune 0 1.15
Vrp rep_inp vcm dc 0 ac 0.5
Vrn rep_inn vcm dc 0 ac 0.5 180
xdut inp inn outp outn rep_inp rep_inn rep_outp rep_outn vcm vtune vdd pd vss lpf4
Cop outp 0 {cout}
Con outn 0 {cout}
Crp rep_outp 0 {crep}
Crn rep_outn 0 {crep}
