# euclay: layout primitives for IHP SG13G2 and the IF channel filter built from them

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIGS := signoff/primitives.toml signoff/gm_cell.toml signoff/lpf4.toml

.PHONY: all deps build gds lef lef-commit geometry kit-rules netlists test check pincap wiring schematic-fc signoff sizing study study-cancel study-keeper steps datasheet picture rails clean

all: build

include mk/xschem.mk

# Python packages the project imports (numpy, scipy, klayout; pytest for the tests)
deps: build/.deps
build/.deps: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check "numpy>=1.24" "scipy>=1.10" "klayout>=0.28" "pytest>=7"
	touch $@

build: deps gds netlists
	@$(MAKE) --no-print-directory lef

# primitives at their parameter sets, and gm_cell
gds:
	$(PYTHON) -m euclay.build

# lpf4's LEF abstract from the GDS as drawn. build calls it after gds rather than beside it,
# because gds deletes the old GDS before drawing.
lef: deps
	$(PYTHON) -m euclay.lef build/gds/lpf4.gds build/lef/lpf4.lef

# the committed copy that sign-off holds equal to the built one
lef-commit: lef
	mkdir -p views
	cp build/lef/lpf4.lef views/lpf4.lef

geometry: deps gds
	$(PYTHON) -m euclay.geometry --expect tests/cases/geometry_expectations.toml --build build

# LU.b and the wide-line spacing rules, measured by the project's own script on every GDS under build/gds
kit-rules: deps
	@set -- build/gds/*.gds; if [ ! -e "$$1" ]; then echo "kit-rules: no GDS under build/gds (make gds draws them)"; exit 1; fi; \
	$(PYTHON) -m euclay.kit_rules "$$@"

test: deps
	$(PYTHON) -m pytest -q tests

# the project's own checks: geometry, the fc cross-check of eq. 4, pin capacitances, lpf4's fc on its schematic
check: deps netlists geometry kit-rules pincap wiring schematic-fc
	$(PYTHON) -m euclay.blocks.lpf4.fc_check --run --netlist build/netlist/lpf4.spice --extracted build/extracted/lpf4.spice

# each integrator node's wiring on the RC extraction, against the table the sizing read
wiring: deps
	signoff extract signoff/lpf4.toml lpf4
	$(PYTHON) -m euclay.measure.node_wire build/extracted/lpf4.spice --ac --against design/lpf4_wire.toml

# row euclay:schematic:fc: lpf4's fc on its schematic netlist, with the tuning loop, at the nine points and the
# ends of the load ranges
schematic-fc: deps netlists
	$(PYTHON) -m euclay.blocks.lpf4.schematic_fc --netlist build/netlist/lpf4.spice

# the extraction signoff simulates (signoff help drawn: `signoff extract`), of the GDS `make gds` drew
pincap: deps netlists
	signoff extract signoff/gm_cell.toml gm_cell
	$(PYTHON) -m euclay.measure.pincap build/extracted/gm_cell.spice --top gm_cell --ac

signoff: build
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

# One pass of characterisation and sizing on the layout of the present sizes: each node's wiring
# and the clamps' fc from its RC extraction. It rewrites the design tables only, so `make schematic`
# and `make build` must follow it before the views agree again.
sizing: deps
	signoff extract signoff/lpf4.toml lpf4
	$(PYTHON) -m euclay.measure.node_wire build/extracted/lpf4.spice --ac --out design/lpf4_wire.toml
	$(PYTHON) -m euclay.blocks.lpf4.char --sizes design/lpf4_sizes.toml --out design/lpf4_char.toml --work build/char \
		--extracted build/extracted/lpf4.spice
	$(PYTHON) -m euclay.blocks.lpf4.sizing --design design/lpf4_design.toml --char design/lpf4_char.toml --out design/lpf4_sizes.toml

# the cancellation-length study of the filter
study-cancel: deps
	$(PYTHON) study/cancel_study.py

# the tuning-window study on extracted gm_cell variants
study: build
	$(PYTHON) study/window.py

# the vcm keeper study
study-keeper: netlists
	$(PYTHON) study/vcm_keeper.py

# each transient bench against a run at a tenth of its step
# each transient bench at a tenth of its step, on the RC extraction of the layout as built
steps: deps
	signoff extract signoff/lpf4.toml lpf4
	$(PYTHON) study/step_check.py --cells build/extracted/lpf4.spice

LPF4_ROWS := fc,vtune,butter_dev,noise,idd,thd,startup,burst,att_2fc,att_4fc,ipd

# the datasheet tables of the last sign-off runs of gm_cell and lpf4
datasheet:
	$(PYTHON) -m euclay.datasheet build/signoff/gm_cell/spec/values.csv doc/gm_cell_table.md --config signoff/gm_cell.toml --run "the sign-off run 'signoff run signoff/gm_cell.toml' (build/signoff/gm_cell/spec/values.csv)"
	$(PYTHON) -m euclay.datasheet build/signoff/lpf4/spec/values.csv doc/lpf4_table.md --config signoff/lpf4.toml --netlist layout --rows $(LPF4_ROWS) --run "the sign-off run 'signoff run signoff/lpf4.toml' on the extracted layout (build/signoff/lpf4/spec/values.csv)"

# the rail entry of lpf4 (doc/lpf4_rails.md): IDD_MA is the worst idd of the sign-off run named in RUN
rails: build
	$(PYTHON) -m euclay.blocks.lpf4.rail_table --idd-ma $(IDD_MA) --run "$(RUN)" --out doc/lpf4_rails.md

# the datasheet picture of the lpf4 layout
picture:
	$(PYTHON) -m euclay.picture build/gds/lpf4.gds lpf4 doc/lpf4_layout.png

clean:
	rm -rf build
