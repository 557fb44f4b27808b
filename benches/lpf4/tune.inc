* The receiver's tuning loop (architecture §2.4), included in the .control block of every lpf4 bench.
* Expects: a dc source vvt driving the vtune pin, the replica driven by AC sources of +-0.5 V on
* rep_inp/rep_inn (1 V differential), so that mag(v(rep_outp,rep_outn)) is the replica's gain.
* A 12-step bisection of vtune between the clamps of loop.inc for the replica's 0 dB point at
* fref; a loop that cannot reach it rests at the clamp, like the supply it drives. Where it rests
* at a clamp, 12 more steps between that clamp and the search bound beyond it find the unclamped
* lock point. Prints vtune_v (the settled supply) and vtune_lock_v; leaves vvt at vtune_v.
* Each bisection ends in one of the 4096 cells of its range, and that cell is found first by
* secant steps on ln(gain) at cell edges (Illinois rule, plain halving after ten steps), each edge
* at the voltage that the bisection's own 6-digit rounding gives it. The bisection is then replayed
* without the simulator, so vtune_v and vtune_lock_v are those of the bisection. This takes 3 to 7
* op and ac runs a range instead of 12, and it relies on the gain rising with vtune.
* KLU in place of the default sparse solver: on the extracted block (about 18 000 resistors) an op and a 31-point
* ac sweep take 3.9 s against 14.1 s, with the same figures to the last digit printed.
option klu
.include loop.inc

* searches: the clamped range, then past the clamp where the loop rests at one
set tn_rlo = $tn_clamp_lo
set tn_rhi = $tn_clamp_hi
set tn_phase = 1
repeat 2
  if $tn_phase < 3
    set tn_ja = 0
    set tn_jb = 4096
    set tn_ha = 0
    set tn_hb = 0
    set tn_last = 0
    set tn_steps = 0
    set tn_open = 1
    repeat 40
      if $tn_open = 1
        * next edge: the middle, the end cell beyond a lone side, else the secant point
        let tn_j = floor(($tn_ja + $tn_jb)/2)
        if $tn_ha = 1 & $tn_hb = 0
          let tn_j = $tn_jb - 1
        end
        if $tn_ha = 0 & $tn_hb = 1
          let tn_j = $tn_ja + 1
        end
        if $tn_ha = 1 & $tn_hb = 1 & $tn_steps < 10
          let tn_j = floor($tn_ja + ($tn_jb - $tn_ja)*$tn_ya/($tn_ya - $tn_yb) + 0.5)
        end
        if tn_j < $tn_ja + 1
          let tn_j = $tn_ja + 1
        end
        if tn_j > $tn_jb - 1
          let tn_j = $tn_jb - 1
        end
        set tn_js = "$&tn_j"
        * the edge's voltage as the bisection rounds it on its way there (6 digits each step)
        set tn_elo = $tn_rlo
        set tn_ehi = $tn_rhi
        let tn_il = 0
        let tn_ih = 4096
        repeat 12
          let tn_im = (tn_il + tn_ih)/2
          let tn_mid = ($tn_elo + $tn_ehi)/2
          set tn_m = "$&tn_mid"
          if tn_im < tn_j
            set tn_elo = "$tn_m"
            let tn_il = tn_im
          end
          if tn_im > tn_j
            set tn_ehi = "$tn_m"
            let tn_ih = tn_im
          end
        end
        let tn_mid = ($tn_elo + $tn_ehi)/2
        set tn_m = "$&tn_mid"
        alter vvt dc = $tn_m
        ac lin 1 $tn_fref $tn_fref
        let tn_y = ln(mag(v(rep_outp,rep_outn)))
        set tn_ys = "$&tn_y"
        let tn_steps = $tn_steps + 1
        set tn_steps = "$&tn_steps"
        * a side kept twice has its ln(gain) halved (Illinois)
        if tn_y > 0
          set tn_jb = $tn_js
          set tn_yb = $tn_ys
          set tn_hb = 1
          if $tn_last = 2 & $tn_ha = 1
            let tn_half = $tn_ya/2
            set tn_ya = "$&tn_half"
          end
          set tn_last = 2
        else
          set tn_ja = $tn_js
          set tn_ya = $tn_ys
          set tn_ha = 1
          if $tn_last = 1 & $tn_hb = 1
            let tn_half = $tn_yb/2
            set tn_yb = "$&tn_half"
          end
          set tn_last = 1
        end
        if $tn_jb - $tn_ja < 2
          set tn_open = 0
        end
      end
    end
    if $tn_phase = 1
      set tn_cell = $tn_ja
      set tn_phase = 3
      if $tn_ja = 4095
        set tn_rlo = $tn_clamp_hi
        set tn_rhi = $tn_search_hi
        set tn_phase = 2
      end
      if $tn_ja = 0
        set tn_rlo = $tn_search_lo
        set tn_rhi = $tn_clamp_lo
        set tn_phase = 2
      end
    else
      set tn_xcell = $tn_ja
      set tn_phase = 3
    end
  end
end

* the bisection replayed: gain above 1 at every edge past the found cell
set tn_lo = $tn_clamp_lo
set tn_hi = $tn_clamp_hi
set tn_low_moved = 0
set tn_high_moved = 0
let tn_il = 0
let tn_ih = 4096
repeat 12
  let tn_im = (tn_il + tn_ih)/2
  let tn_mid = ($tn_lo + $tn_hi)/2
  set tn_m = "$&tn_mid"
  if tn_im > $tn_cell
    let tn_ih = tn_im
    set tn_hi = "$tn_m"
    set tn_high_moved = 1
  else
    let tn_il = tn_im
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
  let tn_il = 0
  let tn_ih = 4096
  repeat 12
    let tn_im = (tn_il + tn_ih)/2
    let tn_mid = ($tn_xlo + $tn_xhi)/2
    set tn_m = "$&tn_mid"
    if tn_im > $tn_xcell
      let tn_ih = tn_im
      set tn_xhi = "$tn_m"
    else
      let tn_il = tn_im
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
