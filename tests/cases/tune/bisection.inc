* The plain 12-step bisection that benches/lpf4/tune.inc stands in for, kept as the reference of
* tests/test_tune_loop.py: the same clamps and search from loop.inc, the same printed figures.
option klu
.include loop.inc
set tn_lo = $tn_clamp_lo
set tn_hi = $tn_clamp_hi
set tn_low_moved = 0
set tn_high_moved = 0
repeat 12
  let tn_mid = ($tn_lo + $tn_hi)/2
  set tn_m = "$&tn_mid"
  alter vvt dc = $tn_m
  ac lin 1 $tn_fref $tn_fref
  let tn_g = mag(v(rep_outp,rep_outn))
  if tn_g > 1
    set tn_hi = "$tn_m"
    set tn_high_moved = 1
  else
    set tn_lo = "$tn_m"
    set tn_low_moved = 1
  end
end
let tn_set = ($tn_lo + $tn_hi)/2
set tn_vset = "$&tn_set"
* the unclamped lock point, where the bisection never left a bound
set tn_xlo = "$tn_lo"
set tn_xhi = "$tn_hi"
if $tn_high_moved = 0
  set tn_xlo = $tn_clamp_hi
  set tn_xhi = $tn_search_hi
end
if $tn_low_moved = 0
  set tn_xlo = $tn_search_lo
  set tn_xhi = $tn_clamp_lo
end
if $tn_high_moved = 0 | $tn_low_moved = 0
  repeat 12
    let tn_mid = ($tn_xlo + $tn_xhi)/2
    set tn_m = "$&tn_mid"
    alter vvt dc = $tn_m
    ac lin 1 $tn_fref $tn_fref
    let tn_g = mag(v(rep_outp,rep_outn))
    if tn_g > 1
      set tn_xhi = "$tn_m"
    else
      set tn_xlo = "$tn_m"
    end
  end
end
let tn_lock = ($tn_xlo + $tn_xhi)/2
alter vvt dc = $tn_vset
let vtune_v = $tn_vset
let vtune_lock_v = tn_lock
print vtune_v
print vtune_lock_v
