* pincap case, written by hand: a capacitance garbled mid-number
* Magic writes them after resistance extraction (NET__labelNxtM), one capacitor inside outp.
.subckt gm_cell inp inn outp outn vt vsl vss
Rw0 outp outp__label2xt1 20.5
Rw1 outn outn__label3xt1 20.5
C0 outp vss 4e-15
C1 outp__label2xt1 vt 6e-15
C2 outn vss 4.0e-
C3 outn__label3xt1 vt 6.195e-15
C4 outp outp__label2xt1 3e-15
C5 inp vss 2.5f
C6 inn vss 2.5f
C7 inp inn 1e-15
.ends gm_cell
