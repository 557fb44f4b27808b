* The receiver's tuning loop (architecture §2.4), included in the .control block of every lpf4 bench.
* Expects: a dc source vvt driving the vtune pin, the replica driven by AC sources of +-0.5 V on
* rep_inp/rep_inn (1 V differential), so that mag(v(rep_outp,rep_outn)) is the replica's gain.
* A 12-step bisection of vtune between the clamps of loop.inc for the replica's 0 dB point at
* fref; a loop that cannot reach it rests at the clamp, like the supply it drives. Where it rests
* at a clamp, 12 more steps between that clamp and the search bound beyond it find the unclamped
* lock point. Prints vtune_v (the settled supply) and vtune_lock_v; leaves vvt at vtune_v.
* KLU in place of the default sparse solver: on the extracted block (about 18 000 resistors) an op and a 31-point
* ac sweep take 3.9 s against 14.1 s, with the same figures to the last digit printed.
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
