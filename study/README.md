# Studies

Each study answers one design question with its own runs, outside signoff's configurations. Its
script writes a generated result, which names its runs, and the reference documents in doc/ name
that result's rows. Run folders go to `study/work/` and are not committed. How the choices were
reached is recorded in `study/results/gm_cell_history.md` and `study/results/lpf4_history.md`.

| study | question | command | result |
|---|---|---|---|
| `gm_study.py`, `window_scan.py`, `run_bench.py` | the first sizing of the Gm cell at schematic level (below) | `python3 study/gm_study.py all` (and `points L0.20_r2.0_ns8`), `python3 study/window_scan.py` | `results/verify.md`, `results/sizes.md`, `results/chosen_points.md`, `results/window_scan.csv` |
| `window.py` | the tuning window on extracted cell variants, against gate length, P/N ratio and finger width | `make study` | `window_results.md` |
| `cancel_study.py` | the gate lengths of the cancellation inverters and the number of cells in Gm2, judged on the filter | `make study-cancel` | `results/cancel_study.md` |
| `cancel_pn_scan.py` | whether the P/N ratio of the cancellation inverters narrows the g_res spread | `python3 study/cancel_pn_scan.py` | `results/cancel_pn_scan.md` |
| `mismatch_groups.py` | which groups of instances carry the filter's gain and fc spread under mismatch | `python3 study/mismatch_groups.py` | `results/mismatch_groups.md` |
| `vcm_keeper.py` | which keeper holds the vcm pin nearest the vcm cell's output, at what current and simulation cost | `make study-keeper` | `results/vcm_keeper.md` |
| `review_cases.py` | cases 2, 3 and 5 of the second review of the plan on the ideal filter | `python3 study/review_cases.py` | printed figures |
| `step_check.py` | each transient bench's step against a run at a tenth of it | `make steps` | `benches/lpf4/steps.md` |
| `crossings.py` | whether lpf4 and gm_cell meet their rows at the crossings of the specification's ranges, on the extracted netlists | `python3 study/crossings.py --netlist PATH --gm-cell PATH --out DIR -j 3 --doc study/results/crossings.md` | `results/crossings.md` |

## The first Gm cell study (architecture §2.1, §2.2; design review R1, R2, R6, R7)

This study came first, at schematic level, with one finger width for every inverter. Its chosen
sizing (Ns 8, Na 7, Nb 8 at 0.465/0.93 µm) is not the one signed off. The layout's inverter array
later took a finger width per inverter kind, and the window study on the extracted cell chose two
wide fingers a kind (doc/gm_cell.md). Its findings on the window's dependence on finger width led
there.

Schematic-level study of Nauta's six-inverter transconductor and its bench
`benches/gm_cell/gm.sp`. Every figure below was printed by that bench (ngspice-45, IHP SG13G2
models, one `ngspice -b` per run, at most 4 at once) on a stand-in `gm_cell` written from the
template of architecture §2.1 by `study/run_bench.py`. Stand-in = schematic level, no layout
parasitics.

### Files and commands

| file | what |
|---|---|
| `benches/gm_cell/gm.sp` | the bench (signoff format: no .lib/.include/.temp; `{vtune}` from outside) |
| `study/run_bench.py` | runner: writes `deck.sp` = bench + corner models + `.temp` + `.param vtune vdd` + stand-in cell; `python3 study/run_bench.py --corner ss --temp 125 --vtune 1.3 --L 0.2 --wn 0.465 --wp 0.93 --ns 8 --na 7 --nb 8 [--broken]` |
| `study/window_scan.py` | window ratio against finger width → `results/window_scan.csv` (`python3 study/window_scan.py`, 26 s) |
| `study/gm_study.py` | `python3 study/gm_study.py char` (2.7 min) → `results/char.json`; `size` → `results/sizes.md/json`; `verify` (1.4 min) → `results/verify.md/json/csv`; `report`; `points TAG` |
| `study/gm_cell_standin.spice` | chosen sizing as a subckt; `_broken` = INV1/INV2 inputs swapped (deliberate test bug) |
| `study/sign_check.sp` | DC check of eq. 1's sign (+10 mV vid, outputs held) |
| `study/work/verify_L0.20_r2.0_ns8/*/` | deck and log of each of the 27 runs of the chosen sizing |

The raw results `results/char.json`, `sizes.json` and `verify.json` are written by the commands
above and are not committed, while their tables are.

### Part A: the bench `benches/gm_cell/gm.sp`

One `op` and one `.ac` at 1 MHz on separate instances, all biased at the trip point by `Ebias`
(a copy of `xtrip`, whose four signal pins are tied). Output pins are held by 0 V sources with
+ on the pin, so `i(V)` = current the cell pushes out of the pin (eq. 1 sign).

| name | how |
|---|---|
| trip_mv | `xtrip`: v(ntrip) − v(vt)/2 (op) |
| idd_ua | `xtrip` supply current at the trip point (extra figure) |
| gm_ms | `xdut`: inputs trip ± 0.5 V AC, outputs held: Re(i(outp) − i(outn)) |
| gres_rel | `xgo`: inputs at trip, outputs ± 0.5 V: −Re(i(outp) − i(outn)) / Gm |
| acm | \|Gm_cm / G_cm\|: `xcmi` (inputs +1 V CM, outputs held) over `xcmo` (outputs +1 V CM, inputs held), per side |
| gq_ms | `xq` wired as in §2.2 (inp→n, inn→p, outp→p, outn→n), p/n ± 0.5 V: −Re(i(p) − i(n)) |
| fu_mhz | Gm / (2π c), c = −Im(i)/(2π f v) of a square `cap_cmim` of drawn `c_side` (default 1p) |
| cside_pf | that c (extra figure) |

Failure: the figures are computed only if `$curplot` is the plot of the analysis just run
(`strcmp`), and a failed op leaves an empty plot, so no stale value is printed. Checked:
a stand-in with a vt–vsl short prints no figure at all (`study/work/voidtest/run.log`).
Run time 0.35 s per deck.

Checks (tt, 27 °C, 1.15 V, chosen sizing):
- correct stand-in: gm_ms = +1.253, gq_ms = +1.246; DC check `sign_check.sp`: +10 mV vid gives
  i(outp) − i(outn) = +12.5 µA (eq. 1 positive).
- broken stand-in (INV1/INV2 inputs swapped): gm_ms −0.28 … −2.44 and gq_ms −0.29 … −2.45 at
  all 27 points (`results/broken.json`), as design review R1 says.

### Part B: results

Corners: Table 1 (tt/typ, ss/wcs, ff/bcs) × −40, 27, 125 °C × vtune 1.0, 1.15, 1.3 V = 27 points.
Gm target 1.2566 mS = 2π·200 MHz·1.0 pF at tt 27 °C 1.15 V.
Window = min over ss temps of Gm(ss, 1.3 V) / max over ff temps of Gm(ff, 1.0 V).

#### 1. The window depends on the finger width (made by `python3 study/window_scan.py`)

Signal-only cell, 2 fingers, window is a per-finger figure:

| L um | wp/wn | wn 0.15 | wn 0.20 | wn 0.30 | wn 0.35 | wn 0.50 | wn 0.70 | wn 1.00 | wn 2.00 |
|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 2 | 0.666 | 0.701 | 0.751 | 0.768 | 0.800 | 0.824 | 0.845 | 0.874 |
| 0.13 | 3 | 0.705 | 0.731 | 0.773 | 0.787 | 0.815 | 0.836 | 0.854 | 0.881 |
| 0.13 | 4 | 0.727 | 0.748 | 0.786 | 0.799 | 0.824 | 0.844 | 0.861 | 0.887 |
| 0.2 | 2 | 0.899 | 0.952 | 1.018 | 1.040 | 1.083 | 1.110 | 1.123 | 1.137 |
| 0.2 | 3 | 0.922 | 0.973 | 1.034 | 1.054 | 1.094 | 1.111 | 1.124 | 1.137 |
| 0.2 | 4 | 0.934 | 0.984 | 1.043 | 1.062 | 1.096 | 1.112 | 1.125 | 1.138 |
| 0.3 | 2 | 0.913 | 0.965 | 1.013 | 1.026 | 1.048 | 1.061 | 1.069 | 1.070 |
| 0.3 | 3 | 0.919 | 0.967 | 1.012 | 1.024 | 1.046 | 1.058 | 1.065 | 1.066 |
| 0.3 | 4 | 0.919 | 0.965 | 1.010 | 1.022 | 1.043 | 1.055 | 1.062 | 1.062 |

The architecture's 1.14 (L 0.20) and 0.87 (L 0.13) are reproduced at 2 µm fingers only. At
Gm = 1.26 mS the finger count fixes the finger width (Ns·wn ≈ 3.7 µm at L 0.20, wp/wn 2), so
the window trades against the g_res resolution (≈ 1/Ns). L = 0.20 µm is best for Ns ≤ 12,
L = 0.30 µm for Ns ≥ 14 (both then below 1.03). No L of the set reaches 1.128 with Ns ≥ 4.

#### 2. Per (L, wp/wn): chosen (Na, Nb) for each Ns, bench at 27 points (made by `python3 study/gm_study.py all`)

(Na, Nb) chosen by `choose()`: |acm| ≤ 0.7 at all points, then most points with
|g_res/Gm| ≤ 0.03, then smallest worst |g_res/Gm|. wn from the Gm target, 5 nm grid.
"g_res/Gm at lock": at each of the 9 corner/temperature points, interpolated at the vtune
where Gm/(cap factor) equals the nominal Gm (loop centred at 1.15 V, clamped 1.0–1.3 V).
gm/go of one inverter and all Ns 3–24: `results/sizes.md` (predicted from per-finger data;
the bench on the full cells agrees to the third decimal).

| L um | wp/wn | Ns Na Nb | wn/wp um | window | g_res/Gm 27 pts | in ±0.03 | nominal | g_res/Gm at lock | acm max | gq_ms min | idd uA tt / worst | trip−vt/2 mV | fu MHz 27 pts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 2 | 6 5 6 | 0.605/1.210 | 0.815 | -0.045 … +0.037 | 22/27 | -0.003 | -0.025 … +0.030 | 0.51 | 0.102 | 327 / 1490 | +7 … +31 | 15 … 505 |
| 0.13 | 2 | 7 5 6 | 0.525/1.050 | 0.804 | -0.035 … +0.043 | 23/27 | +0.005 | -0.015 … +0.035 | 0.60 | 0.100 | 296 / 1364 | +8 … +31 | 15 … 510 |
| 0.13 | 2 | 8 5 6 | 0.460/0.920 | 0.793 | -0.027 … +0.048 | 22/27 | +0.010 | -0.007 … +0.039 | 0.68 | 0.095 | 270 / 1259 | +9 … +31 | 14 … 511 |
| 0.13 | 2 | 10 12 14 | 0.370/0.740 | 0.773 | -0.056 … +0.066 | 20/27 | +0.003 | -0.023 … +0.048 | 0.36 | 0.085 | 404 / 1926 | +9 … +30 | 13 … 516 |
| 0.13 | 3 | 6 5 6 | 0.495/1.485 | 0.814 | -0.048 … +0.041 | 23/27 | -0.005 | -0.024 … +0.029 | 0.51 | 0.097 | 321 / 1470 | +15 … +66 | 15 … 502 |
| 0.13 | 3 | 7 5 6 | 0.425/1.275 | 0.803 | -0.037 … +0.047 | 22/27 | +0.004 | -0.014 … +0.035 | 0.60 | 0.094 | 289 / 1338 | +16 … +66 | 14 … 503 |
| 0.13 | 3 | 8 5 6 | 0.375/1.125 | 0.793 | -0.029 … +0.053 | 23/27 | +0.010 | -0.006 … +0.039 | 0.68 | 0.091 | 267 / 1251 | +17 … +65 | 14 … 509 |
| 0.13 | 3 | 10 10 12 | 0.300/0.900 | 0.773 | -0.076 … +0.044 | 18/27 | -0.019 | -0.041 … +0.023 | 0.43 | 0.081 | 360 / 1717 | +18 … +62 | 13 … 517 |
| 0.13 | 4 | 6 5 6 | 0.430/1.720 | 0.814 | -0.050 … +0.044 | 23/27 | -0.005 | -0.024 … +0.029 | 0.51 | 0.094 | 316 / 1448 | +21 … +90 | 14 … 499 |
| 0.13 | 4 | 7 5 6 | 0.370/1.480 | 0.803 | -0.039 … +0.050 | 22/27 | +0.003 | -0.014 … +0.035 | 0.60 | 0.091 | 286 / 1327 | +22 … +89 | 14 … 503 |
| 0.13 | 4 | 8 5 6 | 0.320/1.280 | 0.791 | -0.031 … +0.056 | 20/27 | +0.010 | -0.006 … +0.040 | 0.68 | 0.087 | 262 / 1226 | +23 … +88 | 13 … 502 |
| 0.13 | 4 | 10 10 12 | 0.250/1.000 | 0.769 | -0.080 … +0.051 | 17/27 | -0.018 | -0.040 … +0.026 | 0.43 | 0.075 | 354 / 1684 | +24 … +81 | 12 … 507 |
| 0.20 | 2 | 6 8 9 | 0.620/1.240 | 1.104 | -0.042 … +0.052 | 22/27 | -0.005 | -0.029 … +0.041 | 0.34 | 0.281 | 528 / 1662 | -41 … -10 | 42 … 428 |
| 0.20 | 2 | 7 7 8 | 0.535/1.070 | 1.090 | -0.043 … +0.038 | 22/27 | -0.011 | -0.031 … +0.027 | 0.45 | 0.276 | 434 / 1378 | -40 … -9 | 42 … 431 |
| 0.20 | 2 | 8 7 8 | 0.465/0.930 | 1.075 | -0.036 … +0.042 | 24/27 | -0.006 | -0.023 … +0.030 | 0.51 | 0.270 | 394 / 1261 | -40 … -8 | 40 … 430 |
| 0.20 | 2 | 10 7 8 | 0.370/0.740 | 1.047 | -0.026 … +0.047 | 24/27 | +0.003 | -0.013 … +0.034 | 0.64 | 0.260 | 340 / 1109 | -41 … -7 | 38 … 432 |
| 0.20 | 3 | 6 8 9 | 0.510/1.530 | 1.096 | -0.048 … +0.051 | 20/27 | -0.009 | -0.031 … +0.036 | 0.34 | 0.275 | 532 / 1673 | -9 … +6 | 42 … 430 |
| 0.20 | 3 | 7 7 8 | 0.435/1.305 | 1.079 | -0.048 … +0.038 | 22/27 | -0.014 | -0.032 … +0.023 | 0.45 | 0.267 | 433 / 1376 | -9 … +7 | 41 … 430 |
| 0.20 | 3 | 8 7 8 | 0.380/1.140 | 1.064 | -0.041 … +0.042 | 23/27 | -0.008 | -0.024 … +0.027 | 0.51 | 0.264 | 396 / 1269 | -10 … +8 | 40 … 431 |
| 0.20 | 3 | 10 7 8 | 0.300/0.900 | 1.034 | -0.031 … +0.049 | 23/27 | +0.001 | -0.013 … +0.034 | 0.64 | 0.254 | 344 / 1118 | -12 … +8 | 38 … 434 |
| 0.20 | 4 | 6 9 10 | 0.440/1.760 | 1.088 | -0.044 … +0.070 | 20/27 | +0.001 | -0.021 … +0.050 | 0.30 | 0.269 | 571 / 1796 | +3 … +28 | 41 … 428 |
| 0.20 | 4 | 7 8 9 | 0.375/1.500 | 1.070 | -0.044 … +0.055 | 22/27 | -0.005 | -0.023 … +0.037 | 0.40 | 0.262 | 468 / 1486 | +3 … +28 | 40 … 428 |
| 0.20 | 4 | 8 7 8 | 0.330/1.320 | 1.055 | -0.045 … +0.043 | 23/27 | -0.009 | -0.025 … +0.027 | 0.51 | 0.259 | 397 / 1270 | +2 … +29 | 39 … 434 |
| 0.20 | 4 | 10 7 8 | 0.255/1.020 | 1.020 | -0.034 … +0.052 | 23/27 | +0.001 | -0.013 … +0.034 | 0.64 | 0.247 | 342 / 1111 | -2 … +28 | 37 … 432 |
| 0.30 | 2 | 6 10 11 | 0.715/1.430 | 1.062 | -0.035 … +0.053 | 23/27 | -0.005 | -0.028 … +0.042 | 0.28 | 0.422 | 692 / 1772 | -73 … -28 | 63 … 416 |
| 0.30 | 2 | 7 9 10 | 0.615/1.230 | 1.057 | -0.036 … +0.039 | 23/27 | -0.010 | -0.030 … +0.029 | 0.35 | 0.418 | 574 / 1479 | -72 … -27 | 62 … 419 |
| 0.30 | 2 | 8 8 9 | 0.535/1.070 | 1.051 | -0.037 … +0.029 | 24/27 | -0.014 | -0.031 … +0.020 | 0.45 | 0.410 | 481 / 1248 | -72 … -26 | 61 … 418 |
| 0.30 | 2 | 10 7 8 | 0.425/0.850 | 1.039 | -0.033 … +0.025 | 26/27 | -0.013 | -0.026 … +0.015 | 0.64 | 0.400 | 384 / 1009 | -71 … -25 | 60 … 419 |
| 0.30 | 3 | 6 10 11 | 0.585/1.755 | 1.052 | -0.043 … +0.049 | 21/27 | -0.011 | -0.033 … +0.035 | 0.28 | 0.413 | 697 / 1783 | -39 … -16 | 62 … 415 |
| 0.30 | 3 | 7 10 11 | 0.500/1.500 | 1.046 | -0.036 … +0.051 | 23/27 | -0.005 | -0.025 … +0.037 | 0.32 | 0.410 | 619 / 1595 | -38 … -15 | 61 … 416 |
| 0.30 | 3 | 8 9 10 | 0.440/1.320 | 1.039 | -0.037 … +0.040 | 24/27 | -0.009 | -0.026 … +0.027 | 0.41 | 0.408 | 527 / 1366 | -38 … -15 | 61 … 420 |
| 0.30 | 3 | 10 8 9 | 0.345/1.035 | 1.023 | -0.033 … +0.035 | 25/27 | -0.008 | -0.022 … +0.022 | 0.57 | 0.394 | 417 / 1096 | -39 … -13 | 59 … 417 |
| 0.30 | 4 | 6 11 12 | 0.510/2.040 | 1.044 | -0.040 … +0.062 | 21/27 | -0.004 | -0.027 … +0.045 | 0.25 | 0.411 | 749 / 1914 | -19 … +5 | 62 … 416 |
| 0.30 | 4 | 7 10 11 | 0.435/1.740 | 1.036 | -0.041 … +0.049 | 22/27 | -0.008 | -0.027 … +0.033 | 0.32 | 0.404 | 619 / 1593 | -19 … +6 | 61 … 416 |
| 0.30 | 4 | 8 9 10 | 0.380/1.520 | 1.028 | -0.041 … +0.039 | 23/27 | -0.012 | -0.028 … +0.024 | 0.41 | 0.399 | 524 / 1358 | -20 … +7 | 60 … 418 |
| 0.30 | 4 | 10 8 9 | 0.300/1.200 | 1.010 | -0.036 … +0.035 | 25/27 | -0.010 | -0.023 … +0.021 | 0.57 | 0.390 | 420 / 1102 | -22 … +8 | 58 … 418 |

gm/go of one inverter at 1.15 V over the 9 points (`results/sizes.md`): L 0.13: 14–21;
L 0.20: 18.0–29.4 (ff 125 °C … ss −40 °C; 17.3–32.2 over 27 points); L 0.30: 21–34.
The g_res spread over PVT is (1 + (Na+Nb)/Ns)·Δ(go/gm), independent of Ns; the acm bound
(Na+Nb ≳ 1.4·Ns) sets its floor near ±0.03, so ±0.03 cannot hold at all 27 points with one
vtune-independent cancellation (the points that miss are ss −40 °C 1.0 V and ff 125 °C
1.15/1.3 V, points the loop does not settle to).

#### 3. Chosen sizing

L = 0.20 µm, wp/wn = 2, wn = 0.465 µm, wp = 0.930 µm, Ns = 8, Na = 7, Nb = 8
(`study/gm_cell_standin.spice`), c_side = 1.0 pF kept (cell current 394 µA at tt 27 °C 1.15 V,
about 3.2 mA for the filter's ≈ 8 cell-equivalents: no reason to lower it).
Ns = 6 (wn 0.62, Na 8, Nb 9) buys 3 % of window (1.104) for g_res at lock −0.029 … +0.041.

Bench at all 27 points (`python3 study/gm_study.py points L0.20_r2.0_ns8`, runs in
`study/work/verify_L0.20_r2.0_ns8/`):

| corner | T °C | vtune V | trip_mv | gm_ms | gres_rel | acm | gq_ms | fu_mhz | cside_pf | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.00 | -15.34 | 0.6087 | -0.02166 | 0.5055 | 0.5955 | 96.5 | 1.004 | 105.6 |
| tt | -40 | 1.15 | -18.85 | 1.185 | -0.01755 | 0.5044 | 1.164 | 187.8 | 1.004 | 303.5 |
| tt | -40 | 1.30 | -24.03 | 1.841 | -0.01405 | 0.5035 | 1.815 | 291.9 | 1.004 | 639.5 |
| tt | 27 | 1.00 | -20.74 | 0.7435 | -0.007274 | 0.5018 | 0.7381 | 117.8 | 1.004 | 171.9 |
| tt | 27 | 1.15 | -25.6 | 1.253 | -0.005509 | 0.5014 | 1.246 | 198.6 | 1.004 | 393.7 |
| tt | 27 | 1.30 | -31.5 | 1.806 | -0.002305 | 0.5006 | 1.802 | 286.3 | 1.004 | 734.9 |
| tt | 125 | 1.00 | -22.63 | 0.9011 | 0.01638 | 0.4959 | 0.9158 | 142.8 | 1.005 | 300.1 |
| tt | 125 | 1.15 | -26.74 | 1.303 | 0.01814 | 0.4955 | 1.327 | 206.4 | 1.005 | 548.2 |
| tt | 125 | 1.30 | -31.24 | 1.716 | 0.0224 | 0.4945 | 1.755 | 271.9 | 1.005 | 889 |
| ss | -40 | 1.00 | -8.066 | 0.2796 | -0.03578 | 0.5091 | 0.2696 | 40.32 | 1.104 | 32.9 |
| ss | -40 | 1.15 | -9.951 | 0.7502 | -0.02716 | 0.5069 | 0.7299 | 108.2 | 1.104 | 144.5 |
| ss | -40 | 1.30 | -13.81 | 1.341 | -0.02318 | 0.5059 | 1.31 | 193.3 | 1.104 | 375.6 |
| ss | 27 | 1.00 | -12.37 | 0.4188 | -0.0172 | 0.5043 | 0.4116 | 60.37 | 1.104 | 72.39 |
| ss | 27 | 1.15 | -16.19 | 0.8513 | -0.01483 | 0.5037 | 0.8387 | 122.7 | 1.104 | 212.2 |
| ss | 27 | 1.30 | -21.24 | 1.358 | -0.01271 | 0.5032 | 1.341 | 195.8 | 1.104 | 457.6 |
| ss | 125 | 1.00 | -15 | 0.6067 | 0.005976 | 0.4985 | 0.6103 | 87.42 | 1.105 | 163.7 |
| ss | 125 | 1.15 | -18.81 | 0.9679 | 0.005647 | 0.4986 | 0.9733 | 139.5 | 1.105 | 339.9 |
| ss | 125 | 1.30 | -23.02 | 1.357 | 0.007607 | 0.4981 | 1.367 | 195.5 | 1.105 | 600.9 |
| ff | -40 | 1.00 | -22.87 | 1.051 | -0.01227 | 0.5031 | 1.038 | 185 | 0.9039 | 245.8 |
| ff | -40 | 1.15 | -27.88 | 1.722 | -0.008372 | 0.5021 | 1.708 | 303.3 | 0.9039 | 553.9 |
| ff | -40 | 1.30 | -34.04 | 2.441 | -0.003799 | 0.501 | 2.432 | 429.8 | 0.9039 | 1018 |
| ff | 27 | 1.00 | -28.25 | 1.155 | 0.001443 | 0.4996 | 1.156 | 203.3 | 0.9041 | 337.6 |
| ff | 27 | 1.15 | -33.87 | 1.731 | 0.004946 | 0.4988 | 1.74 | 304.7 | 0.9041 | 659.9 |
| ff | 27 | 1.30 | -40.14 | 2.326 | 0.01029 | 0.4974 | 2.35 | 409.4 | 0.9041 | 1114 |
| ff | 125 | 1.00 | -27.98 | 1.247 | 0.02977 | 0.4927 | 1.284 | 219.5 | 0.9045 | 497.1 |
| ff | 125 | 1.15 | -31.98 | 1.683 | 0.0344 | 0.4915 | 1.741 | 296.2 | 0.9045 | 829.2 |
| ff | 125 | 1.30 | -36.16 | 2.116 | 0.04152 | 0.4898 | 2.204 | 372.4 | 0.9045 | 1261 |

Summary: window 1.075; g_res/Gm −0.036 … +0.042 (24/27 within ±0.03, nominal −0.006,
−0.023 … +0.030 at the lock points); acm 0.490 … 0.509; gq_ms ≥ 0.270; trip − vtune/2
−8 … −40 mV (−10 … −34 mV at 1.15 V); idd 394 µA nominal, 1261 µA worst (ff 125 °C 1.3 V);
fu at the clamps: ss 1.3 V ≥ 193.3 MHz (−3.4 %), ff 1.0 V ≤ 219.5 MHz (+9.8 %) when centred at
1.15 V; centred optimally the residual is ±6.6 % at both clamps.

#### 4. Findings against the architecture

- §2.1 / Table 5 / R7: the window 1.14 at L 0.20 holds for ≥ 2 µm fingers only. The cell at
  Gm = 1.26 mS has 1.075 (Ns 8) … 1.104 (Ns 6); Table 5 needs ≈ 1.128: it does not close.
  Levers: the switched MIM trim of §2.1, or a larger c_side (2 pF would allow 0.93 µm fingers
  at Ns 8, window ≈ 1.12, at twice the current).
- §2.1: "ss is worst at 125 °C" holds for fingers ≥ 0.5 µm; at 0.465 µm ss is flat over T
  (1.341/1.358/1.357 mS).
- §2.2: "cancellation inverters of at least about 0.3 of a signal inverter" gives a lone-cell
  acm ≈ 1.6; centring g_res with Na+Nb ≥ 1.4·Ns makes them about 0.9 of a signal inverter here.
- §2.2: vtune/2 lies 10–34 mV above the trip point at 1.15 V (8–40 mV over 27 points) for
  wp/wn 2, not 28–42 mV; at wp/wn 3 the trip is within ±13 mV of vtune/2.
- signoff/gm_cell.toml: fu ≤ 208 MHz at 1.0 V and ≥ 192 MHz at 1.3 V cannot both hold with
  window 1.075 (ff 125 °C gives 219.5 MHz); gres ±0.03 at all 27 points fails at 3 points. The
  provisional sizes of that time, (8, 4, 6), gave g_res/Gm ≈ −0.16 (over-cancelled): (8, 7, 8)
  centres it. (The signed-off cell answers the first point with two 1.85 µm fingers a kind:
  doc/gm_cell.md.)
