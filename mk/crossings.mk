# Each block's shortest bench at the crossings of the specification's ranges, outside CI

CROSSINGS := ff_hot_low,ss_hot_high,ff_cold_low,ss_low_rc,ff_high_rc,sf,fs
CROSSING_BENCHES := osc startup dac loop comp igen
# ss and ff devices against R and C at 27 C and 1.8 V: the trim search at each, reference at -2.5% and +2.5%
EXTREMES := ss_high_27,ss_low_27,ff_high_27,ff_low_27

.PHONY: crossings

# The extremes' osc run misses main_typical, a row held at tt only, so its exit
# status is not used; each of its eight runs must print a frequency instead.

crossings: netlist logic layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/coqlo_crossings.toml $$bench --corner $(CROSSINGS) > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E '^row' build/crossings/$$bench.log; \
	done; \
	signoff sim crossings/coqlo_crossings.toml osc --corner $(EXTREMES) --at code=0,63 > build/crossings/extremes-osc.log 2>&1; \
	test $$(grep -c 'freq_khz=' build/crossings/extremes-osc.log) -eq 8 || status=1; \
	grep -oE '^osc [a-z0-9_]+ code=[0-9.]+|freq_khz=[0-9.]+' build/crossings/extremes-osc.log | paste - -; \
	signoff sim crossings/coqlo_crossings.toml trim --corner $(EXTREMES) > build/crossings/extremes-trim.log 2>&1 || status=1; \
	grep -E '^(row|trim )' build/crossings/extremes-trim.log; \
	exit $$status
