# lpf4: how the design was reached

This is the record of the filter's studies and first runs at schematic level, kept apart from the
reference in doc/lpf4.md. Figures here are those of the runs named beside them, all of 2026-12-24
unless another day is given. "The sign-off run" is `signoff run signoff/lpf4.toml` on the
committed sizes with the vcm switch and keeper (8 min wall on 8 cores, 51 CPU-min), whose binding
rows are tabulated in doc/lpf4_table.md. The figures below are the ones no generated table holds.

## The cell for the filter (design review R13, R14)

The cell as first landed had every inverter at L = 0.20 µm. Its g_res/Gm drifted from
−0.034 to +0.038 over temperature, and the filter built from it missed butter_dev and fc. Q control
with INV3–INV6 on a separate supply was tried in the review's study and rejected (weak and
non-monotonic control, idd up to 21 mA).

`study/cancel_study.py` (`make study-cancel`, generated `study/results/cancel_study.md`) judged six
pairs of gate lengths for the self-loaded and cross-coupled inverters on the filter itself, at the
nine points and over 30 mismatch samples. The findings were these:

- At one length for all four cancellation inverters the g_res spread falls with the length, and so
  does the filter's butter_dev.
- The temperature trend of g_res changes sign with the difference between the self-loaded and the
  cross-coupled lengths. The self-loaded pair 5 nm longer (row L135_130) leaves the least spread,
  most of it the vtune dependence between ss (locked near 1.3 V) and ff (locked near 1.0 V).
- Longer cancellation devices (rows L330_300, L220_200) do not lower the filter's mismatch but
  double the g_res spread.
- A scan of the P/N ratio of either kind (`study/cancel_pn_scan.py`, generated
  `study/results/cancel_pn_scan.md`) narrows the spread only slightly, and P/N 2 was kept.

The committed table, centred at a self-loaded finger of 0.88 µm at width scale 1, gave a filter
butter_dev of 0.342 dB before the vcm keeper and 0.335 dB with it.

## Gm2 as two cells (second review of the plan, case 5)

`study/mismatch_groups.py` (generated `study/results/mismatch_groups.md`, 40 seeds at tt 27 °C,
mismatch on one group at a time) showed that the gain's spread comes mostly from section 1's Gm2
and from the Gm1/Gm3 pairs, and fc's spread from section 2's Gm1/Gm3 and the replica. The
cancellation study then compared one and two cells for Gm2 (rows L135_130 at M2 1/1, 2/1, 2/2).
The lower σ of the gain at tt 27 °C was not established at 30 samples (F test p = 0.18 between 2/1
and 1/1), while at ff 125 °C it was clearer (p about 0.06). The larger V2 nodes also lowered the
noise, so c_side fell from 1.51 to 1.21 pF and the worst supply current from 6.64 to 6.30 mA.
M2 = 2/2 was taken for the current and the clamped points, at the cost of two cells and two larger
MIMs.

At tt 27 °C the worst mismatch sample is seed 6 in nine of eleven rows of the study, and on the
other styles at M2 2/2 it reads 1.05–1.46 dB of butter_dev. The margin of `butter_dev_mc` rests on
that one sample.

## The vcm pin in power-down (issue 7; second review of the plan, case 4)

Without the keeper, `signoff sim signoff/lpf4.toml startup --corner tt` gave tsettle of 691 ns at
27 °C, 719 ns at −40 °C and 575 ns at 125 °C against 100 ns, through the permitted input network.
The pd bench of that state showed `vsl` rising to 0.77–1.07 V with pd = 1. The mechanism was the
one case 4 predicted:

- In power-down `vsl` floats, and the vcm cell's output rises to about 1.1 V.
- The coupling capacitors follow it through rb.
- After release the filter is back within 5 ns, but its inputs sit some 0.5 V above the trip
  level and return with the network's 159 ns time constant.
- The DC gain moves with the input CM by 0.034–0.086 % per mV, a first-order term of the signal
  inverters' Gm against their input level (a .op sweep of ±5 and ±20 mV at the nine points, not
  kept), so the 1 % band is crossed long after release.

The fix held vcm near the trip level while off and left the network as permitted. The keeper was
chosen by `study/vcm_keeper.py` (`make study-keeper`, generated `study/results/vcm_keeper.md`):

- A keeper must track the vcm cell within a few mV over corner and temperature, because 6 mV of CM
  error already costs the 1 % band at ff −40 °C. Narrow devices, long devices and strings of one
  inverter kind alone spread too far (the rows "narrow", "long" and "alone" of the study).
- The sig and self kinds drift in opposite directions with temperature and corner, so together they
  cancel. Their P widths (×1.1 and ×1.4·1.1 of the cell's) centre the result.
- The current scales with 1/k for strings of k devices. Every string longer than 2 makes ngspice's
  first Newton solve fail, so it falls back to gmin stepping. An op bench at tt 27 °C took 14 s
  with k = 16, 29 s with k = 32 and 126 s with k = 96, against 0.9 s without the keeper. k = 2
  converges directly but draws about 10 µA at tt 27 °C. k = 16 was the compromise.

While the filter is on, the keeper moved vcm by less than 1 mV, and fc, butter_dev and idd by at
most one bisection step of vtune (op and ac benches at tt before and after, `signoff sim`, runs not
kept). With it, ipd misses its stretch bound at tt and ss 125 °C as well as at ff. The footer
stack alone leaked 5.96 µA at ff 125 °C in the run before the keeper. The keeper's own mismatch is
not sampled. Design review R25 and R26 ask for a keeper on `vsl` whose operating point converges
directly.

## Figures of the sign-off run that no generated table holds

| row or figure | value in the sign-off run |
|---|---|
| fc_load (outp/outn 20 and 100 fF, rep 0 and 20 fF) | 195.02–205.63 MHz, highest at ff 125 °C with 20 fF and 0 fF |
| butter_dev_load | 0.349 dB at worst (ss 27 °C, 100 fF, 20 fF) |
| fc_mc, butter_dev_mc (tt 27 °C) | 190.3–209.1 MHz, 0.945 dB at worst (seed 6) |
| fc_mc_clamped, butter_dev_mc_clamped (ss, ff 125 °C) | 209.83 MHz at most (ff), 0.812 dB at worst (ss) |
| σ(fc) under mismatch, tt 27 °C | 2.4 % |
| vtune_lock_v at the clamps | 1.315 V (ss 125 °C), 0.988 V (ff 125 °C) |
| each integrator node's CM minus vcm (op) | −17 … +1 mV; the replica's node −21 … −30 mV |
| vsl_mv (op) | 1.2–5.1 mV |
| im3 (27 °C) | −75.5 … −69.3 dBc, worst at ff |
| thd against ngspice's `fourier` at tt 27 °C | agree to 0.001 dB |
| halved_integrator_cap, fc | 248.2–259.3 MHz, caught at all nine points |
| halved_signal_pmos, butter_dev | 0.665–1.092 dB, caught at ff 125 °C only |
| fc cross-check (`make check`) | 1.011 |

By hand from the cross-check's run: gm_op 3.021 mS (the two cells of section 1's Gm2), c_side_drawn
2.307 pF, so gm_op/(2π c_side_drawn) = 208.5 MHz, × (1 − 0.049) = 198.2 MHz against fc = 200.3 MHz,
a ratio of 1.0106.

The replica's settling after each release (burst bench, `rep_tsettle_worst_ns`) and the off-period
current of the burst bench:

| point | rep_tsettle_worst_ns | ipd_ua in the off periods |
|---|---|---|
| tt −40 / 27 / 125 °C | 34.6 / 38.9 / 43.4 | 0.95 / 1.28 / 3.41 |
| ss −40 / 27 / 125 °C | 39.3 / 44.2 / 50.7 | 1.03 / 1.40 / 2.23 |
| ff −40 / 27 / 125 °C | 30.7 / 34.9 / 37.6 | 0.88 / 1.24 / 7.70 |

The worst burst was the first, after the long power-down, at five points and a later one at four.

## Step sizes and CI time

Table 6 of the architecture assumed 1 ns for startup and burst. At 1 ns the settling instant read
15.3 ns against 10.0 ns, because that step misses the filter's ringing, so the step is 0.5 ns
(`benches/lpf4/steps.md`), which doubles the transient's cost.

In the sign-off run the spec group took 379 s and the two faults 101 s. Wall time per run, eight at
a time on 8 cores, from the run folders' file times:

| bench | runs | seconds per run |
|---|---|---|
| burst | 9 | 64–71 |
| thd | 9 | 24–34 |
| im3 | 3 | 30–33 |
| startup | 9 | 11–19 |
| ac, with the load and mismatch rows | 135 | 6–18 |

`bash .ci/run` on a clean clone of the commit "One check of a measurement's input arrays" with an
empty HOME (8 cores) passed in 9 min 21 s wall, 58 CPU-min. Its stages took: install 3 s, build
4 s, tests 61 s (649 passed), check 11 s, primitives 6 s, gm_cell 14 s, lpf4 462 s. The
architecture's budget of 60 minutes on 2 cores was not measured.
