# Hadtick build: make setup netlist layout test signoff (KIT=sky130)
KIT ?= sky130
PYTHON ?= python3
CELLS_sky130 := resarray_timing switch_twin switch_swap
CELLS_sg13g2 := resarray_timing
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*_$(KIT).toml))

.PHONY: all setup netlist layout test signoff sizing kitlib clean

all: netlist layout

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

include mk/netlist.mk

# Layout generators of each kit, in build order
LAYOUT_sky130 := block.timing_array block.switch_cells block.caparray_timing block.diffpair_cmp block.mirror_tree
LAYOUT_sg13g2 := block.timing_array

layout:
	@test -n "$(LAYOUT_$(KIT))" || { echo "no layout generators for KIT=$(KIT)" >&2; exit 1; }
	@for module in $(LAYOUT_$(KIT)); do \
	  echo "$(PYTHON) -m hadtick.$$module --kit $(KIT) --out build/gds/$(KIT)"; \
	  $(PYTHON) -m hadtick.$$module --kit $(KIT) --out build/gds/$(KIT) || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q

signoff: netlist layout
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "signoff run $$config: exit $$status, $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

sizing: netlist
	$(PYTHON) -m hadtick.sizing.rtc --kit $(KIT)
	$(PYTHON) -m hadtick.sizing.resmix --kit $(KIT)
	$(PYTHON) -m hadtick.sizing.period --kit $(KIT)
	$(PYTHON) -m hadtick.sizing.switch --kit $(KIT)
	$(PYTHON) -m hadtick.sizing.diffpair --kit $(KIT)
	$(PYTHON) -m hadtick.sizing.mirror --kit $(KIT)
	$(PYTHON) -m hadtick.sizing.headroom --kit $(KIT)

# The drift bench on the kit's libs.tech/ngspice library, which applies the stated coefficients
kitlib: netlist layout
	signoff extract signoff/prims_$(KIT).toml resarray_timing
	$(PYTHON) -m hadtick.kitlib --kit $(KIT) --config signoff/prims_$(KIT).toml --bench resarray_tc --cell resarray_timing

# The kit's KLayout LVS on the cells already built, one run folder each in build/lvs-klayout
.PHONY: lvs-klayout
lvs-klayout:
	@[ "$(KIT)" = sg13g2 ] || { echo "lvs-klayout runs the SG13G2 deck only, not KIT=$(KIT)" >&2; exit 1; }
	$(PYTHON) -m hadtick.check.klayout_lvs $(CELLS_sg13g2)

clean:
	rm -rf build
