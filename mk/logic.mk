# Trim logic: co-simulation object, benches and the OpenROAD flow

# Keep "all" as the default goal, since this fragment is read before it.
ifeq ($(.DEFAULT_GOAL),)
.DEFAULT_GOAL := all
endif

LOGIC_SOURCES := rtl/coqlo_trim.sv tb/coqlo_trim_cosim.sv
LOGIC_OBJECT := build/logic/coqlo_trim_cosim.vvp

.PHONY: logic trim logic-bench flow

logic: $(LOGIC_OBJECT)

$(LOGIC_OBJECT): $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s coqlo_trim_cosim -o $@ $(LOGIC_SOURCES)

trim: netlist logic
	@mkdir -p build/sim
	signoff sim sim/coqlo_sim.toml trim_search --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --at vref_err=$(VREF_ERR) > build/sim/trim.log || { cat build/sim/trim.log; exit 1; }
	@cat build/sim/trim.log
	@sh sim/printed.sh build/sim/trim.log trim_search code done freq_khz vref12_v vref06_v

logic-bench:
	@mkdir -p build/logic/bench
	SIGNOFF_DIR=build/logic/bench $(PYTHON) -m coqlo.logic

flow:
	bash flow/run.sh
