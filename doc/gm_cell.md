# gm_cell

gm_cell is Nauta's cascode-free six-inverter transconductor (architecture §2.1, reference thesis
§3.2) and the unit cell of lpf4 (doc/lpf4.md). Six inverters sit between the local rail `vt`,
which is the tuning supply vtune, and the local ground `vsl`:

    INV1: inp → outn   INV2: inn → outp          signal
    INV3: outp → outp  INV6: outn → outn         self-loaded: +gc on each output
    INV4: outp → outn  INV5: outn → outp         cross-coupled: −gc' differentially
    i(outp) − i(outn) = +Gm·(v(inp) − v(inn))                                   (eq. 1)

Each inverter inverts and the signal pair is crossed, so the cell is non-inverting differentially.
The differential output conductance is g_res = go + gc − gc', and the cross-coupled pair cancels
the rest when gc' = gc + go. The common mode sees go + gc + gc', all positive, so a lone cell's
output CM sits at the inverter trip point and its CM gain is −Gm/(gc + gc'). Gm is about gmn + gmp
of one signal inverter and rises with vt − Vtn − |Vtp|, and the supply is the tuning input.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | input | differential input |
| outp, outn | output | differential output current, sign of eq. 1 |
| vt | supply | local rail, on vtune in the filter |
| vsl | ground | NMOS sources, the local ground above the footer |
| vss | ground | NMOS bulks, the substrate strip and the ptap guard ring |

The two grounds have separate pins, because two grounds that both tap the substrate are shorted in
extraction (design review R3).

## Sizes

The cell's sizes are `[cells.gm]` of `design/lpf4_sizes.toml`, which the filter's sizing writes
from the cell style of `design/lpf4_design.toml` (doc/lpf4.md, "Sizing"). Every inverter has two
fingers and a P/N width ratio of 2.

| kind | inverters | keys of `[cells.gm]` |
|---|---|---|
| signal | INV1, INV2 | nf_signal, wn_um, wp_um, l_um |
| self-loaded | INV3, INV6 | nf_self, wn_self_um, wp_self_um, l_self_um |
| cross-coupled | INV4, INV5 | nf_cross, wn_cross_um, wp_cross_um, l_cross_um |

The signal gate length and the two wide fingers come from the window study on extracted variants
(`study/window_results.md`, row L 0.20 with wp/wn 2), because the window falls with finger width.
The cancellation inverters have gate lengths of their own, chosen on the filter
(`study/results/cancel_study.md`, row L135_130), which keep g_res close to zero over the filter's
nine lock points. Their widths centre g_res/Gm at the filter level. Sizing sets the total width
from the filter's noise row, and c_side so that the window's ends lie about the middle of the
filter's fc row.

The integrator capacitance of the cell bench is the replica's c_side (`c_side_f` times `rep_trim`
of `[filter]`), the integrator whose unity-gain frequency the tuning loop holds at fc, and a test
holds the bench's `c_side` parameter equal to it. The filter's own nodes carry `c_side_f`, and
the trim makes up what the replica and the filter's nodes differ by on the extraction, in wiring
and its resistance (doc/lpf4.md, "Sizing on the extraction"). The bench measures it from a
cap_cmim of that drawn value, so the corner's MIM factor comes in through the kit's model.

## Layout

The cell is two levels of instances (design review R20). `gm_cell` holds its ptap ring on `vss`
and `gm_cell_core`. The core holds two inverter arrays, INV3 INV1 INV4 on the left and INV6 INV2
INV5 drawn in that order and mirrored on the right, so that the cell reads INV3 INV1 INV4 | INV5
INV2 INV6. It is a mirror image of itself about its centre line with p and n exchanged, device for
device and pin for pin. Each array has a dummy gate at each end of each of its two rows.

Every inverter pin rises on a Metal3 stripe to one of four Metal4 buses over the arrays. Each pair
of buses (outp/outn, inp/inn) swaps tracks at the centre line, one bus stepping on Metal4 and the
other crossing it on Metal5 (design review R17). Each bus's pin sits on the half of the signal
inverter it feeds or is fed by, so that no signal current crosses the swap, because the crossing's
series resistance costs Gm. The vt and vsl rails run on across the joint on Metal1 and on Metal2
over a row of Via1, and are pinned at the centre.

The cell's area is signoff's layout figure `gm_cell.area_um2` of the cell's sign-off run.

## Targets

The cell has no locked specification. The limits of `signoff/gm_cell.toml` are design targets
taken from the filter's, and the filter's rows judge in the end.

| row | why |
|---|---|
| fu_at_1v0 | Table 5, first entry: at the loop's lower clamp the residual fc error is at most 4 % |
| fu_at_1v3 | the same at the upper clamp |
| gres | design review R6, the differential output conductance must stay small against Gm |
| acm | design review R2, the two-integrator CM loop gain is at most about acm² when both nodes are loaded like a lone cell |
| gq | design review R1, the cell wired as the damping resistor must be a positive conductance |
| gm | the sign of eq. 1 |
| trip (stretch) | the trip point against vtune/2 (architecture §2.2, input common mode) |
| idd (stretch) | the filter's supply current spread over about eleven cells |

fu = Gm/(2π·c_side), with c_side measured in the same run at the corner's MIM value (ss with
cap_wcs, ff with cap_bcs).

## Figures

Every row at all 27 points (three corners of Table 1, −40, 27 and 125 °C, vtune 1.0, 1.15 and
1.3 V) on the extracted cell is in doc/gm_cell_table.md, which `make datasheet` writes from the
cell's sign-off run and which names it. The same run passes drc, lvs (the two-level hierarchy
flattened) and pex, and its planted fault `swapped_signal_inputs` (INV1 and INV2 inputs exchanged
in schematic and layout alike, so that lvs still matches) is caught by row gm.

| row | verdict |
|---|---|
| fu_at_1v0, gres, gq, gm, trip | met at every point |
| fu_at_1v3 | missed at ss 125 °C, open in `signoff/pending` |
| acm | missed at most points, open in `signoff/pending` |
| idd (stretch) | over at four points, none of them a point where the loop settles |

The filter rows that fu_at_1v3 and acm stand for are met. The filter's window is centred over its
schematic and its extraction (doc/lpf4.md, "The window on the two views"), so with the replica's
capacitance the cell's fu sits low at ss and 1.3 V, as the filter's fc does on the extraction. The filter's butter_dev holds at the nine
points (doc/lpf4_table.md), and the CM loop gain of each section stays under its bound because the
damping cell on each V1 node adds CM conductance (`cm_loop_*` of `[filter]` in the sizes table). A
lone cell with acm above 1 would latch in common mode.

## Pin capacitances

`make pincap` (part of `make check`) runs `signoff extract signoff/gm_cell.toml gm_cell` and
`python3 -m euclay.measure.pincap` on its netlist. The wiring capacitance of each pin is the sum of
the extracted capacitors with one end on its net, and ngspice's .ac of the wiring checks the sum.
The p and n pins of each pair must agree within 2 %. The bus that crosses on Metal5 (outp, inp)
carries a little more than the one that steps on Metal4. The test cases in `tests/cases/pincap/`
put 1.95 % on each side of the check and 2.05 % past it, in both orders and in both pairs.

## Tuning window

The tuning loop is clamped to vtune 1.0–1.3 V. With the MIM pairing of Table 1, fc is highest at
ff (low MIM corner) with vtune at its lower clamp and lowest at ss (high MIM corner) at its upper
clamp. The bare ratio r, the least Gm(ss, 1.3 V) over temperature divided by the greatest
Gm(ff, 1.0 V), must reach 1.0 for fc within ±10 % at both clamps (architecture §2.1). What lies
above 1.0 is the margin that Table 5 spends. Centred, each clamp sits (1.222/r)^½ − 1 away from fc.
`euclay/measure/window.py` computes both, and its tests hold them to hand calculations.

The filter centres the window on its own fc at the clamps, on its schematic and its extraction
(design review R14, doc/lpf4.md, "Sizing"), so the cell's fu rows are a proxy for the bare window.

## Limits of the checks

- The geometry check (`make geometry`) holds the cell's ring, its four rows and their dummies to
  `tests/cases/geometry_expectations.toml`. It does not judge the bus swap or the mirror, which
  `make pincap` and lvs see.
- No mismatch is simulated for the lone cell. The filter's mismatch rows are described in
  doc/lpf4.md.
- The window study's variants were extracted and simulated, but only the chosen cell went
  through drc.
