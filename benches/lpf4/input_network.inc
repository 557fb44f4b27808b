* The receiver's input network (doc/lpf4_datasheet.md, "The permitted input network"), included by
* the startup and burst benches. Each input is biased from the vcm pin
* through rb and AC-coupled through cc from the signal source (here silent, at 0 V), with a
* high-pass corner fhp = 1/(2 pi rb cc) = 1 MHz. The differential DC input vdi is applied as
* +-vdi/2 on the two bias returns.
.param fhp=1e6 cc=2p rb={1/(6.283185307*fhp*cc)} vdi=0.05
Vbp  bp vcm dc {vdi/2}
Vbn  bn vcm dc {-vdi/2}
Rbp  inp bp {rb}
Rbn  inn bn {rb}
Vsig sig 0 dc 0
Ccp  inp sig {cc}
Ccn  inn sig {cc}
