# Design review: where each finding is covered

The plan's review (the shared *Design review of the filter plan*, rows R1–R12) and the second
review of the plan (issue 4, cases 1–6) are tracked here. Each row names the test, the
configuration row or the run that covers it, or the part of the work that will carry it. A row
is marked covered only where that test or run exists in this repository now.

## Part 1: the plan's review, R1–R12

| id | finding | status | covered by |
|---|---|---|---|
| R1 | Gm cell sign; damping wiring | covered for the cell | `signoff/gm_cell.toml` rows `gm` (Gm > 0 with the sign of eq. 1) and `gq` (the cell wired as the damping resistor of architecture §2.2 has positive conductance) at 27 points; the planted fault `swapped_signal_inputs` of `signoff/gm_cell.toml` (INV1/INV2 inputs exchanged in schematic and layout alike, so LVS still matches) is caught by the row `gm` at all 27 points; at schematic level the bench gave negative gm and gq at all 27 points on such a copy (`study/results/broken.json`). The filter's Gq cells: issue 3 |
| R2 | common-mode positive feedback; input CM off the trip point | cell part covered | row `acm` (the lone cell's CM gain, target ≤ 0.7) and the stretch row `trip` (trip point minus vtune/2) at 27 points. The section loop-gain bound in sizing and the `vcm` pin: issue 3 (sizing, filter schematic) |
| R3 | footer shorted through the substrate | covered for the cell and the array | separate `vsl` and `vss` ports in the inverter array and the gm_cell: LVS of `gm_cell` and of `inverter_array_a/b/c` passes with NMOS sources on `vsl` and bulks, the substrate strip and the ptap ring on `vss` (`signoff run signoff/gm_cell.toml`, `signoff/primitives.toml`). The footer itself: issue 3 |
| R4 | planted capacitor and PMOS faults at the right sites | not built yet | issue 3 (faults `halved_integrator_cap`, `halved_signal_pmos`; pending `lpf4:faults:*`) |
| R5 | MIM per-side value; fc cross-check reference | not built yet | issue 3 (`euclay/sizing.py`, eq. 2–4; pending `euclay:check:fc_vs_gmc`) |
| R6 | one vtune cannot hold the cancellation over PVT | measured for the cell | row `gres` (g_res/Gm within ±0.03) at 27 points on the extracted cell; unmet points stay pending under `gm_cell:spec:gres` with the worst figure. The Q-control lever is for issue 3 if the filter's butter_dev from g_res exceeds 0.5 dB |
| R7 | tuning window closed; clamp and lock point | measured | `study/window.py` (make study) on extracted variants at five gate lengths and two P/N ratios, results in `study/window_results.md` and docs/gm_cell.md; rows `fu_at_1v0` and `fu_at_1v3` hold the chosen cell's clamp ends to ±4 % (Table 5's first entry). The loop emulation with clamp and `vtune_lock_v`: issue 3 |
| R8 | start-up rule passes wrong end states | not built yet | issue 3 (start-up measurement code and its tests with inverted pd, railed and flat-zero waveforms) |
| R9 | geometry check trusted the generator's manifest | not built yet | the geometry check (architecture §3.3) is not written; pending `euclay:check:geometry`. The generators already write manifests (build/manifest/*.json) |
| R10 | CI time | measured for this issue's part | `.ci/run` prints each stage's wall time; the primitives and gm_cell configurations run every corner and temperature of their files (on a clean clone with an empty HOME, on 8 cores: install 5 s, build 3 s, tests 2 s, primitives 10 s, gm_cell with its fault 14 s) |
| R11 | footer drop against leakage and window | not built yet | issue 3 (footer, `pd` bench, ipd printed) |
| R12 | order of work | followed | this is issue 1 of architecture §5 |

## Part 2: the second review of the plan (issue 4), cases 1–6

Each case was read against the plan and the repository. Cases 2, 3 and 5 were computed on the
ideal filter (`python3 study/review_cases.py`, which prints each figure); no case could be
simulated on the filter itself, which is not built yet. Where a part is missing, its rule is
written into the reason of the pending row that the part will close.

| case | finding, in brief | held for the plan? | status |
|---|---|---|---|
| 1 | With pd = 1 the replica is off, so a receiver loop that keeps locking drives vtune to a clamp; the filter restarts mistuned, and benches that hold vtune hide it | holds (reasoning; no replica yet) | not built yet. Rule for the interface (datasheet and model): the receiver locks with pd = 0 and holds vtune from pd rising until the replica has settled after release; the burst bench emulates the held loop. Written into the pending rows `lpf4:spec:burst/schematic` and `euclay:view:datasheet` |
| 2 | No external load on outp/outn and rep_outp/rep_outn; a load of 25 % of C2 on section 2 moves fc to 0.89 of nominal | holds: the ideal filter with C2 of section 2 raised 25 % has fc = 178.2 MHz against 200 MHz (`study/review_cases.py`, case2_*) | not built yet. Rule for sizing and the benches: a load range per side for both pin pairs, its nominal value in c_par, its spread in Table 5's budget, the load in every bench; buffers if the range does not close. Written into `lpf4:spec:fc/schematic` |
| 3 | No row looks above fc: a second-order response passes fc and butter_dev | holds: second-order Butterworth at 200 MHz deviates 0.82 dB at most up to 0.8 fc (limit 1.0 dB); rejection at 400 MHz is 12.3 dB against 24.1 dB (`study/review_cases.py`, case3_*) | not built yet. Rule for the ac bench: a project check of attenuation at 2 fc and 4 fc against the ideal fourth-order response, schematic and extracted, at all nine points. Written into `lpf4:spec:butter_dev/schematic` |
| 4 | vcm rises towards vtune in power-down; an AC-coupled input network biased from vcm cannot recover in 100 ns | holds (reasoning; no vcm cell yet) | not built yet. Rule: the datasheet states the permitted input network and vcm load; startup and burst run with them; if 100 ns is missed, vcm is held near the trip level in power-down. Written into `lpf4:spec:startup/schematic` |
| 5 | Mismatch is simulated only for offset; four cells set the DC gain | holds: σ 1.5 % per cell gives σ 3.0 % of gain, 3σ = 0.75 dB (`study/review_cases.py`, case5_*) | not built yet. Rule for the mc bench: fc and butter_dev over the fixed-seed samples at tt and the two clamped corners, as a project check against Table 2; cells sized from it. Written into `lpf4:spec:offset/schematic` |
| 6 | The constant-gm cell's start-up device is never exercised: a .op converges without it | holds (reasoning; no cell yet) | not built yet. Rule for the cgm bench: gm13·Rb at the end of a transient with vdd ramped from 0 V and all nodes discharged, fast and slow ramp, nine points. Written into `primitives:spec:cgm_gm_rb` |
