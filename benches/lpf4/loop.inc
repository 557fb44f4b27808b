* The receiver's tuning loop: vtune's clamps, the bounds of the search for the lock point past a
* clamp (V) and the reference frequency (Hz). Read by tune.inc and by the characterisation
* (euclay.blocks.lpf4.bench), which accepts only 'set NAME = NUMBER' lines here.
set tn_clamp_lo = 1.0
set tn_clamp_hi = 1.3
set tn_search_lo = 0.7
set tn_search_hi = 1.8
set tn_fref = 200e6
