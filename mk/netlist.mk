# Schematic netlists, the LVS references
XSCHEM ?= xschem
NETLIST_CELLS_sky130 := resarray_timing caparray_timing switch_twin switch_swap diffpair_cmp mirror_tree
NETLIST_CELLS_sg13g2 := resarray_timing
NETLIST_CELLS ?= $(NETLIST_CELLS_$(KIT))

.PHONY: netlist
netlist: $(NETLIST_CELLS:%=build/netlist/$(KIT)/%.spice)

# Generated from the resistor mix. A kit without one yet netlists its committed sheet as it stands.
resmix := $(wildcard hadtick/sizing/$(KIT)_resmix.toml)
ifneq ($(resmix),)
xschem/$(KIT)/resarray_timing.sch xschem/$(KIT)/resarray_timing.sym &: $(resmix) hadtick/schematic.py
	$(PYTHON) -m hadtick.schematic --kit $(KIT) resarray_timing
endif

# Generated from the switch device table
xschem/$(KIT)/switch_twin.sch xschem/$(KIT)/switch_twin.sym &: hadtick/sizing/$(KIT)_switch.toml hadtick/schematic.py hadtick/block/switch_cells.py
	$(PYTHON) -m hadtick.schematic --kit $(KIT) switch_twin

xschem/$(KIT)/switch_swap.sch xschem/$(KIT)/switch_swap.sym &: hadtick/sizing/$(KIT)_switch.toml hadtick/schematic.py hadtick/block/switch_cells.py
	$(PYTHON) -m hadtick.schematic --kit $(KIT) switch_swap

# Generated from the capacitor array's sizing
xschem/$(KIT)/caparray_timing.sch xschem/$(KIT)/caparray_timing.sym &: hadtick/sizing/$(KIT)_caparray.toml hadtick/schematic.py hadtick/block/caparray_timing.py
	$(PYTHON) -m hadtick.schematic --kit $(KIT) caparray_timing

# Generated from the comparator pair's device table
xschem/$(KIT)/diffpair_cmp.sch xschem/$(KIT)/diffpair_cmp.sym &: hadtick/sizing/$(KIT)_diffpair.toml hadtick/schematic.py hadtick/block/diffpair_cmp.py
	$(PYTHON) -m hadtick.schematic --kit $(KIT) diffpair_cmp

# Generated from the mirror table
xschem/$(KIT)/mirror_tree.sch xschem/$(KIT)/mirror_tree.sym &: hadtick/sizing/$(KIT)_mirror.toml hadtick/schematic.py hadtick/block/mirror_tree.py hadtick/layout/patterns.py
	$(PYTHON) -m hadtick.schematic --kit $(KIT) mirror_tree

# xschem can exit 1 without a netlist where ~/.xschem is missing, so the folder is made first.
# It reports a missing symbol only as a comment in the netlist, so the netlist is checked before
# it is kept.
build/netlist/$(KIT)/%.spice: xschem/$(KIT)/%.sch xschem/$(KIT)/%.sym xschem/$(KIT)/xschemrc
	mkdir -p "$(HOME)/.xschem" $(@D)
	rm -f $@
	$(XSCHEM) -q -x -n -s -r --rcfile $(abspath xschem/$(KIT)/xschemrc) \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) </dev/null || { rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: xschem wrote no netlist" >&2; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: unresolved symbols" >&2; rm -f $@; exit 1; }
