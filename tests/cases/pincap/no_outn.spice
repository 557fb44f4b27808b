* pincap case, written by hand: no port outn (its lines taken out of sym_1p95.spice)
.subckt gm_cell inp inn outp vt vsl vss
Rw0 outp outp__label2xt1 20.5
C0 outp vss 4e-15
C1 outp__label2xt1 vt 6e-15
C4 outp outp__label2xt1 3e-15
C5 inp vss 2.5f
C6 inn vss 2.5f
C7 inp inn 1e-15
.ends gm_cell
