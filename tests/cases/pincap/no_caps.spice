* pincap case, written by hand: resistances only, no capacitor
* Magic writes them after resistance extraction (NET__labelNxtM), one capacitor inside outp.
.subckt gm_cell inp inn outp outn vt vsl vss
Rw0 outp outp__label2xt1 20.5
Rw1 outn outn__label3xt1 20.5
.ends gm_cell
