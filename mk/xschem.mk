# xschem views of gm_cell and lpf4, included by the top Makefile and run from the repository root.
# `netlists` does not regenerate the .sch from the sizes, so a sizes edit without `make schematic`
# fails check-schematic and the schematic tests.

# The kit is IHP SG13G2 whatever PDK says in the environment (it may name another kit).
SG13G2_PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/$(SG13G2_PDK)/libs.tech/xschem/xschemrc
XSCHEM_NETLIST_DIR ?= build/netlist

SIZES_TOML := design/lpf4_sizes.toml
GM_CELL_TABLE := cells.gm
GM_CELL_SCH := xschem/gm_cell.sch
GM_CELL_SYM := xschem/gm_cell.sym
GM_CELL_NETLIST := $(XSCHEM_NETLIST_DIR)/gm_cell.spice

LPF4_SCH := xschem/lpf4.sch
LPF4_SYM := xschem/lpf4.sym
LPF4_CELLS := gm_cell gm_cell_gq1 gm_cell_gq2 gm_cell_damp gm_cell_vcm vcm_keeper
LPF4_CELL_VIEWS := $(foreach c,$(LPF4_CELLS),xschem/$(c).sch xschem/$(c).sym)
LPF4_NETLIST := $(XSCHEM_NETLIST_DIR)/lpf4.spice

# xschem flags for a netlist: no undo files, the top as a .subckt, the kit's spiceprefix honoured
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1

.PHONY: schematic netlists check-schematic

# the generated views, committed
schematic:
	$(PYTHON) xschem/gen_gm_cell.py --toml $(SIZES_TOML) --table $(GM_CELL_TABLE) --out-dir xschem
	$(PYTHON) xschem/gen_lpf4.py --sizes $(SIZES_TOML) --out-dir xschem

netlists: $(GM_CELL_NETLIST) $(LPF4_NETLIST)

# xschem writes no netlist when $(HOME)/.xschem is missing, and exits 0 whatever happens,
# so each rule makes the folder and checks the result itself.
$(GM_CELL_NETLIST): $(GM_CELL_SCH) $(GM_CELL_SYM)
	@test -f $(XSCHEMRC) || { echo "mk/xschem.mk: no xschemrc at $(XSCHEMRC) (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 1; }
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@ $@.tmp
	PDK_ROOT=$(PDK_ROOT) PDK=$(SG13G2_PDK) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl '$(XSCHEM_TCL)' -o $(@D) -N $(@F).tmp $(GM_CELL_SCH)
	@grep -q '^\.subckt gm_cell ' $@.tmp 2>/dev/null && tail -n 1 $@.tmp | grep -q '^\.ends' \
	  || { echo "mk/xschem.mk: xschem wrote no usable netlist for $(GM_CELL_SCH)" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# The cells' symbols sit beside lpf4.sch, which the kit's library path does not hold: the rule
# appends that folder. A symbol xschem cannot find becomes a comment in the netlist ("IS
# MISSING"; xschem 3.4.7 then exits 10, but the rule does not count on an exit status), so the
# netlist's form is checked too: .subckt lpf4 with its 13 ports in order, every cell's and the
# keeper's subcircuit once, .ends last, kit devices only (xschem/check_lpf4.py --form).
$(LPF4_NETLIST): $(LPF4_SCH) $(LPF4_SYM) $(LPF4_CELL_VIEWS) xschem/check_lpf4.py
	@test -f $(XSCHEMRC) || { echo "mk/xschem.mk: no xschemrc at $(XSCHEMRC) (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 1; }
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@ $@.tmp
	PDK_ROOT=$(PDK_ROOT) PDK=$(SG13G2_PDK) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl '$(XSCHEM_TCL); append XSCHEM_LIBRARY_PATH :$(abspath $(dir $(LPF4_SCH)))' \
	  -o $(@D) -N $(@F).tmp $(LPF4_SCH) \
	  || { echo "mk/xschem.mk: xschem failed on $(LPF4_SCH) (a symbol it cannot find?)" >&2; rm -f $@.tmp; exit 1; }
	@test -s $@.tmp || { echo "mk/xschem.mk: xschem wrote no netlist for $(LPF4_SCH)" >&2; rm -f $@.tmp; exit 1; }
	@$(PYTHON) xschem/check_lpf4.py --form $@.tmp \
	  || { echo "mk/xschem.mk: xschem wrote no usable netlist for $(LPF4_SCH)" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# netlist sizes and nets against the sizes tables, symbol pin order against the .subckt
check-schematic: $(GM_CELL_NETLIST) $(LPF4_NETLIST)
	$(PYTHON) xschem/check_sizes.py $(GM_CELL_NETLIST) --toml $(SIZES_TOML) --table $(GM_CELL_TABLE) --sym $(GM_CELL_SYM)
	$(PYTHON) xschem/check_lpf4.py $(LPF4_NETLIST) --sizes $(SIZES_TOML)
