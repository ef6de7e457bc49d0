# Hadtick build: make setup netlist layout test signoff (KIT=sky130)
KIT ?= sky130
PYTHON ?= python3
CELLS_sky130 := resarray_timing switch_twin switch_swap
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*_$(KIT).toml))

.PHONY: all setup netlist layout test signoff sizing kitlib clean

all: netlist layout

setup:
	$(PYTHON) -m pip install --quiet -e '.[test]'

include mk/netlist.mk

layout:
	$(PYTHON) -m hadtick.prim.resarray --kit $(KIT) --out build/gds/$(KIT)
	$(PYTHON) -m hadtick.prim.switch --kit $(KIT) --out build/gds/$(KIT)
	$(PYTHON) -m hadtick.prim.caparray --kit $(KIT) --out build/gds/$(KIT)
	$(PYTHON) -m hadtick.prim.diffpair --kit $(KIT) --out build/gds/$(KIT)
	$(PYTHON) -m hadtick.prim.mirror --kit $(KIT) --out build/gds/$(KIT)

test:
	$(PYTHON) -m pytest -q

signoff: netlist layout
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "signoff run $$config: exit $$status, $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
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

clean:
	rm -rf build
