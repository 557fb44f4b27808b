# mk/xschem.mk -- xschem views of the Nauta Gm cell. Included by the top Makefile; run from the
# repository root (standalone: make -f mk/xschem.mk netlists).
#
#   schematic        design/gm_cell.toml -> xschem/gm_cell.sch, xschem/gm_cell.sym (commit both)
#   netlists         xschem/gm_cell.sch  -> build/netlist/gm_cell.spice (.subckt gm_cell, top_is_subckt)
#   check-schematic  netlist sizes/nets == toml, symbol pin order == .subckt port order
#
# `netlists` does not regenerate the .sch from the toml: a toml edit without `make schematic`
# shows up as a failing check-schematic / tests/test_schematic_sizes.py.

# The kit is IHP SG13G2 whatever PDK says in the environment (it may name another kit).
SG13G2_PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/$(SG13G2_PDK)/libs.tech/xschem/xschemrc
XSCHEM_NETLIST_DIR ?= build/netlist

GM_CELL_TOML := design/gm_cell.toml
GM_CELL_SCH := xschem/gm_cell.sch
GM_CELL_SYM := xschem/gm_cell.sym
GM_CELL_NETLIST := $(XSCHEM_NETLIST_DIR)/gm_cell.spice

.PHONY: schematic netlists check-schematic

schematic:
	$(PYTHON) xschem/gen_gm_cell.py --toml $(GM_CELL_TOML) --out-dir xschem

netlists: $(GM_CELL_NETLIST)

# xschem writes no netlist when $(HOME)/.xschem is missing, and exits 0 whatever happens,
# so the rule makes the folder and checks the result itself.
$(GM_CELL_NETLIST): $(GM_CELL_SCH) $(GM_CELL_SYM)
	@test -f $(XSCHEMRC) || { echo "mk/xschem.mk: no xschemrc at $(XSCHEMRC) (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 1; }
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@ $@.tmp
	PDK_ROOT=$(PDK_ROOT) PDK=$(SG13G2_PDK) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1' \
	  -o $(@D) -N $(@F).tmp $(GM_CELL_SCH)
	@grep -q '^\.subckt gm_cell ' $@.tmp 2>/dev/null && tail -n 1 $@.tmp | grep -q '^\.ends' \
	  || { echo "mk/xschem.mk: xschem wrote no usable netlist for $(GM_CELL_SCH)" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

check-schematic: $(GM_CELL_NETLIST)
	$(PYTHON) xschem/check_sizes.py $(GM_CELL_NETLIST) --toml $(GM_CELL_TOML) --sym $(GM_CELL_SYM)
