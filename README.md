# euclay

Layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) and the
blocks built from them, towards `lpf4`: a fully differential fourth-order Butterworth Gm-C
low-pass, fc = 200 MHz, built from Nauta's cascode-free six-inverter transconductor and
delivered as a hard block (see the shared *euclay — architecture of the IF channel filter*).

## Two commands on a fresh machine

    make signoff     # the main job: install the Python packages, build every view, then `signoff run` on each configuration
    make test        # the tests (installs the Python packages first, as `make deps`)

`bash .ci/run` does what CI does: installs what the project uses (apt and pip), runs `make test`,
`make check` (the geometry check of the built cells, the project's own LU.b and wide-spacing
script on every layout, the gm_cell pin capacitances, the fc cross-check of the filter and the
filter's fc on its schematic netlist, the row `euclay:schematic:fc`), then
`signoff run` on each configuration, prints each stage's wall time and the open items.

## Tools the project needs

- `signoff`, the machine's sign-off command: the project's sign-off. Its last line is the
  verdict, and **only a last line of `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that all
  that failed is on the list of open items, `signoff/pending`.
- Magic (layout, extraction) with the kit's magicrc, xschem (schematics) with the kit's
  xschemrc, ngspice with the kit's models, netgen, KLayout; the IHP SG13G2 kit in `$PDK_ROOT`
  (default /opt/pdk). Python ≥ 3.11 with numpy, scipy, pytest, klayout.

## Layout of the repository

| path | what |
|---|---|
| `euclay/tech.py` | the SG13G2 rules the generators use, each citing *SG13G2 Layout Rules* by section and rule |
| `euclay/primitive.py` | the Primitive record, and instances with named ports: a block places a cell as a Magic subcell use and a SPICE X line, finds its ports by name and may not overlap two instances (design review R20) |
| `euclay/magic.py`, `euclay/spice.py` | Magic Tcl writer (cells, subcell uses), SPICE subcircuit writer and flattener |
| `euclay/prims/` | primitives: `inverter_array` (shared diffusion, a dummy gate at each end of each row), `mos_row` (one device type on shared diffusion, a net per column, dummies at the ends), `guard_ring` (ptap or ntap, closed, contacted), `cmim_array` (cap_cmim units on one Metal5 plate, tops joined on TopMetal1, an optional ring of shorted dummies; `cmim_c`, the one capacitance function from geometry) |
| `euclay/blocks/gm_cell.py` | the Nauta Gm cell drawn from the primitives as instances, two levels deep (the ring; the core with two mirrored inverter arrays and buses that swap tracks at the centre line); its one sizes loader and device list |
| `euclay/blocks/lpf4/` | the filter's package: `netlist.py` (its one device list, INSTANCES, and the SPICE writer), `layout.py` (the filter's layout and the cells it places), `parts.py` (the footer, pd buffer, vcm switch, hold switches and keeper as MOS rows in guard rings), `rail_table.py` (the rail entry, `make rails`), `keeper.py` (the vcm keeper), `sizes.py` (the sizes loader), `bench.py` (the runner at the corners of `signoff/lpf4.limits.toml` and the tuning loop's settings), `sizing.py` and `char.py` (sizing of architecture §2.3 from the design inputs and a measured characterisation, `python3 -m euclay.blocks.lpf4.sizing`, `python3 -m euclay.blocks.lpf4.char`), `fc_check.py` (the fc cross-check), `schematic_fc.py` (row `euclay:schematic:fc`: fc on the schematic netlist with the tuning loop at the nine points and the ends of the load ranges, `make schematic-fc`) |
| `euclay/ngspice.py` | runs a bench as signoff composes it, given a limits file and a bench folder, for the characterisation, the cross-check and the studies |
| `euclay/tables.py` | the one reader of the project's TOML files (cut lines, unknown keys) and the finite-number check |
| `euclay/cells.py`, `euclay/build.py` | the cells `make gds` builds (each primitive at three parameter sets and one more, gm_cell) |
| `euclay/geometry.py` | the geometry check (architecture §3.3): guard rings closed and contacted around every gate, a dummy gate at each end of each row, the cap_cmim dummy ring; manifest and GDS held to the hand-written `tests/cases/geometry_expectations.toml` (`make geometry`) |
| `euclay/measure/` | reading figures (values.csv, bench output) and transient waveforms (`wave.py`), the tuning-window ratio, butter_dev/fc/attenuation (`butter.py`), start-up settling (`settle.py`), THD and IM3 (`fft.py`), the .ac check of `cmim_c` (`cmim_ac.py`), the gm_cell's p/n pin capacitances on its extraction (`pincap.py`) |
| `euclay/datasheet.py` | the per-point tables of a sign-off run's values.csv (`make datasheet`) |
| `euclay/kit_rules.py` | LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) measured on every GDS under build/gds by the project's own script (`make kit-rules`, part of `make check`) |
| `euclay/picture.py` | a PNG of a layout with a legend of its layers and a scale bar (`make picture` writes doc/lpf4_layout.png) |
| `euclay/measure/node_wire.py`, `euclay/blocks/lpf4/table5.py` | each integrator node's wiring capacitance on the RC extraction, with its ngspice cross-check (`make wiring`); Table 5 of the architecture from a sign-off run |
| `euclay/lef.py` | lpf4's LEF abstract by Magic (`make lef`) and its own read-back check |
| `euclay/measure/rail_r.py`, `euclay/measure/rails.py` | a rail's resistance from the drawn metal and the kit's sheet and via resistances; each Gm cell's vt − vsl from an op of the extracted filter (the op bench's post) |
| `design/lpf4_design.toml` | the filter's design inputs (hand-written) |
| `design/lpf4_wire.toml`, `design/lpf4_char.toml`, `design/lpf4_sizes.toml` | generated by `make sizing`: each integrator node's wiring on the RC extraction, the characterisation and the sizes of every cell, node and device (the unit gm_cell is `[cells.gm]`) |
| `xschem/` | `gm_cell*.sch`/`.sym`, `lpf4.sch`/`.sym` (generated from the sizes by `gen_gm_cell.py`, `gen_lpf4.py`), the size checkers |
| `benches/gm_cell/gm.sp` | the cell's bench: trip point, Gm, g_res/Gm, CM gain, damping conductance, fu |
| `benches/cmim/cmim_ac.sp` | one cap_cmim's capacitance by .ac, against `cmim_c` (`python3 -m euclay.measure.cmim_ac`) |
| `benches/lpf4/` | the filter's benches `ac`, `noise`, `op`, `pd`, `startup`, `burst`, `thd`, `im3` (each with its post where it has one), `fc_check` and `char`, the block under test with its supplies and loads (`dut.inc`), the tuning loop (`tune.inc`) and its clamps and fref (`loop.inc`), the receiver's input network (`input_network.inc`), and `steps.md` (generated, each transient bench against a tenth of its step) |
| `signoff/` | configurations (`primitives.toml`, `gm_cell.toml`, `lpf4.toml`), the locked limits, the open items |
| `tests/faults/` | the planted faults, their generator (`make_fault_patches.py`) and hand calculations; the geometry check's planted omissions (`geometry_*.patch`, hand-written) |
| `tests/cases/`, `tests/fixtures/` | the tests' hand-written inputs, and files copied from real runs (signoff's values.csv) |
| `study/` | the cell study, the tuning-window study, the cancellation-length study of the filter, the mismatch and P/N scans, the review cases, the vcm keeper study, the step check (`study/README.md`) |
| `study/results/` | the studies' generated results, and the histories of the cell and the filter (`gm_cell_history.md`, `lpf4_history.md`) |
| `doc/` | the reference of the filter (`lpf4.md`) and of the cell (`gm_cell.md`), the datasheet's draft (`lpf4_datasheet.md`), the generated tables of the last sign-off runs (`gm_cell_table.md`, `lpf4_table.md`, `lpf4_table5.md`) and of fc on the schematic (`lpf4_schematic_fc.md`), the review table (`design_review.rst`) |

`make deps`, `make gds`, `make lef`, `make geometry`, `make kit-rules`, `make netlists`, `make build`, `make check`, `make pincap`, `make wiring`, `make schematic-fc`, `make sizing`, `make schematic`,
`make study`, `make study-cancel`, `make study-keeper`, `make steps`, `make datasheet`, `make picture` and `make rails` name each step;
nothing under `build/` is committed. `make lef` writes lpf4's LEF abstract (build/lef/lpf4.lef) from its GDS with Magic, and
`make lef-commit` copies it to `views/lpf4.lef`, the committed view that sign-off holds equal to the built one.

## Where the work stands

- Primitives: `inverter_array` (three parameter sets and one with a gate length per inverter),
  `guard_ring` and `cmim_array` (three sets each; the planted MIM.b fault `mim_spacing_cut` is
  caught by drc) pass drc, lvs and pex (`signoff run signoff/primitives.toml`). The constant-gm
  bias cell and the other primitives are open items.
- The geometry check (`make geometry`, part of `make check`) passes on the primitive cells and
  gm_cell, and its five planted omissions (ring left out, ring opened, ring contacts dropped,
  dummy gate dropped, the MIM dummy ring dropped) are caught as faults of
  `signoff run signoff/primitives.toml`.
- `gm_cell`, redesigned for the filter (cancellation inverters at 0.135/0.13 µm) and laid out as
  instances two levels deep, mirror-symmetric with its buses swapped at the centre line: drc, lvs,
  pex and its planted fault pass, and its p and n pin capacitances agree within 2 % (`make pincap`);
  fu at 1.3 V misses 192 MHz at 1 of 9 points and the lone cell's CM gain misses 0.7 at 24 of 27
  (open items with their figures; the filter rows they stand for are met).
- `lpf4` is laid out whole (doc/lpf4.md, "Layout"; doc/lpf4_layout.png): every cell it places
  and the filter pass drc, lvs and pex, the geometry check covers the filter, and its LEF
  (`views/lpf4.lef`, written by Magic) passes the lef and rebuilt checks. signoff judges every row
  on the RC extraction, and `make check` holds fc on the schematic (row `euclay:schematic:fc`,
  doc/lpf4_schematic_fc.md). The sizing runs on the extraction: each node's wiring from the
  extracted nets, the replica's tracking from the extraction, and the tuning window's ends on the
  schematic and the extraction (doc/lpf4.md, "Sizing on the extraction"). The figures of the last
  sign-off run are in doc/lpf4_table.md and the tuning window's budget in doc/lpf4_table5.md.
  The crossings of the specification's ranges are in study/results/crossings.md. The Verilog-A
  model and the datasheet are open items (`signoff/pending`).
- The vcm keeper, two equal diode-connected PMOS in series on its own copy of the footer, holds the
  pin at the level of the cells on `vsl` while off, and every operating point of the lpf4 benches
  converges without gmin stepping (`study/results/vcm_keeper.md`, `make study-keeper`).
