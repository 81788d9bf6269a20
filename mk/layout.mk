# Drawn core: Magic layout, then DRC, LVS and extraction through the analog configurations

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout

layout: $(LAYOUTS)

# one script a drawn block, each sourcing layout/paint.tcl
build/layout/coqlo_rdac.gds: xschem/coqlo_rdac.sch

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -n 30 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -n 30 build/layout/$*.log; exit 1; }

# DRC, LVS and extraction of each drawn leaf with its own row, then the core's
# drift, DAC and trim benches on the extracted netlists
DRAWN_CONFIGS := $(DRAWN:%=signoff/%.toml)

.PHONY: pex

pex: netlist logic layout
	@mkdir -p build
	@status=0; for config in $(DRAWN_CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log | tail -n 1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF PASS' || status=1; \
	done; \
	for bench in dac drift trim; do \
	  signoff sim signoff/coqlo.toml $$bench | tee build/pex-$$bench.log | grep -E '^row' || status=1; \
	done; exit $$status
