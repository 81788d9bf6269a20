# Trim logic on the kit's cells, for the idd bench's leakage deck

ifeq ($(.DEFAULT_GOAL),)
.DEFAULT_GOAL := all
endif

HD_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
GATES_JSON := build/logic/coqlo_trim.json
GATES_SPICE := build/logic/coqlo_trim.spice

# Keep the probe and power-domain cells out, as the OpenROAD flow does.
HD_DONT_USE := -dont_use *probe* -dont_use *lpflow*

.PHONY: gates

gates: $(GATES_SPICE)

GATES_SCRIPT := read_slang rtl/coqlo_trim.sv; synth -top coqlo_trim -flatten; \
  dfflibmap -liberty $(HD_LIBERTY) $(HD_DONT_USE); abc -liberty $(HD_LIBERTY) $(HD_DONT_USE); opt_clean -purge; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; setundef -zero; opt_clean -purge; \
  tee -o build/logic/coqlo_trim.stat stat -liberty $(HD_LIBERTY); write_json $(GATES_JSON)

$(GATES_JSON): rtl/coqlo_trim.sv mk/gates.mk
	@mkdir -p $(@D)
	yosys -q -l build/logic/yosys.log -p '$(GATES_SCRIPT)'

$(GATES_SPICE): $(GATES_JSON) coqlo/leakage.py
	$(PYTHON) -m coqlo.leakage netlist $< $(HD_SPICE) $@
