# gm_cell — Nauta's six-inverter transconductor

The one cell the filter is made of (architecture §2.1; reference thesis §3.2). Ports
`inp inn outp outn vt vsl vss`: six inverters between the local rail `vt` (the tuning supply,
vtune) and the local ground `vsl`; NMOS bulks, the substrate strip and the ptap guard ring on
`vss` only (design review R3).

    INV1: inp → outn   INV2: inn → outp          signal
    INV3: outp → outp  INV6: outn → outn         self-loaded: +gc on each output
    INV4: outp → outn  INV5: outn → outp         cross-coupled: −gc' differentially
    i(outp) − i(outn) = +Gm·(v(inp) − v(inn))                                   (eq. 1)

Views: `xschem/gm_cell.sch` and `.sym` (generated from `design/lpf4_sizes.toml` `[cells.gm]` by
`xschem/gen_gm_cell.py`), the layout from `euclay/blocks/gm_cell.py` (below, "Layout"), the bench
`benches/gm_cell/gm.sp`, the configuration `signoff/gm_cell.toml`.

## Layout

The cell is two levels of instances (design review R20): `gm_cell` holds its 0.4 µm ptap ring on
vss and `gm_cell_core`; the core holds two inverter arrays, INV3 INV1 INV4 on the left and INV6
INV2 INV5 drawn in that order and mirrored on the right, so that the cell reads INV3 INV1 INV4 |
INV5 INV2 INV6 and is a mirror image of itself about its centre line with p and n exchanged,
device for device and pin for pin. Each array has a dummy gate at each end of each of its two
rows. Every inverter pin rises on a Metal3 stripe to one of four Metal4 buses over the arrays;
each pair of buses (outp/outn, inp/inn) swaps tracks at the centre line, one bus stepping on
Metal4 and the other crossing it on Metal5 (design review R17). Each bus's pin sits on the half
of the signal inverter it feeds or is fed by, so that no signal current crosses the swap. The
vt and vsl rails run on across the joint on Metal1 and on Metal2 over a row of Via1, and are
pinned at the centre.

The buses as first drawn (one array, four buses stacked outp, outn, inp, inn over its whole
length) were of equal length, and the earlier text here took that for equal capacitance. It was
not: signoff's extraction of that cell gives outp 8.33 fF against outn 9.09 fF of wiring (9.2 %)
and inp 4.26 fF against inn 3.32 fF (28 %), with inp coupled 1.84 fF to outn where inn couples
0.86 fF to outp (`python3 -m euclay.measure.pincap` on `signoff extract` of the cell of commit
eaf8f56, run 2026-12-24; the review's own extraction had 17.18 against 19.11 fF). The check
fails that cell. The mirrored, swapped cell holds the p and n pins within 2 % (below, "Pin
capacitances").

## Sizes (redesigned for the filter)

The cell is the unit cell of the filter: its sizes are `[cells.gm]` of `design/lpf4_sizes.toml`,
written by the filter's sizing (docs/lpf4.md, §2–3) from the cell style of
`design/lpf4_design.toml` at width scale 1.143.

| kind | inverters | fingers | NMOS finger (µm) | PMOS finger (µm) | L (µm) |
|---|---|---|---|---|---|
| signal | INV1, INV2 | 2 | 2.115 | 4.230 | 0.20 |
| self-loaded | INV3, INV6 | 2 | 1.005 | 2.010 | 0.135 |
| cross-coupled | INV4, INV5 | 2 | 1.200 | 2.400 | 0.13 |

The integrator capacitance is the filter's c_side = 1.213 pF per side (`[filter]` c_side_f of the
sizes table; a test holds the bench's `c_side` parameter equal to it); the bench measures it from a
cap_cmim of that drawn value, so the corner's MIM factor comes in through the kit's model. Layout
area 168.6 µm² (the cell run below, figure gm_cell.area_um2; 144.9 µm² as one array before the
mirrored layout).

How they were chosen:
1. Signal gate length and finger width from the window study (below): 0.20 µm, two wide fingers
   a kind, P/N 2.
2. The cancellation inverters' own lengths, 0.135 µm (self-loaded) and 0.13 µm (cross-coupled),
   from the cancellation-length study judged on the filter (docs/lpf4.md, §2): the g_res spread
   over the filter's nine lock points falls from 0.057 (all at 0.20 µm) to 0.013.
3. Their widths: the cross-coupled finger chosen, the self-loaded one centring g_res/Gm at the
   filter level; together they are 1.04 of a signal inverter (1.80 before): less cancellation
   conductance, less noise, and a larger lone-cell CM gain (0.87 at tt, 27 °C, 1.15 V).
4. The total width for Gm = 2π fc c_side at the middle of the window, from the filter's sizing.

## Targets (the limits of signoff/gm_cell.toml)

The cell has no locked specification; its limits are design targets taken from the filter's.

| row | limit | why |
|---|---|---|
| fu_at_1v0 | fu ≤ 208 MHz at vtune 1.0 V | Table 5, first entry: at the loop's lower clamp the residual fc error is at most 4 % (fc 200 MHz) |
| fu_at_1v3 | fu ≥ 192 MHz at vtune 1.3 V | the same at the upper clamp |
| gres | −0.03 ≤ g_res/Gm ≤ +0.03 at every point | design review R6; the architecture's lever above 0.5 dB of butter_dev is Q control |
| acm | \|Gm_cm/G_cm\| ≤ 0.7 | design review R2: the two-integrator CM loop gain is at most about acm² when both nodes are loaded like a lone cell (the first node carries more), so acm ≤ 0.7 keeps it ≤ 0.5 |
| gq | > 0 mS | design review R1: the cell wired as the damping resistor of §2.2 is a positive conductance |
| gm | > 0 mS | eq. 1's sign |
| trip (stretch) | −60 … 0 mV | trip point minus vtune/2, printed (architecture §2.2's input-CM note) |
| idd (stretch) | ≤ 700 µA | the filter's 8 mA spread over about eleven cells, printed |

fu = Gm/(2π·c_side) with c_side measured in the same run at the corner's MIM value (ss with
cap_wcs, 1.1×; ff with cap_bcs, 0.9×).

## Figures at every point

Every figure of every row at all 27 points (three corners of Table 1 × −40, 27, 125 °C × vtune
1.0, 1.15, 1.3 V), on the extracted cell (R+C), is in `docs/gm_cell_table.md`, generated by
`make datasheet` from the run `signoff run signoff/gm_cell.toml` of 2026-12-24 on the cell as
laid out in issue 8 (two mirrored arrays, swapped buses; its spec/values.csv). The worst of each
row in that run:

| row | worst | where | verdict |
|---|---|---|---|
| fu_at_1v0 | 207.53 MHz | ff, 125 °C, 1.0 V | met (≤ 208) |
| fu_at_1v3 | 192.15 MHz | ss, 125 °C, 1.3 V | met (≥ 192) |
| gres | −0.0060 … +0.0304 | ff −40 °C 1.3 V … ss −40 °C 1.0 V | 1 of 27 points outside ±0.03 (ss −40 °C at 1.0 V, where the loop never settles at ss): open (signoff/pending) |
| acm | 0.63 … 1.95 | ff 125 °C 1.3 V … ss −40 °C 1.0 V | 24 of 27 over 0.7: open (signoff/pending); 0.88 at tt 27 °C 1.15 V; the filter's CM loop gain it stands for is met (docs/lpf4.md) |
| gq | 0.413 mS | ss, −40 °C, 1.0 V | met (> 0) |
| gm | 0.401 … 2.882 mS | ss −40 °C 1.0 V … ff −40 °C 1.3 V | met (> 0); 1.525 mS at tt 27 °C 1.15 V |
| trip (stretch) | −14.0 … −2.9 mV | ss 27 °C 1.3 V … ff 125 °C 1.0 V | met |
| idd (stretch) | 23.8 … 1150.2 µA | ss −40 °C 1.0 V … ff 125 °C 1.3 V | 5 of 27 over 700 µA (tt 125 °C 1.3 V, ff at 1.3 V at every temperature, ff 125 °C 1.15 V), none at a point where the loop settles; 326 µA at tt 27 °C 1.15 V |

The same run (2026-12-24) passes drc, lvs (12 devices, 7 ports, the two-level hierarchy
flattened) and pex, and its planted fault `swapped_signal_inputs` (INV1 and INV2 inputs exchanged
in schematic and layout alike; LVS still matches) is caught by the row gm.

The first drawing of the mirrored cell put each bus's pin on its left half, so that INV2's output
reached the outp pin through the Metal5 crossing; fu_at_1v3 fell to 191.86 MHz at ss 125 °C
(`signoff run signoff/gm_cell.toml --only spec`, 2026-12-24) against 192.24 MHz before. With
each pin on its signal inverter's half it is 192.15 MHz: the series resistance of the crossing
was the loss, at 0.2 % of Gm. Metal2 over the supply rails changed nothing measurable.

## Pin capacitances (design review R17)

`make pincap` (part of `make check`) runs `signoff extract signoff/gm_cell.toml gm_cell` and
`python3 -m euclay.measure.pincap` on its netlist: the wiring capacitance of each pin is the sum
of the extracted capacitors with one end on its net, checked again by ngspice's .ac of the
wiring (the two agree to 0.01 %). On the cell of this run (2026-12-24):

| pin | wiring (fF) | pin | wiring (fF) | mismatch | limit |
|---|---|---|---|---|---|
| outp | 9.789 | outn | 9.729 | 0.62 % | 2 % |
| inp | 4.708 | inn | 4.645 | 1.37 % | 2 % |

inp couples 1.43 fF to outn and inn 1.43 fF to outp. What is left is the crossing: the bus that
crosses on Metal5 (outp, inp) carries a little more than the one that steps on Metal4. The
test cases (`tests/cases/pincap/`) put 1.95 % on each side of the check and 2.05 % past it in
both orders and in both pairs.

## The tuning window (design review R7)

The tuning loop is clamped to vtune 1.0–1.3 V. With the MIM pairing of Table 1, fc is highest
at ff (cap 0.9×) with vtune at its lower clamp and lowest at ss (cap 1.1×) at its upper clamp.
The bare ratio r = min over temperature of Gm(ss, 1.3 V) / max over temperature of
Gm(ff, 1.0 V) must reach 1.0 for fc within ±10 % at both clamps (architecture §2.1); what lies
above 1.0 is the margin that Table 5 spends. Centred, each clamp sits (1.222/r)^½ − 1 away from
fc. `euclay/measure/window.py` computes both; its tests hold them to hand calculations.

This study was made on the earlier cell (every device at one gate length, the earlier widths);
its results below are that cell's. The filter now centres the window on its own fc at the clamps
(design review R14; docs/lpf4.md, §3): the filter's fc at the clamps is 203.8 MHz (ff 125 °C,
1.0 V) and 196.5 MHz (ss 125 °C, 1.3 V) on the schematic, a residual of +1.9 / −1.8 %.

Study: `python3 study/window.py` (make study), on the extracted cell of each variant through
`signoff sim` at every corner and temperature; finger counts and NMOS widths of the design, PMOS
widths = ratio × NMOS. Result (generated table: `study/window_results.md`, which names each
variant's values.csv):

| L (µm) | wp/wn | bare ratio | margin over 1.0 | centred fc error at the clamps |
|---|---|---|---|---|
| 0.13 | 2 / 3 | 0.873 / 0.880 | −12.7 / −12.0 % | 18.3 / 17.8 % |
| 0.16 | 2 / 3 | 1.032 / 1.039 | +3.2 / +3.9 % | 8.8 / 8.5 % |
| **0.20** | **2** / 3 | **1.136** / 1.136 | **+13.6** / +13.6 % | **3.7** / 3.7 % |
| 0.25 | 2 / 3 | 1.134 / 1.131 | +13.4 / +13.1 % | 3.8 / 4.0 % |
| 0.30 | 2 / 3 | 1.070 / 1.066 | +7.0 / +6.6 % | 6.9 / 7.1 % |

Chosen: L = 0.20 µm, wp/wn = 2. The window is 1.136 against the 1.0 needed: 13.6 % of margin.
Table 5 spends 10 % of fc at each clamp, of which the cell's own residual after centring is
allowed 4 %; the cell uses 3.7 % (measured at the clamps in the sign-off run: +3.72 % at ff
125 °C 1.0 V, −3.52 % at ss 125 °C 1.3 V), which leaves 0.3 % of that entry and the other 6 %
(tracking 2, extraction 2, footer 1, g_res and mismatch 1) for the filter. The worst
temperature is 125 °C at both clamps for L = 0.20 µm.

### Findings against the architecture

- §2.1 quotes a bare ratio of 1.14 at L = 0.20 µm from single inverters with 2/4 µm fingers.
  On the real cell the window depends on finger width: 1.075 with eight 0.46 µm fingers, 1.120
  with four, 1.136 with two 1.85 µm fingers (same total width). Table 5 closes only with wide
  fingers. (Schematic-level study: `study/README.md`.)
- §2.1 says ss is worst at 125 °C at the upper clamp; that holds for fingers of about 0.5 µm
  and wider; with L = 0.13 µm and 0.16 µm the worst is −40 °C.
- §2.2 says cancellation inverters of at least about 0.3 of a signal inverter; at that size
  the lone cell's CM gain is about 1.6 (schematic-level study, `study/README.md`). Centring
  g_res within the CM bound needs 0.84 (self-loaded) and 0.96 (cross-coupled) here.
- §2.2 says vtune/2 lies 28–42 mV above the trip point; for this cell it is 17–49 mV over the
  27 points (row trip), 34.8 mV at tt, 27 °C, 1.15 V.
- With one gate length for all six inverters g_res/Gm spread over 0.072 across the 27 points and
  the ±0.03 target was missed at 4 points; the filter then missed butter_dev (design review R13).
  The redesign answers it with the cancellation inverters' own lengths, not with Q control
  (docs/lpf4.md, §2): 0.038 over the 27 points, 0.013 over the nine lock points.

## What was not done here

- The geometry check of architecture §3.3 (`make geometry`) holds the cell's ring, its four
  rows and their dummies to `tests/cases/geometry_expectations.toml`; it does not judge the bus
  swap or the mirror, which `make pincap` and LVS see.
- No mismatch was simulated for the lone cell in its sign-off run; the filter's mismatch rows and
  studies are in docs/lpf4.md, §5.
- The window study's variants were extracted and simulated; their layouts were not run through
  DRC (only the chosen cell was).
