# Each block's shortest bench at the crossings of the specification's ranges, outside CI

CROSSINGS := ff_hot_low,ss_hot_high,ff_cold_low,ss_low_rc,ff_high_rc,sf,fs
CROSSING_BENCHES := osc startup dac loop comp igen

.PHONY: crossings

crossings: netlist layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/coqlo_crossings.toml $$bench --corner $(CROSSINGS) > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E '^row' build/crossings/$$bench.log; \
	done; exit $$status
