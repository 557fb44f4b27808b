# lpf4

lpf4 is a fully differential fourth-order Butterworth Gm-C low-pass with fc = 200 MHz, built in IHP
SG13G2 1.2 V CMOS from Nauta's six-inverter transconductor (`gm_cell`, doc/gm_cell.md) and delivered
as a hard block. It follows the shared *euclay — architecture of the IF channel filter*, §2.2–2.5.
Its specification is the locked `signoff/lpf4.limits.toml`, and the project's own rows are in
`signoff/lpf4.toml`. The block is drawn as a schematic (`xschem/lpf4.sch`, generated from the
sizes) and as a layout, and every binding row must hold on both (architecture §1). signoff judges
the rows on the RC extraction of the layout. The project's own row `euclay:schematic:fc` holds fc
on the schematic netlist, with the tuning loop, at the nine points and at the ends of the load
ranges (`make schematic-fc`, part of `make check`; doc/lpf4_schematic_fc.md).

## Signal path

The filter is two biquad sections in cascade, the low-Q section first. Each section is a
two-integrator loop of Gm cells (architecture §2.2, eq. 3):

    C1·dV1/dt = Gm1·Vin − Gm3·V2 − Gq·V1
    C2·dV2/dt = Gm2·V1

Both sections sit at ω0 = 2π·fc, with Q1 = 1/(2 cos(π/8)) and Q2 = 1/(2 cos(3π/8)). The damping
cells are therefore Gq1 = Gm/Q1 and Gq2 = Gm/Q2. Gm3 is a unit cell with its inputs swapped, which
makes the minus sign. Gq is a cell wired as a resistor (inp to the node's n side, inn to its p side,
outp to p, outn to n), so that eq. 1 of the cell gives a positive conductance. Wired the other way,
INV1 and INV2 would cross-couple and the section would latch.

Gm2 of each section is two unit cells in parallel, and its V2 node is sized to twice c_side. This
keeps ω0, Q and the DC gain Gm1/Gm3 of eq. 3, while the error that the V2 node's g_res adds to the
DC gain rests on two cells. It lowers the gain's spread under mismatch and the supply current.

The instances are listed once, in `INSTANCES` of `euclay/blocks/lpf4/netlist.py`:

| instance | cell | input | output node |
|---|---|---|---|
| s1g1 | gm_cell | inp, inn | s1a |
| s1g3 | gm_cell, inputs swapped | s1b | s1a |
| s1q | gm_cell_gq1, damping wiring | s1a | s1a |
| s1g2a, s1g2b | gm_cell | s1a | s1b |
| s2g1 | gm_cell | s1b | s2a |
| s2g3 | gm_cell, inputs swapped | outp, outn | s2a |
| s2q | gm_cell_gq2, damping wiring | s2a | s2a |
| s2g2a, s2g2b | gm_cell | s2a | outp, outn |
| rg | gm_cell | rep_inp, rep_inn | rep_outp, rep_outn |
| rd | gm_cell_damp, damping wiring | rep | rep |
| vc | gm_cell_vcm | vcmi | vcmi |

Node s1a is V1 of section 1 and s1b its V2. Node s2a is V1 of section 2, whose V2 is the output
pair.

## Cell variants

Every cell is a gm_cell: six inverters between the local rail `vt` (on vtune) and the local ground
`vsl`, with NMOS bulks on `vss`. The variants differ only in their sizes, each a table of
`design/lpf4_sizes.toml`.

| cell | sizes | use |
|---|---|---|
| gm_cell | `[cells.gm]` | the unit cell (Gm1, Gm2, Gm3 of each section, the replica's integrator) |
| gm_cell_gq1 | `[cells.gq1]` | damping of section 1 |
| gm_cell_gq2 | `[cells.gq2]` | damping of section 2 |
| gm_cell_damp | `[cells.damp]` | damping of the replica, about a tenth of Gm |
| gm_cell_vcm | `[cells.vcm]` | source of the input common mode |

The unit cell has its signal inverters at a longer gate length than its cancellation inverters, and
the self-loaded pair slightly longer than the cross-coupled pair. The temperature trend of g_res
changes sign with the difference between those two lengths, and this choice leaves the least spread
of g_res over the nine lock points (`study/results/cancel_study.md`, row L135_130). The damping
cells Gq1 and Gq2 are the unit cell at other widths. The replica's damping cell is drawn at a long
gate length for every inverter, so that its small conductance needs no finger under the contacted
minimum.

## Integrator capacitors

Each integrator node carries two equal cap_cmim in anti-parallel between its p and n nets, so that
both sides see the same bottom-plate parasitic. By eq. 2 of the architecture, the two MIMs give
c_side = 4·c_mim per side. The drawn share is c_side_drawn = c_side − c_par, where c_par is the
node's pin, load and wiring capacitance, and c_mim = c_side_drawn/4. Each MIM is an array of
n × n square units in parallel inside a ring of shorted dummy units of the same size. n is chosen
so that the unit side comes nearest `mim_unit_um` of the design inputs, and the side is solved from
c_mim/n² with the one capacitance function `cmim_c` of the cap_cmim array. The C1 nodes and the
replica take 4 × 4 units and the C2 nodes 6 × 6, all about 2.9 µm, so that every node is built of
units of nearly one size. The C2 nodes s1b and s2b are sized to 2·c_side. The per-node values are
the `[node.*]` tables of the sizes file (c_par_f, c_side_drawn_f, c_mim_f, mim_units, mim_unit_um,
p), and the schematic gives each MIM as one cap_cmim of the unit size with m = n².

## Tuning replica and loop

The replica is one unit cell (rg) integrating onto its own node (rep_outp, rep_outn), with the
damping cell rd in the Gq wiring and the same two-MIM integrator. Its node is sized to c_side like a
C1 node. Because all cells share vtune, a receiver's loop that locks the replica's unity-gain
frequency to a reference at fc also sets the filter's fc. The damping keeps the lone replica
integrator from latching where its g_res turns negative. The filter is never tuned on its own
response, and a change in one of its capacitors moves fc.

Every bench emulates the receiver's loop with the loop include of `benches/lpf4/`. The loop is a
bisection of 12 steps over vtune between its clamps for the replica's 0 dB point at fref. Where no
vtune in range reaches it, the loop rests at the clamp, like the supply it drives, and 12 more steps
outside the range find the unclamped lock point. The bench prints the settled supply as `vtune_v`
and the lock point as `vtune_lock_v`.

The replica's node carries the pins of a C1 node (`pins` of `[node.rep]` against `[node.s1a]`),
so that pin and wiring capacitance scale alike on both (design review R21). Beside rg and rd, a
dummy unit cell ro puts a second output on the node, its inputs on vcm, and two dummy unit cells
ria and rib put two inputs on it, the outputs of each joined on a net of its own (rep_da, rep_db)
so that it cannot latch. On the layout the replica is the mirror image of section 1's first five
cells, and its MIM pair drops into the gap between rd and ro as the pair of s1a drops into the gap
between s1g3 and s1q, so that its node is routed like that of s1a. How well the replica tracks the
filter shows in row fc at the points where the loop locks inside its range.

## Common mode and the vcm pin

Every inverter inverts the common mode and no pair swap changes that. The loop V1 → Gm2 → V2 → Gm3 →
V1 of each section therefore passes two inversions and is positive CM feedback. Sizing holds its
gain under `cm_loop_max` of `design/lpf4_design.toml` and writes the gains as `cm_loop_s1`,
`cm_loop_s2` and `cm_loop_worst` of `[filter]`. The damping cell on each V1 node adds CM
conductance, which is why the filter's loop stays under its bound while the lone cell's CM gain (row
acm of doc/gm_cell_table.md) is over its target at most points.

The input common mode comes from the `vcm` pin, not from vtune/2. The vcm cell vc is the unit cell's
six inverters at reduced widths with every signal pin on the internal net `vcmi`, and it sits at the
cell's own trip point. A single inverter would not, because INV3–INV6 have other gate lengths than
INV1 and INV2. While pd = 0 a transmission gate joins `vcmi` to the pin (msn, an NMOS gated by
`pdb`, and msp, a PMOS gated by `pd`). The op bench prints each integrator node's CM minus the `vcm`
pin.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| inp, inn | input | analog | differential signal input, biased from vcm through the permitted input network |
| outp, outn | output | analog | differential signal output (V2 of section 2), held at vtune in power-down |
| rep_inp, rep_inn | input | analog | input of the tuning replica, the receiver's reference |
| rep_outp, rep_outn | output | analog | output of the tuning replica, to the receiver's tuning loop |
| vcm | output | analog | the cells' trip level, the DC bias of the input network |
| vtune | supply | analog | supply of every cell, set by the receiver's tuning loop |
| vdd | supply | logic | 1.2 V supply of the power-down buffer |
| pd | input | logic (vdd) | power-down, asserted high |
| vss | ground | analog, logic | ground, NMOS bulks, substrate and guard-ring taps, the footer's source |

Every port is a labelled pin on the edge of the layout: inp and inn on Metal4 at the left edge,
outp and outn on Metal4 at the right edge, vss on Metal5 at the bottom edge under the footer, the
others at the top edge (vtune on TopMetal2, the rest on Metal5). The loads, ranges and the
permitted input network are stated in the datasheet draft (doc/lpf4_datasheet.md).

## Power-down

`pd` drives an inverter on `vdd` (mbn, mbp) whose output `pdb` gates the footer, two stacked NMOS
(mf1, mf2) between the cells' local ground `vsl` and `vss`. When pd is asserted, the footer opens
and every cell stops. The footer is sized from the drop entry of Table 5 (architecture §2.1): its
drop at the upper clamp may cost at most `footer_drop_pct` of fc, and sizing writes the drop as
`footer_drop_mv` of `[filter]`. The stack leaks less than one device of the same width. The replica
shares the footer, and the tuning loop absorbs its drop.

While off, `vsl` floats and every inverter pulls its output towards vtune through its PMOS. Two PMOS
(mhp, mhn) gated by `pdb` hold outp and outn at vtune, where the cells leave them. A switch to
ground would instead draw the PMOS current of the self-loaded inverter on that node. In the active
state their gates sit at `vdd`, which lies under vtune at the upper clamp, and they leak in weak
inversion. That leakage is part of the measured idd.

NMOS sources of every cell go to `vsl`, and NMOS bulks, guard rings and latch-up taps to `vss` only.
The cell and the inverter array have separate pins for the two, because two grounds that both tap
the substrate are shorted in extraction and the footer would vanish.

With `vsl` floating, the vcm cell's output would rise towards vtune and the coupling capacitors of
the input network would follow it. After release they would return only with the network's time
constant, much slower than the startup row allows, because the filter's DC gain moves with its input
CM. To avoid this, the transmission gate cuts the vcm cell from the pin while pd = 1, and an
always-on keeper (instance kp, subcircuit `vcm_keeper`) holds `vcm` near the trip level. The keeper
draws from vtune, and its current is part of ipd.

The keeper is two diode-connected PMOS of one size (`[device.keep_div]`) in series, the upper from
vtune down to `vcm` and the lower from `vcm` down to the keeper's own ground `vsl_k`, each bulk on
its source, the lower one in its own n-well. Two equal devices carrying one current share the
voltage across them equally, so `vcm` sits halfway between vtune and `vsl_k` whatever their size,
corner or temperature. At tt, ss and ff the vcm cell's output lies near the same midpoint (the
line "vtune / 2 minus the vcm cell output" under the first table of study/results/vcm_keeper.md).
At sf and fs it does not, since its trip level follows the NMOS/PMOS strength ratio, and the
start-up after a long power-down fails the startup limit there. The own ground is a copy of the
footer scaled to the keeper's current (two NMOS of `[device.keep_foot]` in series, gates on `vdd`,
always on). The keeper therefore sinks into a node that rises with its current as `vsl` does under
the cells, and at tt, ss and ff the pin is held at the level of the cells that the keeper stands
for.

The devices are long and narrow because the keeper's current is part of ipd. The study's table
"Candidates beside the vcm cell" gives their current and their mismatch over 30 samples, the table
"The keeper in the filter" the pin's level while off against its level when on at the nine points,
and the table "Start-up against the pin's level while off" the window that both must stay in.

The keeper before this one was a diode-connected inverter built of strings of 16 devices. It
tracked the cells as closely, but with it every operating point of every lpf4 bench fell back to
gmin stepping, many times slower than a direct solve, and no solver option made it converge
directly (table "Solver options for the former keeper"). The divider has no node between two
gates in series. Every operating point of the lpf4 benches converges directly with it, and so does
every op of the table "Operating points over vtune" over the whole tuning range, on and off, at the
nine points, but one. That one is in power-down at ff 27 °C with vtune at 1.15 V (found by
re-running that deck of the study with ngspice's two outputs merged), a vtune the loop does not
hold at ff, and it needs somewhat more than ngspice's default of 100 Newton iterations: under
`.option itl1=200` it converges directly (the table's second keeper). The benches keep the default,
so that an op that needs more iterations after extraction shows in their logs. A single
long-channel inverter converges too, but its trip level drifts against the cells' over
temperature (the spread column of the first table).

## Layout

`euclay/blocks/lpf4/layout.py` draws the filter as instances of its cells, and `make gds` builds it
with every cell it places (doc/lpf4_layout.png, `make picture`). The 16 Gm cells stand in one row
in signal-flow order: section 1, the replica, the vcm cell, section 2. Neighbours alternate in
orientation, so that each bus a pair of cells shares meets on the same track and is joined by
Metal4 across the junction.

A pair of MIMs is two arrays side by side, the right one mirrored. Each top plate leaves its
TopMetal1 sheet on TopMetal2 into the gap between the arrays and drops to Metal5 there, each bottom
plate leaves its Metal5 plate directly. The four stubs of a pair, n p n p, lie mirror-symmetric
about its middle. Each C1 pair (s1a, rep, s2a) stands above the gap where its node's output buses
meet, between Gm3 and the damping cell of its section (between rd and ro for the replica), as near
the gap's middle as the replica's pins and the pd buffer allow. For each net the stub nearest the
gap's middle drops straight to the node's track there, and the net's other stub joins it on a
Metal4 bar under the pair. Each C2 pair (s1b, s2b) stands below its section and is joined in a
channel under the row, on two Metal4 tracks with a free track between them, to the outputs of Gm2
at both ends of its first cell, to the inputs of Gm3 and, for s1b, to the inputs of section 2's
Gm1. The channel's tracks swap at the middle of their longest run, as the buses of the Gm cell do.
The drops, the output taps and the stubs' verticals are Metal5 0.72 µm wide with two Via4 cuts at
each junction, because the resistance between a node's MIMs and its cells lowers fc where the
replica does not see it (below, "The window on the two views").

The vcm switch and the pd buffer sit above the replica's end, beside its four pins, the keeper
between the first two C1 pairs and the hold switches beside the last one. The footer sits between
the C2 pairs. The NMOS sources of the keeper and the buffer reach vss by metal through the rings
of the cells below them, and the row's rings reach the footer's vss strap.

### Rails

vtune and vsl run as TopMetal1 and TopMetal2 straps along the whole row, vtune over its upper half
and the top channel, vsl over its lower half and the bottom channel, joined by TopVia2 over their
length and 5 µm apart on TopMetal2 (TM2.bR). The vtune pin feeds its straps through a TopMetal2
riser beside the replica's unit cell (148 µm to 162 µm along the 230 µm row), and the footer feeds
vsl from below the replica, so that the replica sits near the feed of both rails with a section on
either side. The feed is not at the row's middle, so section 2 sees slightly less drop on vtune
than section 1 (doc/lpf4_rails.md). Each cell's
vt and vsl rails reach the straps through a stack of Metal2-Metal5 plates full of Via2-Via4
cuts, reaching from the rail to 300 nm short of the cell's bus stack, and TopVia1 above it.

`python3 -m euclay.blocks.lpf4.rail_table` (`make rails`) computes the resistance from the vtune
pin and from the footer to each cell's plate from the drawn layout and the kit's sheet and via
resistances (`euclay.measure.rail_r`), and the drop with the worst supply current of the sign-off
run drawn by all cells, shared by PMOS width. Its table is doc/lpf4_rails.md, which names the run.
Most of each cell's resistance is in its own stack, because a Via2-Via4 cut is 9 Ω and the plate
of a unit cell holds about a hundred cuts a level. Cells of one kind therefore see nearly the same
drop, and the drops on vtune and vsl together of Gm1 and Gm3 differ by 9 µV in section 1 and
28 µV in section 2. The op bench prints each cell's vt − vsl
at the source of its signal inverter (`vtvsl_*_mv`, euclay/measure/rails.py) and their spread, so
that the drop between cells that the extraction adds shows in every sign-off run.

### Checks

signoff judges the filter and each cell it places on its own in drc, lvs and pex, the Gm cell
variants and the keeper against xschem's subcircuits, the parts and the MIM arrays against the SPICE
their generators write. The geometry check (`make geometry`) holds the filter to its entry in
`tests/cases/geometry_expectations.toml`: every gate inside a closed, contacted ptap ring, a dummy
gate at each end of each of its 74 diffusion rows, and each of its ten MIM arrays a full grid with
its dummy ring. `make kit-rules` measures LU.b and the wide-line spacing of the kit's deck on
every layout with the project's own script (`euclay/kit_rules.py`).

The layout measures 229.8 µm × 79.0 µm, 18171 µm² (the area figure of signoff's lvs), within the
stretch bound of 20000 µm². The footer's 168 fingers of 13.75 µm per device fold into two rows,
88.4 µm × 31.4 µm, so that it fits between the C2 pairs at about their height; with 10 µm
fingers in four rows it would stand 46.7 µm tall. The MIM arrays and their dummy rings take about
7100 µm² of the total.

## Tuning interface

The replica is powered down with the filter. A receiver loop that kept locking while pd = 1 would
see no replica output and drive vtune to its clamp, and the filter would restart mistuned. The
receiver must lock with pd = 0 and hold vtune from pd rising until the replica has settled after
release. The rule and its hold time are stated once, in the datasheet draft (doc/lpf4_datasheet.md,
"The tuning interface rule"). The burst bench emulates a loop that obeys it and holds vtune at its
lock.

## Special cases

Each output pair drives a load range per side (`load_out_ff`, `load_rep_ff` of
`design/lpf4_design.toml`). The nominal load is included in c_par, and every bench loads the pins
with it. The own rows fc_load and butter_dev_load judge the four combinations of the range ends.

The DC gain is Gm1/Gm3 / (1 + (Gq/Gm)·g_res(V2)/Gm). It carries the mismatch of Gm1 against Gm3 and
of the cancellation inverters on V2, weighted by Gq1/Gm in section 1.
`study/results/mismatch_groups.md` gives the share of each group of instances (row "all" for the
block). The own rows fc_mc and butter_dev_mc at tt 27 °C, and fc_mc_clamped and
butter_dev_mc_clamped at ss and ff 125 °C, the points nearest the loop's clamps, hold every one of 30
fixed-seed samples to Table 2's limits. Note that the spread of fc under mismatch (row "all", sigma
of fc) is larger than the g_res and mismatch entry of Table 5, while the fc rows still hold at every
sample.

At ss 125 °C the loop rests at its upper clamp, and fc carries the residual of Table 5's first
entry (rows vtune and fc of doc/lpf4_table.md). At ss −40 and 27 °C and at ff 125 °C it locks just
inside its clamps.

On the schematic the two halves are exactly equal, so the thd bench sees no even harmonics. Mismatch
and layout will add a second harmonic, and thd under mismatch is not simulated.

## Sizing

`python3 -m euclay.blocks.lpf4.sizing` turns `design/lpf4_design.toml` (the hand-written inputs),
`design/lpf4_wire.toml` (each node's wiring, named by the design inputs) and
`design/lpf4_char.toml` into `design/lpf4_sizes.toml`. The characterisation is written by
`python3 -m euclay.blocks.lpf4.char` from the previous sizes and the RC extraction of their layout,
with the project's own benches at tt 27 °C and at the nine points. `make sizing` runs one pass on
the layout as built, and `make schematic` and `make build` must follow it. The sizes table is read
by the schematic writer, the SPICE writer and the layout, and a test holds the netlist to it.

| step | rule | result |
|---|---|---|
| widths | from the noise row, width_scale = width_scale_ref·(noise_worst_ref/noise_target)², with the target under the row at the worst of the nine points | `width_scale`, `noise_predicted_uvrms` |
| window | c_side = c_side_ref·(width_scale/width_scale_ref)/s, where s puts the window's two ends geometrically about the middle of row fc, √(180·220) MHz. The upper end is the greater of fc at ff and 1.0 V on either view at any output load and fc on the extraction at the nominal loads times 1 + `fc_mismatch_pct`, the lower end the smaller of fc at ss and 1.3 V on either view at any load and fc on the extraction at the nominal loads times 1 − `fc_mismatch_pct`, each at its worst temperature | `c_side_f`, `centre_factor` |
| replica | its c_side times the reference's trim over the tracking ratio (fc over 200 MHz where the loop locks at tt 27 °C, on the extraction) | `rep_trim` |
| Gm | 2π·fc·c_side | `gm_s` |
| Gq | Gq1/Gm = 1/Q1 and Gq2/Gm = 1/Q2, each damping cell scaled from its measured conductance in the damping wiring | `gq1_scale`, `gq2_scale`, `damp_scale` |
| c_par | per node, the pins on it at tt 27 °C and the nominal vtune, the nominal load and the node's extracted wiring, (p + n)/2 + 2·pn | `[node.*]` c_par_f, wire_p_f, wire_n_f, wire_pn_f, pins |
| MIMs | c_side_drawn = c_side (twice on s1b and s2b, times the trim on rep) − c_par, c_mim = c_side_drawn/4 | `[node.*]` c_mim_f, mim_units, mim_unit_um |
| p | c_par/c_side, the reference 1 − p of eq. 4 | `[node.*]` p |
| CM loop | each section under `cm_loop_max`, at tt 27 °C and at the worst of the nine points | `cm_loop_s1`, `cm_loop_s2`, `cm_loop_worst` |
| footer | drop at the upper clamp within `footer_drop_pct` of fc, with the footer's own resistance (the schematic's) | `footer_drop_mv`, `[device.footer]` |

In the cell style, the cross-coupled NMOS finger is chosen and the self-loaded finger sets the
filter's DC gain. At 0.875 µm the gain on the extraction is +0.05, +0.11 and −0.19 dB at the points
of the mismatch rows (tt 27 °C, ss and ff 125 °C), and the lone cell's g_res/Gm stays within its
±0.03 at all 27 points of doc/gm_cell_table.md, which 0.88 µm misses at ss −40 °C and 1.0 V. Sizing
then scales every width by `width_scale`. Less cancellation conductance lowers the noise, since the
cancellation inverters' channel noise adds to that of the signal inverters, and raises the lone
cell's CM gain.

### Sizing on the extraction

Each integrator node's wiring is read from the RC extraction by
`python3 -m euclay.measure.node_wire` (p and n to every other net, and p to n), which also solves
each node's wiring alone with ngspice at 1 MHz as a second figure (they agree to 0.01 %). The
characterisation runs the cells and the noise on the schematic with those three capacitances
lumped on each node, the tracking on the extraction, and the ends of the window on the schematic
and on the extraction.

The noise target is 590 µVrms, 1.7 % under the row. The noise is mostly the signal inverters'
flicker noise, integrated from 1 kHz, so it follows their widths and hardly c_side, and the sizing
sets the widths from it and c_side from the window. A lower target widens every cell, and with
them the supply current at the upper clamp, the footer that carries it and the leakage in
power-down (row ipd).

The sizes converge in passes, each characterising the layout of the previous pass's sizes
(`make sizing`, then `make schematic` and `make build`). The committed characterisation puts the
window's ends at 220.9 MHz (the schematic, ff 125 °C, 20 fF on each output) and 180.6 MHz (the
extraction, ss 125 °C, its 193.1 MHz less the 6.5 % of mismatch), and its pass moved c_side by 1.5 %
and the widths by 1.1 %. A characterisation of the committed layout itself, not committed, puts
them at 219.3 and 179.3 MHz, within 0.4 % of the middle. The extraction of the committed layout
holds every node's wiring within 0.6 % of `design/lpf4_wire.toml`, and `make check` fails when a
node is more than 1 % off (`make wiring`).

### The window on the two views

The schematic holds the drawn MIMs and the cells, but neither the wiring nor its resistance. The
wiring adds 120 to 163 fF per side to the nodes (`design/lpf4_wire.toml`), most of it between p and
n: in the cells' buses, in the MIM arrays beside the MIMs themselves and in the routing. The
resistance between a node's MIMs and its cells lowers fc further where the replica, a lossy
integrator, does not see it, which is why the layout joins each C1 pair straight to its node's
tracks and every junction on the way takes two cuts. At a held vtune the schematic's fc lies about
11 % above the extraction's (ff 125 °C, 1.0 V: 220.9 MHz with 20 fF on each output against
197.2 MHz at the nominal loads in the committed characterisation). Where the loop locks, the
replica's trim keeps the extraction's fc at the reference, and the schematic's lies 4 to 5 %
under it (doc/lpf4_schematic_fc.md). At the clamps nothing makes up the difference. The highest fc
of the window is the schematic's at ff 125 °C on the lower clamp with the least output load, the
lowest the extraction's at ss 125 °C on the upper clamp, where the 30 mismatch samples of row
fc_mc_clamped spread fc by 2.7 to 5.9 % below the nominal (seven layouts, `fc_mismatch_pct`). The
window's ends are put geometrically about the middle of row fc, which leaves 0.3 % to 220 MHz on
the schematic and 6.5 % between 180 MHz and the extraction's nominal fc at ss 125 °C (191.7 MHz,
doc/lpf4_table.md). On the extraction the window therefore sits low: at ss the loop works at
1.29 to 1.30 V at every temperature.

The hand checks are in `tests/test_sizing.py`.

The fc cross-check of eq. 4 (`euclay/blocks/lpf4/fc_check.py`, run by `make check`) measures fc
with the ac bench on the RC extraction at tt 27 °C, and gm_op of the two cells of section 1's Gm2,
which integrate onto s1b, on the schematic at the vtune that the extracted loop found
(`benches/lpf4/fc_check.sp`; the extraction's devices have no schematic names to probe). p is that
of the sizes table, with the extracted wiring. The ratio fc / (gm_op/(2π·c_side_drawn)) / (1 − p)
must lie within 1/1.4 and 1.4.

## Benches

The benches in `benches/lpf4/` are plain ngspice decks. signoff supplies the models, `.temp`,
`{vdd}` and the netlist. Each deck includes the block under test and the tuning loop, and loads
outp/outn and rep_outp/rep_outn with the nominal of their ranges. The load rows set `cout` and
`crep`.

| bench | prints | method |
|---|---|---|
| ac | fc_mhz, then (post) fc_post_mhz, butter_dev_db, att_2fc_db, att_4fc_db | .ac of v(outp,outn)/v(inp,inn), `euclay/measure/butter.py` |
| noise | vn_uvrms | .noise of v(outp,outn) |
| op | idd_ma, each node's CM minus vcm, vsl_mv, vcm_v, then (post) each cell's vt − vsl (`vtvsl_*_mv`) and their spread | .op at the loop's vtune, `euclay/measure/rails.py` |
| pd | ipd_ua | .op with pd at vdd, vtune where the loop left it |
| startup | vd_op_mv, then (post) tsettle_ns | transient from power-down through the input network, `euclay/measure/settle.py` |
| burst | vd_op_mv, rep_op_mv, ipd_ua, then (post) tsettle_worst_ns, worst_burst, rep_tsettle_worst_ns | eight bursts with vtune held, each judged in its own window |
| thd | thd_fourier_db, then (post) thd_db | coherent FFT (`euclay/measure/fft.py`), refused if it differs from ngspice's `fourier` by more than 1 dB |
| im3 | (post) im3_dbc | two tones, coherent FFT |
| fc_check | fc_mhz, gm_op_ms | `make check` only |
| char | pin capacitances and conductances of every cell kind | the characterisation only |

The step of each transient bench is compared once with a run at a tenth of it, on the RC
extraction at tt 27 °C (`benches/lpf4/steps.md`, `make steps`). The start-up and burst benches
step by the breakpoints of a source on a node of its own (`burst_guide.inc`, `startup_guide.inc`,
written by `make_guides.py`): every 0.5 ns to 24 ns after each release, where the output settles,
and every 2 ns to 96 ns, where the replica settles (38 ns at tt 27 °C, 51 ns at ss 125 °C), with
tmax 20 ns elsewhere. ngspice cuts its step to a tenth after each breakpoint, so the step inside a
guide is about a fifth of the breakpoints' spacing. The thd and im3 benches step 0.25 ns from an
FFT window that starts at 100 ns, and the noise bench integrates 20 points a decade. The tuning
loop finds the bisection's last cell by secant steps on ln(gain) at the bisection's own edges and
then replays the bisection, so vtune_v and vtune_lock_v are exactly the bisection's at 6 to 9 op
and ac runs instead of 12 to 24 (`tests/test_tune_loop.py`). Every bench solves with KLU (set in `tune.inc`), which ran an
op and a 31-point ac sweep of the extracted block in 3.9 s against 14.1 s for the default solver
with the same figures. ngspice runs no .noise under KLU, so the noise bench sets the default solver
back before its analysis.

## Results

`signoff run signoff/lpf4.toml` judges every row on the RC extraction of the layout. The figures at
each point are in doc/lpf4_table.md, which `make datasheet` writes from that run's values.csv and
which names the run. Rows that the table cannot carry (their points name load values or mismatch
samples) are printed in the run's values.csv.

| row | kind | status on the extracted layout |
|---|---|---|
| fc, vtune, butter_dev, noise, thd, idd, startup, burst | binding | met at the nine points |
| att_2fc, att_4fc, fc_load, butter_dev_load, fc_mc, butter_dev_mc, fc_mc_clamped, butter_dev_mc_clamped | own | met |
| ipd | stretch | missed at ff 125 °C and tt 125 °C |
| im3, area | stretch | met |
| va_fc, va_gain | binding | open, no Verilog-A model yet |
| offset | stretch | not measured yet |

The figures below are those of the sign-off run of `taskset -c 0,1 bash .ci/run` on a clean
clone of 6dfae51 (doc/lpf4_table.md and its values.csv).

| row | worst | at |
|---|---|---|
| fc | 191.7 ... 204.0 MHz | ss 125 °C (the loop at 1.3 V), ff −40 °C |
| idd | 6.86 mA | ss 125 °C, the loop at 1.3 V |
| noise | 592.6 µVrms | ss 125 °C |
| butter_dev_mc | 0.912 dB | tt 27 °C, sample 30 |
| butter_dev_mc_clamped | 0.829 dB | ss 125 °C, sample 30 |
| fc_mc | 193.4 ... 212.5 MHz | tt 27 °C, samples 24 and 16 |
| fc_mc_clamped | 186.6 ... 213.1 MHz | ss 125 °C sample 8, ff 125 °C sample 16 |
| fc_load | 190.3 ... 208.1 MHz | ss 125 °C (100 fF, 0), ff −40 °C (20 fF, 20 fF) |

On the schematic (doc/lpf4_schematic_fc.md) fc reads 186.1 to 219.3 MHz over the nine points and
the load ends, the highest at ff 125 °C with 20 fF on each output. The schematic's other binding
rows, `signoff sim signoff/lpf4.toml BENCH --schematic` for noise, op, thd, startup and burst at
6dfae51, read at most 581.6 µVrms, 5.85 mA, −60.6 dB, 11.4 ns and 12.1 ns.

The ipd row misses its stretch bound where the footer stack leaks most (7.48 µA at ff 125 °C).

### Tuning window

The budget of the tuning window (Table 5 of the architecture) is measured from the same run in
doc/lpf4_table5.md (`python3 -m euclay.blocks.lpf4.table5`). The replica-to-filter tracking is the
fc error where the loop locks, the residual the fc error where it rests at a clamp, the footer drop
the footer's vsl at a clamp, and the rail entry the larger of the cells' vt − vsl spread and the
replica's offset from the filter's cells, each drop times the slope of fc with vtune at the upper
clamp. The tracking (+2.0 % at ff −40 °C) and the rail entry (0.50 % at ss 125 °C) are within their
budgets. Three entries are over theirs,
while the fc rows hold at every point, sample and load.

- The residual reads −4.1 % at ss 125 °C. The window is centred over the schematic and the
  extraction (above, "The window on the two views"), and on the extraction it sits low.
- The footer drop reads 1.41 % at ss 125 °C. The footer is sized on its own resistance, and the
  vsl rail's wiring between the footer and the cells adds about half as much again.
- σ(fc) over the 30 mismatch samples is 2.8 %.

### Crossings

The crossings of the specification's ranges (slow and cold at the high supply, fast and hot at the
low supply with either capacitor corner, each MOS corner against the opposite passive corner at
three temperatures, and typical at both supplies) are run outside CI on the RC extraction by
`study/crossings.py` (study/results/crossings.md). Every lpf4 row is met at all eleven: fc 195.9 to
202.5 MHz, the largest idd 7.57 mA (ff, wcs, 125 °C). Of the gm_cell proxies, acm misses there as
at the nine points (signoff/pending), and fu_at_1v3 is met, since no crossing is slow and hot.

### CI time

`taskset -c 0,1 bash .ci/run` on a clean clone of 6dfae51 with an empty HOME and nothing else on
the machine took 48 min 9 s of wall time (install 4 s, build 12 s, tests 100 s, check 84 s,
primitives 104 s, gm_cell 41 s, lpf4 2544 s), within the 60 minutes of the architecture's budget.

The planted faults, each patch generated by `tests/faults/make_fault_patches.py` (mim_spacing_cut by
hand) with its hand calculation beside it where a row must catch it:

| fault | site | must fail | status |
|---|---|---|---|
| halved_integrator_cap | both MIMs of node s1b, in the sizes table that the layout and the schematic read | fc | caught on the extraction (`tests/faults/halved_integrator_cap.md`) |
| halved_signal_pmos | XMP1 of Xs1g1 at half width, as gm_cell_hp in the schematic and the layout generator | butter_dev | caught on the extraction at ff 125 °C (`tests/faults/halved_signal_pmos.md`) |
| shorted_cell_outputs | outp and outn of Xs1g1 joined in the layout generator | lvs | caught |
| mim_spacing_cut | MIM.b spacing in every cap_cmim array, the filter's ten included | drc | caught |

The Verilog-A model is an open item (`signoff/pending`). The LEF (`views/lpf4.lef`) is written by Magic from the layout with every metal under a pin or an obstruction (`make lef`), and sign-off holds it equal to the one built.
