# Design review: where each finding is covered

The plan's review (the shared *Design review of the filter plan*, rows R1–R12), the second
review of the plan (issue 4, cases 1–6) and the review's second round (R13–R20) are tracked here. Each row names the test, the
configuration row or the run that covers it, or the part of the work that will carry it. A row
is marked covered only where that test or run exists in this repository now.

## Part 1: the plan's review, R1–R12

| id | finding | status | covered by |
|---|---|---|---|
| R1 | Gm cell sign; damping wiring | covered | `signoff/gm_cell.toml` rows `gm` (Gm > 0 with the sign of eq. 1) and `gq` (the cell wired as the damping resistor of architecture §2.2 has positive conductance) at 27 points, and the planted fault `swapped_signal_inputs`, caught by `gm` at all 27 points (the cell run of 2026-12-24). In the filter every damping cell (Gq1, Gq2, the replica's) is wired inp to n, inn to p, outp to p, outn to n (`tests/test_lpf4_sizes.py::test_damping_cells_are_wired_as_resistors`), and the char bench measures each one's conductance positive (1.848 and 0.765 of Gm, `design/lpf4_char.toml`) |
| R2 | common-mode positive feedback; input CM off the trip point | covered at schematic level | the section CM loop gain bound 0.5 in `euclay/sizing.py`, at tt 27 °C (0.14 / 0.22) and at the worst of the nine points (0.28), with its tests just past and inside the bound (`tests/test_sizing.py`); the op bench prints each integrator node's CM minus the vcm pin at nine points (−17 … +1 mV in the lpf4 sign-off run); the input CM comes from the `vcm` cell, a copy of the cell's inverters at its trip point. The lone cell's row `acm` misses (open, `gm_cell:spec:acm`, with the filter's figure in its reason) |
| R3 | footer shorted through the substrate | covered at schematic level | separate `vsl` and `vss` in the inverter array and the gm_cell (LVS of gm_cell and the arrays passes); in lpf4 every cell's NMOS sources on `vsl`, the footer stack from `vsl` to `vss`, bulks on `vss` (`euclay/blocks/lpf4.py`); the pd bench shows `vsl` rising to 0.77–1.07 V with pd = 1 (the run before the keeper) and ipd of 0.79–7.70 µA with the keeper. The layout's taps: the lpf4 layout step |
| R4 | planted capacitor and PMOS faults at the right sites | covered | `tests/faults/halved_integrator_cap.patch` (both MIMs of C2, node s1b, section 1; hand calculation fc +26.7 % beside it) caught by fc/schematic at all nine points (248–259 MHz); `tests/faults/halved_signal_pmos.patch` (XMP1 of Xs1g1; hand calculation −0.84 dB) caught by butter_dev/schematic at one point (1.092 dB at ff 125 °C); both in the lpf4 sign-off run of 2026-12-24; `tests/test_faults.py` holds the patches to their generator and to the tree |
| R5 | MIM per-side value; fc cross-check reference | covered | eq. 2 in `euclay/sizing.py` (c_side = c_side_drawn + c_par, c_mim = c_side_drawn/4; hand calculation of one node in `tests/test_sizing.py`, eq. 2 held on the committed table); the fc cross-check against (1 − p) (`make check`, CI): 1.011 at tt 27 °C; its tests for a factor of 2 each way, just inside and outside 1.4, a missing figure (`tests/test_fc_check.py`) |
| R6 | one vtune cannot hold the cancellation over PVT | covered at schematic level | the cancellation inverters' own lengths (docs/lpf4.md, §2; `study/cancel_study.py`): the filter's butter_dev is 0.34 dB at worst over the nine points; the replica carries its damping cell (0.10 Gm). Q control was not needed. The cell row `gres` misses at 1 of 27 points (open, with its figure) |
| R7 | tuning window closed; clamp and lock point | covered at schematic level | the tuning-loop include `benches/lpf4/tune.inc` (12-step bisection in 1.0–1.3 V, resting at the clamp, `vtune_lock_v` printed) in every lpf4 bench; the window centred on the filter's fc at the clamps by sizing; the loop rests at its clamps at ss 125 °C (lock 1.315 V, fc −1.8 %) and ff 125 °C (lock 0.988 V, fc +1.9 %) in the lpf4 sign-off run, within Table 5's 4 % |
| R8 | start-up rule passes wrong end states | covered at schematic level | `euclay/measure/settle.py` implements Table 2's rule (reference from a .op at pd = 0, no value below 40 mV, out of band at release + 950 ns, or no crossing; each burst in its own window). `tests/test_settle.py` runs it on waveform files in `tests/cases/settle/` (written by their generator): inverted pd, a railed output, flat zero, settling outside the band and a band entered after 950 ns all fail; cases just inside and outside 1 %; 100 ns ± one step (99.0 and 101.0 ns); an exponential with a known instant (τ ln 100, the second check); eight bursts with the worst first and last; missing and garbled files. In the lpf4 sign-off run of 2026-12-24, startup 9.11–14.90 ns and burst 9.11–14.90 ns at all nine points (docs/lpf4.md §9) |
| R9 | geometry check trusted the generator's manifest | covered | `euclay/geometry.py` (`make geometry`, part of `make check`) reads each cell's GDS with klayout.db and holds it and the generator's manifest to the hand-written `tests/cases/geometry_expectations.toml` (keyed by kind and parameter set): a closed tap ring contacted on four sides around every gate, a dummy gate at each end of each diffusion row, the cap_cmim grid with its dummy ring; a missing, empty or garbled manifest, GDS or expectation fails (`tests/test_geometry.py`, on edited GDS copies and 5 nm past each limit). Five omissions planted as generator patches (ring left out, ring opened, ring contacts dropped, one dummy dropped, the MIM dummy ring dropped) are caught as own faults of `signoff run signoff/primitives.toml` (run of 2026-12-24: faults 6 of 6) |
| R10 | CI time | measured | `.ci/run` prints each stage's wall time; every configuration runs every corner and temperature of its file, and lpf4 every point of its locked file that has a bench. The lpf4 sign-off run of 2026-12-24 with the time-domain benches took 8 min wall on 8 cores (51 CPU-min); burst 64–71 s a point, thd 24–34 s, startup 11–19 s (docs/lpf4.md §9). Steps by accuracy: each transient bench against a tenth of its step (`benches/lpf4/steps.md`); startup and burst at 0.5 ns, not Table 6's 1 ns, which read the settling instant 5 ns late. The vcm keeper's gmin stepping made every operating point 10–15 times slower. `bash .ci/run` on a clean clone with an empty HOME, 2026-12-24, 8 cores: 9 min 21 s wall, 58 CPU-min (tests 61 s, lpf4 462 s) |
| R11 | footer drop against leakage and window | covered at schematic level; the stretch bound missed | the footer sized by `euclay/sizing.py` from Table 5's 1 % drop (5.05 mV at the upper clamp, 2200 µm per device, stacked, L 0.13 µm), `vsl` printed by the op bench; ipd printed by the pd bench: 0.79–7.70 µA, over 2 µA at the three 125 °C points (7.70 µA at ff), footer leakage plus the vcm keeper's current (docs/lpf4.md, §6, §9) |
| R12 | order of work | followed | the lpf4 schematic is step 2 of architecture §5 |

## Part 2: the second review of the plan (issue 4), cases 1–6

Each case was read against the plan and the repository. Cases 2, 3 and 5 were computed on the
ideal filter (`python3 study/review_cases.py`, which prints each figure); no case could be
simulated on the filter itself, which is not built yet. Where a part is missing, its rule is
written into the reason of the pending row that the part will close.

| case | finding, in brief | held for the plan? | status |
|---|---|---|---|
| 1 | With pd = 1 the replica is off, so a receiver loop that keeps locking drives vtune to a clamp; the filter restarts mistuned, and benches that hold vtune hide it | holds (reasoning) | covered at schematic level. Rule for the interface: the receiver locks with pd = 0 and holds vtune from pd rising until the replica has settled after release; written into the datasheet draft (`docs/lpf4_datasheet.md`) with the replica's settling time, 30.7–50.7 ns after release at the nine points (the burst bench's `rep_tsettle_worst_ns`, lpf4 sign-off run of 2026-12-24). The burst bench emulates a loop that obeys it (vtune held at its lock). The Verilog-A model's statement of it: the model step |
| 2 | No external load on outp/outn and rep_outp/rep_outn; a load of 25 % of C2 on section 2 moves fc to 0.89 of nominal | holds: the ideal filter with C2 of section 2 raised 25 % has fc = 178.2 MHz against 200 MHz (`study/review_cases.py`, case2_*) | covered at schematic level: the load range in design/lpf4_design.toml, its nominal in c_par (`euclay/sizing.py`), the nominal load in every lpf4 bench, and the own rows `fc_load`, `butter_dev_load` at the four combinations of the range ends at all nine points: fc 195.0–205.6 MHz, butter_dev ≤ 0.349 dB (lpf4 sign-off run of 2026-12-24, with the vcm keeper) |
| 3 | No row looks above fc: a second-order response passes fc and butter_dev | holds: second-order Butterworth at 200 MHz deviates 0.82 dB at most up to 0.8 fc (limit 1.0 dB); rejection at 400 MHz is 12.3 dB against 24.1 dB (`study/review_cases.py`, case3_*) | covered at schematic level: the own rows `att_2fc` (≥ 22 dB) and `att_4fc` (≥ 40 dB) at all nine points from the ac bench's post (`euclay/measure/butter.py`, with the second-order case as a test): 23.58 and 47.61 dB at worst (lpf4 sign-off run) |
| 4 | vcm rises towards vtune in power-down; an AC-coupled input network biased from vcm cannot recover in 100 ns | holds: through the permitted network (`benches/lpf4/input_network.inc`, 1 MHz corner) the filter as first built took 575–719 ns at tt (`signoff sim ... startup --corner tt`, 2026-12-24) | covered at schematic level: a transmission gate cuts the vcm cell from the pin in power-down and an always-on keeper (`vcm_keeper`, chosen by `study/vcm_keeper.py`) holds the pin within −2.7 … +0.9 mV of the trip level; the network was not changed. startup 9.11–14.90 ns and burst 9.11–14.90 ns at the nine points (lpf4 sign-off run); the network is stated in the datasheet draft. Cost: the keeper's 1.2 µA at tt 27 °C in ipd, and slower simulation (docs/lpf4.md §9) |
| 5 | Mismatch is simulated only for offset; four cells set the DC gain | holds: σ 1.5 % per cell gives σ 3.0 % of gain, 3σ = 0.75 dB (`study/review_cases.py`, case5_*) | covered at schematic level for fc and butter_dev: the own rows `fc_mc`, `butter_dev_mc` (30 samples, tt 27 °C) and `fc_mc_clamped`, `butter_dev_mc_clamped` (ss and ff 125 °C, where the loop rests at its clamps): fc 190.3–209.8 MHz, butter_dev ≤ 0.945 dB (lpf4 sign-off run of 2026-12-24, with the vcm keeper); Gm2 made of two cells for it (docs/lpf4.md, §5). The offset row's mc bench: a later step |
| 6 | The constant-gm cell's start-up device is never exercised: a .op converges without it | holds (reasoning; no cell yet) | not built yet. Rule for the cgm bench: gm13·Rb at the end of a transient with vdd ramped from 0 V and all nodes discharged, fast and slow ramp, nine points. Written into `primitives:spec:cgm_gm_rb` |

## Part 3: the review's second round, R13–R20 (the landed cell and the filter at schematic level)

| id | finding | status | covered by |
|---|---|---|---|
| R13 | the cell's g_res drift over temperature breaks the filter | covered at schematic level | the cancellation inverters' own lengths, 0.135 µm (self-loaded) and 0.13 µm (cross-coupled), chosen by `study/cancel_study.py` (six or more length candidates judged on the filter's butter_dev and fc at the nine points, `study/results/cancel_study.md`); in the lpf4 sign-off run butter_dev ≤ 0.335 dB and fc 196.5–203.8 MHz at all nine points |
| R14 | the window is centred on the cell's fu, not the filter's fc | covered | `euclay/sizing.py` step 2 scales Gm/c_side from the filter's fc at vtune 1.0 V (ff, worst T) and 1.3 V (ss, worst T), measured by `euclay/char.py` with the ac bench; hand check in `tests/test_sizing.py::test_c_side_from_noise_and_centring_by_hand`; the clamps sit at +1.9 / −1.8 % |
| R15 | an exact replica lock still lets fc drift | measured | at the seven points where the loop locks inside its range, fc lies within 199.7–201.6 MHz (lpf4 sign-off run): tracking within 0.8 % against Table 5's 2 %; at tt fc runs 200.9 / 200.3 / 199.7 MHz over −40 / 27 / 125 °C (R15's 200.2 → 187.1 MHz is gone) |
| R16 | noise has little margin | covered at schematic level | c_side from the noise row at the worst of the nine points with a target of 560 µVrms (`euclay/sizing.py` step 1; bound tested just past in `tests/test_sizing.py`); 559.4 µVrms at worst (ss 125 °C) in the lpf4 sign-off run. After extraction: the extraction step |
| R17 | the cell's p and n halves see unequal wiring | covered | gm_cell is drawn as two arrays, the right one mirrored, and each pair of buses swaps tracks at the centre line (docs/gm_cell.md, "Layout"); `make pincap` (part of `make check`) holds the extracted pin capacitances within 2 %: outp/outn 0.62 %, inp/inn 1.37 % (run of 2026-12-24), where the cell before issue 8 gave 9.2 % and 28 %; `tests/test_pincap.py` puts 1.95 % and 2.05 % on either side in both orders and cross-checks the sum with ngspice's .ac; the docs' claim of equal bus capacitance is corrected |
| R18 | bad set-up and truncated inputs pass silently | covered | the build checks the kit's magicrc before it starts, deletes a cell's outputs before drawing it and fails on a missing, empty, unreadable or wrong-cell GDS (`tests/test_build.py`); generators refuse non-finite values and names that are not plain identifiers (`tests/test_instances.py`); every reader of bench output, values.csv, a sizes, design or characterisation table refuses a cut last line, a number cut short, a missing row at any point and an unknown key (`tests/test_measure_values.py`, `tests/test_ngspice.py`, `tests/test_sizing.py`, `tests/test_lpf4_sizes.py`, `tests/test_gm_sizes.py`, `tests/test_fc_check.py`, the wave and post tests); the datasheet holds each row of the configuration, stretch rows too, at each of its points (`tests/test_datasheet.py`). Not caught: a value cut inside a file that keeps its end of line and still reads as a number |
| R19 | sizes and topology have two readers and two netlisters | covered for gm_cell and lpf4 | one loader and one device list each: `euclay.blocks.gm_cell.load_sizes`/`devices` (read by the layout, `gm_cell_spice`, `xschem/gen_gm_cell.py`, `xschem/check_sizes.py` and the studies), `euclay.blocks.lpf4.load_sizes`/`INSTANCES` (read by the SPICE writer, `xschem/gen_lpf4.py`, `xschem/check_lpf4.py`, sizing and the studies); the unit cell's sizes live only in `design/lpf4_sizes.toml` `[cells.gm]`; the xschem netlists are held equal to the SPICE writers device by device; the MIM capacitance from geometry is one function, `euclay.prims.cmim_array.cmim_c`, read by the cap_cmim array (its subcircuit comment and manifest) and by the sizing (`lpf4.mim_c`, `mim_side_um`), and checked against a .ac of the kit's cap_cmim (`tests/test_cmim.py`) |
| R20 | blocks are composed by copying flat shape lists | covered | `euclay/primitive.py`: a block places a cell as an instance (a Magic subcell use, a SPICE X line), finds its ports by name and may not overlap two instances; the ringed primitives and gm_cell are built on it, gm_cell two levels deep (`tests/test_instances.py`: an unknown port name fails, overlapping instances fail in both orders, one grid step of overlap fails, the flattened two-level netlist equals the schematic's devices, the GDS's metal equals the instances' model); drc, lvs and pex pass on the rebuilt cells (`signoff run signoff/primitives.toml`, `signoff run signoff/gm_cell.toml`, 2026-12-24) |
