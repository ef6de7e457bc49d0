# Hadtick build: make setup netlist layout test (KIT=sky130 or sg13g2), make signoff (every kit in KITS)
KIT ?= sky130
KITS ?= sky130 sg13g2
PYTHON ?= python3
CELLS_sky130 := resarray_timing switch_twin switch_swap
CELLS_sg13g2 := resarray_timing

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

signoff:
	@for kit in $(KITS); do \
	  $(MAKE) --no-print-directory netlist layout KIT=$$kit || exit 1; \
	  for config in $$(ls signoff/*_$$kit.toml | grep -v '\.limits\.toml$$'); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "signoff run $$config: exit $$status, $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	  done; \
	done

# Sizing modules by kit; SKY130's switch, pair, mirror and headroom modules read the netlists
SIZING_sky130 := rtc resmix period switch diffpair mirror headroom
SIZING_sg13g2 := rtc resmix period
SIZING_NEEDS_sky130 := netlist

sizing: $(SIZING_NEEDS_$(KIT))
	@test -n "$(SIZING_$(KIT))" || { echo "make sizing: no sizing modules for KIT=$(KIT)" >&2; exit 1; }
	@for module in $(SIZING_$(KIT)); do \
	  echo "$(PYTHON) -m hadtick.sizing.$$module --kit $(KIT)"; \
	  $(PYTHON) -m hadtick.sizing.$$module --kit $(KIT) || exit $$?; \
	done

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
