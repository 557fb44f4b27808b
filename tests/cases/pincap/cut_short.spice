* pincap case, written by hand: the netlist cut short (no .ends)
* Magic writes them after resistance extraction (NET__labelNxtM), one capacitor inside outp.
.subckt gm_cell inp inn outp outn vt vsl vss
Rw0 outp outp__label2xt1 20.5
Rw1 outn outn__label3xt1 20.5
C0 outp vss 4e-15
C1 outp__label2xt1 vt 6e-15
C2 outn vss 4.0e-15
C3 outn__label3xt1 vt 6.195e-15
C4 out