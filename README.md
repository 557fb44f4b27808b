# euclay

Layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) and the
blocks built from them, towards `lpf4`: a fully differential fourth-order Butterworth Gm-C
low-pass, fc = 200 MHz, built from Nauta's cascode-free six-inverter transconductor and
delivered as a hard block (see the shared *euclay — architecture of the IF channel filter*).

## Two commands on a fresh machine

    make signoff     # the main job: install the Python packages, build every view, then `signoff run` on each configuration
    make test        # the tests (installs the Python packages first, as `make deps`)

`bash .ci/run` does what CI does: installs what the project uses (apt and pip), runs `make test`,
then `signoff run` on each configuration, prints each stage's wall time and the open items.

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
| `euclay/magic.py`, `euclay/spice.py` | Magic Tcl writer, SPICE subcircuit writer |
| `euclay/prims/` | primitives: `inverter_array` (shared diffusion, a dummy gate at each end of each row), `guard_ring` (ptap or ntap, closed, contacted) |
| `euclay/blocks/gm_cell.py` | the Nauta Gm cell drawn from the two primitives |
| `euclay/cells.py`, `euclay/build.py` | the cells `make gds` builds (each primitive at three parameter sets, gm_cell) |
| `euclay/measure/` | reading figures (values.csv, bench output) and the tuning-window ratio |
| `design/gm_cell.toml` | the cell's sizes, read by the layout generator and the schematic generator |
| `xschem/` | `gm_cell.sch`/`.sym` (generated from the sizes by `gen_gm_cell.py`), the size checker |
| `benches/gm_cell/gm.sp` | the cell's bench: trip point, Gm, g_res/Gm, CM gain, damping conductance, fu |
| `signoff/` | configurations (`primitives.toml`, `gm_cell.toml`), the locked limits, the open items |
| `study/` | the cell study (schematic level), the tuning-window study on extracted variants, the review cases |
| `docs/` | `gm_cell.md` (datasheet-style figures and the window result), `design-review.md` |

`make deps`, `make gds`, `make netlists`, `make build`, `make study` and `make datasheet` name
each step; nothing under `build/` is committed.

## Where the work stands

- Primitives: `inverter_array` and `guard_ring`, each at three parameter sets, pass drc, lvs and
  pex (`signoff run signoff/primitives.toml`). The constant-gm bias cell and the other
  primitives are open items.
- `gm_cell`: drc, lvs and pex pass; every row of its own targets is met on the extracted cell
  at the 27 points but g_res/Gm, which misses ±0.03 at 4 points (open item with its worst
  figure); the tuning-window study and the figures are in docs/gm_cell.md.
- The filter `lpf4` is not built yet: every one of its rows stands in `signoff/pending`.
