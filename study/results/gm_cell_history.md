# gm_cell: how the cell was reached

This is the record of the cell's studies and earlier drawings, kept apart from the reference in
doc/gm_cell.md. Figures are those of the runs named beside them, of 2026-12-24 unless another day
is given.

## Sizes

The first study was made at schematic level, with one finger width for every inverter
(`study/README.md`, results in `study/results/verify.md` and `chosen_points.md`). Its sizing (Ns 8,
Na 7, Nb 8 at 0.465/0.93 µm) was not the one signed off. It showed that the tuning window depends
on the finger width, which led to the window study on extracted variants.

The window study (`python3 study/window.py`, `make study`, generated `study/window_results.md`) was
made on an earlier cell with every device at one gate length. It chose L = 0.20 µm and wp/wn = 2
with two wide fingers a kind. The worst temperature was 125 °C at both clamps for that length.

With one gate length for all six inverters, g_res/Gm spread over 0.072 across the 27 points and
missed its ±0.03 target at 4 points, and the filter then missed butter_dev (design review R13).
The cancellation inverters were given lengths of their own by the filter's cancellation study
(study/results/lpf4_history.md). Their widths together came to 1.04 of a signal inverter, against
1.80 before, which lowered the noise and raised the lone cell's CM gain. That CM gain at tt 27 °C
and 1.15 V reads 0.874 in the cancellation study (column "acm tt 27" of
`study/results/cancel_study.md`) and 0.8768 in the cell's sign-off run (row acm of
doc/gm_cell_table.md).

## Layout

The cell was first drawn as one array with four buses stacked outp, outn, inp, inn over its whole
length, 144.9 µm² in area. The buses were of equal length, which the documents of that time took
for equal capacitance. It was not. `python3 -m euclay.measure.pincap` on `signoff extract` of that
cell (commit eaf8f56) gave outp 8.33 fF against outn 9.09 fF of wiring (9.2 %) and inp 4.26 fF
against inn 3.32 fF (28 %), with inp coupled 1.84 fF to outn where inn coupled 0.86 fF to outp. The
review's own extraction had 17.18 against 19.11 fF. The pin-capacitance check fails that cell.

The first drawing of the mirrored cell put each bus's pin on its left half, so that INV2's output
reached the outp pin through the Metal5 crossing. fu_at_1v3 fell to 191.86 MHz at ss 125 °C
(`signoff run signoff/gm_cell.toml --only spec`) against 192.24 MHz before. With each pin on its
signal inverter's half the row came back above its limit, so the series resistance of the crossing
was the loss, about 0.2 % of Gm. Metal2 over the supply rails changed nothing measurable.

## Figures that no generated table holds

| figure | value |
|---|---|
| area of the mirrored cell (`gm_cell.area_um2`, cell sign-off run) | 168.6 µm² |
| wiring of outp / outn (`make pincap`) | 9.789 / 9.729 fF, 0.62 % apart |
| wiring of inp / inn (`make pincap`) | 4.708 / 4.645 fF, 1.37 % apart |
| coupling inp to outn, inn to outp | 1.43 / 1.43 fF |
| sum of capacitors against ngspice's .ac of the wiring | agree to 0.01 % |

## Findings against the architecture

- §2.1 quotes a bare window of 1.14 at L = 0.20 µm from single inverters with 2/4 µm fingers. On
  the real cell the window depends on finger width, and at the same total width it was 1.075 with
  eight 0.46 µm fingers, 1.120 with four and 1.136 with two 1.85 µm fingers. Table 5 closes only
  with wide fingers.
- §2.1 says ss is worst at 125 °C at the upper clamp. That holds for fingers of about 0.5 µm and
  wider, while at L = 0.13 µm and 0.16 µm the worst is −40 °C.
- §2.2 says cancellation inverters of at least about 0.3 of a signal inverter. At that size the
  lone cell's CM gain is about 1.6 (schematic-level study). Centring g_res within the CM bound
  needed 0.84 (self-loaded) and 0.96 (cross-coupled) of a signal inverter on the earlier cell.
- §2.2 says vtune/2 lies 28–42 mV above the trip point. For the earlier cell it was 17–49 mV over
  the 27 points. For the cell as built, row trip of doc/gm_cell_table.md gives the figure.
- §2.1 says the lone cell's CM gain rises to about 0.77 with the short cancellation inverters. Row
  acm of doc/gm_cell_table.md gives the figure of the cell as built.
