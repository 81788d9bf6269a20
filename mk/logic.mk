# Trim logic: co-simulation object and the trim bench

# Keep "all" as the default goal, since this fragment is read before it.
ifeq ($(.DEFAULT_GOAL),)
.DEFAULT_GOAL := all
endif

LOGIC_SOURCES := rtl/coqlo_trim.sv rtl/coqlo_trim_cosim.sv
LOGIC_OBJECT := build/logic/coqlo_trim_cosim.vvp

.PHONY: logic trim

logic: $(LOGIC_OBJECT)

$(LOGIC_OBJECT): $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s coqlo_trim_cosim -o $@ $(LOGIC_SOURCES)

trim: netlist logic
	signoff sim signoff/coqlo.toml trim --corner $(CORNER) --at vref_err=$(VREF_ERR)
