# euclay: layout primitives for IHP SG13G2 and the IF channel filter built from them.
#
#   make deps       the Python packages the project imports (pip)
#   make build      every view below: gds, netlists
#   make gds        build/tcl/*.tcl -> Magic -> build/gds/*.gds (primitives at three sets, gm_cell)
#   make netlists   xschem/*.sch -> build/netlist/*.spice; primitives' schematics from their generators
#   make test       pytest: generators, refusals, schematic sizes, bench parsing, sizing, measurement code
#   make geometry   build/gds + build/manifest -> euclay.geometry: guard rings, dummy gates, MIM grids held to
#                   tests/cases/geometry_expectations.toml (architecture §3.3)
#   make check      the project's own checks on the built views: geometry, the fc cross-check (architecture §2.3, eq. 4),
#                   the gm_cell's p/n pin capacitances (make pincap)
#   make pincap     gm_cell as signoff extracts it: p and n pin capacitances within 2 % (design review R17)
#   make signoff    build, then `signoff run` on every configuration in signoff/
#   make sizing     one pass of the lpf4 sizing: characterise design/lpf4_sizes.toml (euclay.char), then
#                   size again from design/lpf4_design.toml (euclay.sizing); rerun `make schematic` after it
#   make study      the tuning-window study on extracted gm_cell variants (docs/gm_cell.md)
#   make study-cancel  the cancellation-length study of the filter (docs/lpf4.md)
#   make study-keeper  the vcm keeper study (study/results/vcm_keeper.md; docs/lpf4.md §9)
#   make steps      each transient bench against a run at a tenth of its step (benches/lpf4/steps.md)
#   make datasheet  docs/gm_cell_table.md and docs/lpf4_table.md from the last sign-off runs of gm_cell and lpf4

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIGS := signoff/primitives.toml signoff/gm_cell.toml signoff/lpf4.toml

.PHONY: all deps build gds geometry netlists test check pincap signoff sizing study study-cancel study-keeper steps datasheet clean

all: build

include mk/xschem.mk

# Python packages the project imports (numpy, scipy, klayout; pytest for the tests)
deps: build/.deps
build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check "numpy>=1.24" "scipy>=1.10" "klayout>=0.28" "pytest>=7"
	touch $@

build: deps gds netlists

gds:
	$(PYTHON) -m euclay.build

geometry: deps gds
	$(PYTHON) -m euclay.geometry --expect tests/cases/geometry_expectations.toml --build build

test: deps
	$(PYTHON) -m pytest -q tests

check: deps netlists geometry pincap
	$(PYTHON) -m euclay.blocks.lpf4.fc_check --run --netlist build/netlist/lpf4.spice

# the extraction signoff simulates (signoff help drawn: `signoff extract`), of the GDS `make gds` drew
pincap: deps netlists
	signoff extract signoff/gm_cell.toml gm_cell
	$(PYTHON) -m euclay.measure.pincap build/extracted/gm_cell.spice --top gm_cell --ac

signoff: build
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

sizing: deps
	$(PYTHON) -m euclay.blocks.lpf4.char --sizes design/lpf4_sizes.toml --out design/lpf4_char.toml --work build/char
	$(PYTHON) -m euclay.blocks.lpf4.sizing --design design/lpf4_design.toml --char design/lpf4_char.toml --out design/lpf4_sizes.toml

study-cancel: deps
	$(PYTHON) study/cancel_study.py

study: build
	$(PYTHON) study/window.py

study-keeper: netlists
	$(PYTHON) study/vcm_keeper.py

steps: netlists
	$(PYTHON) study/step_check.py

LPF4_ROWS := fc,vtune,butter_dev,noise,idd,thd,startup,burst,att_2fc,att_4fc,ipd

datasheet:
	$(PYTHON) -m euclay.datasheet build/signoff/gm_cell/spec/values.csv docs/gm_cell_table.md --config signoff/gm_cell.toml --run "the sign-off run 'signoff run signoff/gm_cell.toml' (build/signoff/gm_cell/spec/values.csv)"
	$(PYTHON) -m euclay.datasheet build/signoff/lpf4/spec/values.csv docs/lpf4_table.md --config signoff/lpf4.toml --netlist schematic --rows $(LPF4_ROWS) --run "the sign-off run 'signoff run signoff/lpf4.toml' on the schematic (build/signoff/lpf4/spec/values.csv)"

clean:
	rm -rf build
