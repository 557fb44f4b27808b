* chosen sizing (study/README.md): L 0.2 um, wn 0.465 um, wp 0.93 um, Ns 8, Na 7, Nb 8
* stand-in gm_cell (architecture 2.1)
.subckt gm_cell inp inn outp outn vt vsl vss
XMN1 outn inp vsl vss sg13_lv_nmos w=3.72u l=0.2u ng=8
XMP1 outn inp vt vt sg13_lv_pmos w=7.44u l=0.2u ng=8
XMN2 outp inn vsl vss sg13_lv_nmos w=3.72u l=0.2u ng=8
XMP2 outp inn vt vt sg13_lv_pmos w=7.44u l=0.2u ng=8
XMN3 outp outp vsl vss sg13_lv_nmos w=3.255u l=0.2u ng=7
XMP3 outp outp vt vt sg13_lv_pmos w=6.51u l=0.2u ng=7
XMN6 outn outn vsl vss sg13_lv_nmos w=3.255u l=0.2u ng=7
XMP6 outn outn vt vt sg13_lv_pmos w=6.51u l=0.2u ng=7
XMN4 outn outp vsl vss sg13_lv_nmos w=3.72u l=0.2u ng=8
XMP4 outn outp vt vt sg13_lv_pmos w=7.44u l=0.2u ng=8
XMN5 outp outn vsl vss sg13_lv_nmos w=3.72u l=0.2u ng=8
XMP5 outp outn vt vt sg13_lv_pmos w=7.44u l=0.2u ng=8
.ends gm_cell
