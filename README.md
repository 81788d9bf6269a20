# Coqlo

Coqlo is a 100 kHz relaxation-oscillator hard macro with production trim, built in SKY130 at 1.8 V. It is the sampling and wake-up timebase of a sensor chip. After one trim at 27 C it is meant to hold 100 kHz within 0.75%, and to drift no more than 2.5% from -40 to 105 C and from 1.62 to 1.98 V.

A current generator charges a MIM capacitor from zero up to the 0.6 V reference. When the ramp reaches it, the comparator fires the discharge switch through a shaper, and a divide-by-two flip-flop turns the discharge pulses into a 50% clock. The charging current is set by a 6-bit unary string of res_high_po segments, and the trim logic finds the code at production test by counting a 16 MHz clock over four output periods. The segments are 2.85 um wide because the kit moves a poly resistor's width with the MOS corner's poly CD. On 0.69 um segments that moved the frequency by about 2.5% between ss and ff devices at one R and C. On 2.85 um segments the shift between ss and ff devices is a tenth of that at the codes where it was measured (Results below), and the skewed corners, sf and fs devices, move it further (Trim below).

```
 VREF12 --+--> bias ----> OTA (1:N weak-inversion pair) --> follower --+
          |                 ^                                          |
          |                 +-------- string R0 + Ron <----------------+
          |                           (63 segments, 64 taps)           |
          |                                 ^                          v
          |                  SEL_C, SEL_F --+                   cascode mirror
          |                                                            |
 VREF06 --+-------------------------> comparator <----- ramp (MIM) <---+
                                          |              ^
                                          v              | discharge
                                   shaper and hold ------+
                                          |
                                          v
                                 divide by two ------------------> CLK_OUT
```

The string carries the ratioed pair's dVgs on top of VREF06, which rises with temperature and cancels the positive temperature coefficient of the poly resistor. Ron, an nfet_01v8 in deep triode with its gate on VREF12, sits at the ground end of the string and trims that balance.

Each discharge pulse starts when the comparator fires and ends when an RC timer in the shaper expires. A latch holds the pulse, so the comparator's release after the discharge stays out of the period, and the timer starts at the firing edge (the pulse lasts about 210 ns at tt). The timer ends at a low-Vt inverter whose threshold is the same share of VDD over the supply range, so the pulse lasts a fixed share of RC at any supply. While the ramp is held, the comparator's 6 uA tail recharges the charge that the ramp's 0.6 V step coupled through the input pair, so the next ramp starts at its own slope.

![The drawn core](doc/core_layout.png)

The drawn core, from left: the trim string with its switches and buffers, the OTA with its two MIM capacitors, the comparator, and the mirror (rendered from build/layout by doc/plot_layout.py).

## Ports

The IP is the analog macro coqlo_osc and the trim logic coqlo_trim, placed side by side.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF12 | input | 1.2 V from the chip's reference, gates and two switch sources; its load and kick are in the datasheet's pin table |
| VREF06 | input | 0.6 V tap of the same reference, gates and MIM only, one input behind the comparator's 1 MOhm filter; its load and kick are in the datasheet's pin table |
| EN | input | high to run; low turns the bias off, holds the ramp empty and resets the divider |
| CLK_OUT | output | 100 kHz, 50% duty |
| CLK_TRIM | input | 16 MHz during production trim, stopped otherwise |
| RST_N | input | asynchronous reset of the trim logic, active low |
| START | input | a rising edge starts a search, and so does a START that is still high when RST_N is released |
| OVR, OVR_CODE[5:0] | input | pin override of the code |
| CODE[5:0], DONE | output | the code in use, and the end of a search |

Between the two, the logic drives the macro's one-hot tap selects SEL_C[7:0] and SEL_F[7:0] and reads CLK_OUT through a two-flop synchroniser. A higher code selects a shorter string and a higher frequency.

## Trim

With EN high and CLK_TRIM running, a rising edge on START begins the search. For each of bits 5 down to 0 the logic waits one output period, counts CLK_TRIM over four periods and keeps the bit when the count is above 640, which means the oscillator is slow. Of the last kept and the last dropped trial it holds the one whose count is nearer 640, and raises DONE. When no bit was kept, a seventh trial counts code 0. A search takes about 350 us. OVR puts OVR_CODE on the decoders at any time, so a code stored elsewhere can be forced after power-up.

Code 32 sits about 1.4 codes below 100 kHz at typical (98.87 kHz in the osc bench at tt, CI run of commit 9c05c8b). This puts 100 kHz one to three codes from the end of the range at each of the four extremes of ss and ff devices against R and C at 27 C and 1.8 V, where the trim bench holds codes 1 to 62 (doc/crossings.md, tree of commit 9c05c8b). The skewed corners move the frequency further. With sf devices and high R and C the trim reaches code 63, and with fs devices and low R and C code 0, with no code to spare at that end. Over the sign-off corners the trim uses codes 2 to 62, and one code moves the frequency by about 0.87%.

## Results

The figures below come from the whole sign-off run that `.ci/run` made on a clean clone of commit 9c05c8b on 2026-12-25 with an empty HOME (verdict SIGNOFF PASS for coqlo and for each drawn leaf, exit 0). The drawn core (coqlo_ota, coqlo_rdac, coqlo_mirror, coqlo_comp) is simulated from its extracted layout, capacitance only, and the other leaves from their schematics with junction areas and estimated wire loads; signoff labels such mixed runs "schematic". Each row is judged at tt, ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 105 C, low R and C) unless its limit names one corner. The datasheet (doc/datasheet.md) gives the same figures for a chip team, with the trim procedure and plots.

| Row | Limit | Worst, corner | Status |
|---|---|---|---|
| Mid-code frequency (main_typical) | 95 to 105 kHz at tt | 98.87 kHz | met |
| Duty cycle at mid-code (main_corners) | 49 to 51% | 50.003% (ff) | met |
| Trimmed frequency error, reference at -2.5% and +2.5% (trim_freq) | within 0.75% | +0.39% (ff, +2.5%), codes 2 to 62 | met |
| Drift at the trimmed code, highest (drift_high) | at most 2.5% | +0.44% (ff) | met |
| Drift at the trimmed code, lowest (drift_low) | at least -2.5% | -0.31% (ss) | met |
| DAC step, smallest and largest (dac_step_min, dac_step_max) | 0.25% to 0.9% | 0.858% (ff), 0.874% (ss) | met |
| DAC step over 30 seeds at each corner (dac_step_min_mc, dac_step_max_mc) | 0.25% to 0.9% | 0.853% (ff), 0.886% (ss) | met |
| DAC range above and below mid-code (dac_range_up, dac_range_down) | at least 15% | +30.6%, -24.1% (ff) | met |
| Comparator offset sigma, 30 samples (comp_offset) | at most 2 mV | 1.10 mV (tt) | met |
| Charging-current drift, worst of 30 samples (igen_drift_high, igen_drift_low) | within 2% | +0.48%, -0.83% (tt) | met |
| Supply current (supply_current) | at most 15 uA at tt | 11.35 uA, of which 3.8 nA is the trim logic's leakage | met |
| Supply current with EN low (disabled_current, the IP's own row) | at most 100 nA | 82.8 nA (ff) | met |
| First full period after EN (first_period) | at most 25 us | 21.72 us (ss) | met |
| Loop phase margin, codes 0, 32, 63 (loop_phase_margin) | at least 60 deg | 65.0 deg (ff) | met |
| Shortest CLK_OUT half period (clock_min_half, startup_min_half) | at least 2 us | 3.91 us, 4.91 us (ff) | met |
| Model's trimmed frequency against the transistors' (model_agreement) | within 1% | -0.015% (ff), codes 33, 61, 2 | met |
| Model against osc runs where nothing was fitted (model_unfitted) | within 0.3% | 0.031% (ff) | met |
| Failed checks of the logic testbench (logic_bench) | 0 | 0 of 234 | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | met |
| Routing, DRC and antenna violations of the logic (flow_violations) | 0 | 0 | met |
| Worst setup and hold slack of the logic, 5% derate (flow_setup_slack, flow_hold_slack) | at least 0 | 34.22 ns (slow), 0.0995 ns (fast) | met |
| Drift, stretch (drift_high_stretch, drift_low_stretch) | within 1% | +0.44% (ff), -0.31% (ss) | met (stretch) |
| Kick on VREF06 from 25 kOhm, peak to peak (vref06_kick, the IP's own row) | at most 1 mV | 0.36 mV (ff) | met |
| Kick on VREF12 from 2 kOhm, peak to peak (vref12_kick, the IP's own row) | at most 1 mV | 0.029 mV (ff) | met |
| Cycle jitter, .noise estimate, stretch (cycle_jitter) | at most 50 ppm | 156.5 ppm (ff) | missed (stretch) |

Each drawn leaf passes DRC (Magic and the kit's KLayout deck), LVS and its own row on the extracted cell in the same run: rdac_step_max, ota_dvgs, mirror_error and comp_offset_sys. All four planted faults were caught: fault-loop-cap misses loop_phase_margin, fault-mirror-width misses main_typical, fault-logic-neighbour fails logic_bench, and fault-layout-via fails the comparator's LVS. With the mirror-width fault applied (output side 88 um wide against 80), the osc bench gives 108.12 kHz at mid-code in the same run. Its effect on the model's current was measured on the earlier 50 um mirror (1.0018 to 1.1029 uA at mid-code, model bench at tt on a patched copy of commit 0c0295d) and was not measured again on the 80 um one.

The model (coqlo/model.py) builds the period as T = 2(t1 + tau + tr) with t1 = C (VREF06 + offset(I) - restart) / I and offset(I) = offset0 + k C / I, because a slower ramp trips the comparator later. The current per code comes from the current generator at DC, every code at 27 C and 1.8 V and every ninth code elsewhere. C, the comparator's offset and delay and the pulse come from a block run of the ramp, comparator and shaper charged by the current generator, at codes 2, 32 and 61 at -40, 27 and 105 C, and at the trimmed code at 1.62 and 1.98 V. Its trimmed code is the one the logic's own rule picks (33 at tt, 61 at ss, 2 at ff). There its frequency agrees within 0.015% with a whole-core run, read on the sixth cycle after the first discharge so that the comparator's input filter has settled (model_agreement), and it agrees within 0.031% with separate osc-bench runs at points that no term was fitted on: code 63, the lowest code that oscillates in the osc window, and the trimmed code less 8 at -40 and 105 C (model_unfitted, limit 0.3%). Thirty seeded runs give the charging current's sigma (0.55% to 0.57%), each string step's own sigma (0.002% of the current) and the delay's sigma (8.8 to 9.0 ns). Over 1000 draws of all three per corner and reference offset, the sweep prints the share of dies that trim within 0.75%, at the sign-off corners and at the four extremes. These figures come from the model bench of the CI run of commit 9c05c8b, and coqlo/params holds the parameters of that run, with those of the four extremes from the same bench run through crossings/coqlo_crossings.toml on the same tree outside CI.

The charging current's sigma at the trimmed code is 0.56% with the core extracted (model bench, 30 seeds, tt, same run), and going from ss to ff devices at one R and C moves the frequency by 0.27% or less at the codes where it was measured (osc bench at codes 0 and 63 at the four extremes of ss and ff devices against R and C, core extracted, tree of commit 9c05c8b outside CI; code 0 with high R and C was not measured). Over 1.62 to 1.98 V the trimmed frequency moves by at most 0.06% at tt, 0.19% at ff and 0.20% at ss (drift bench, supply_span_pct).

The reference pins are quiet since the comparator takes INN through its own filter (1 MOhm of poly and 3.6 pF of MIM): VREF06 moves by 0.21 to 0.36 mV peak to peak at each discharge from the bench's 25 kOhm source, against 54.9 mV before (design review, finding P6). The filter's resistor adds kT/C at the comparator's input, which took the jitter estimate from 146.4 to 148.6 ppm (CI run of 794d324) to 151.9 to 156.5 ppm.

The whole run took 37 minutes 8 seconds on 8 cores and 267 CPU-minutes (user and system time of `.ci/run` and everything it started, from /usr/bin/time), against the aim of 30 minutes and 200 CPU-minutes, which two earlier runs of nearly the same work met (20 minutes 50 seconds and 146 CPU-minutes for commit 37a67c3). Later runs of the same circuits and decks took 30 minutes 24 seconds and 216 CPU-minutes (commit c53c19c), and 28 minutes 28 seconds and 202 CPU-minutes (commit cf0ac7d). signoff/pending (ci-budget) gives the runs and what is known of the spread.

signoff/pending lists every part that is not built yet and every figure that is not met, with its reason.

## Getting started

The flow needs ngspice with XSPICE and d_cosim, Icarus Verilog, xschem, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow when unset), Magic, Netgen, KLayout, the SKY130 PDK under $PDK_ROOT (sky130A), Python 3.11 or later with numpy, scipy and pytest (matplotlib only for the plots), and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the Python packages and the few system packages it needs, then runs the test command below.

| Command | What it does |
|---|---|
| `make netlist` | netlists the leaf schematics in xschem/ to cells/, after writing the string's schematic with xschem/gen_rdac.py |
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | runs the whole macro on transistors at code 32 and prints frequency (freq_khz), duty cycle (duty_pct) and supply current (idd_ua) |
| `make trim CORNER=ff VREF_ERR=+2.5` | runs the trim search in d_cosim against the transistor oscillator and prints the code, DONE, both reference pins and the trimmed frequency |
| `signoff sim sim/coqlo_sim.toml pins --corner tt` | prints the capacitance that each reference pin loads its source with, at 10 kHz and, for VREF06, at 1 MHz (benches/pins.sp) |
| `make mc SEEDS=30` | runs fixed-seed mismatch on the comparator and the current generator, and prints the spread and sigma of each figure, such as the comparator's offset (offset_mv) and the charging current (i_ua) |
| `make layout pex` | draws the core with one Magic script per drawn block in layout/ into build/layout, runs DRC (Magic and the kit's KLayout deck), netgen LVS and extraction with each drawn leaf's own row, then reruns the dac, drift and trim benches on the extracted core |
| `make crossings` | runs the osc, startup, dac, loop, comp and igen benches at the crossings of the specification's ranges, and the osc and trim benches at the four extremes of ss and ff devices against R and C (crossings/coqlo_crossings.toml), outside CI; doc/crossings.md keeps the results |
| `python -m coqlo.model sweep --codes 0:63 --temp -40:105` | prints the model's frequency per code at each corner, the drift at the trimmed code over temperature and supply, and the trim yield over 1000 mismatch draws, from the parameters in coqlo/params |
| `make model-params MODEL_RUN=build/signoff/coqlo` | copies the parameters that the model bench of a sign-off run wrote into coqlo/params (MODEL_CORNERS names the corners) |
| `make model-extremes` | runs the model bench at the four extremes of ss and ff devices against R and C, outside CI, and copies their parameters into coqlo/params |
| `make logic-bench` | runs the trim logic's self-checking testbench around the model's period table and its reset test in Icarus, and prints failures and x_outputs |
| `make flow` | takes the trim logic through the stock OpenROAD flow on sky130hd at 16 MHz into build/flow and prints violations and the worst setup and hold slack at the slow and fast corners with a 5% derate |
| `python3 doc/plot_figures.py --run NAME` | redraws the datasheet's plots from a sign-off run folder and the model's parameters (needs matplotlib) |
| `make test` | builds the netlists, the logic and the layout, runs pytest, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make sim`, `make trim` and `make mc` run the sign-off decks through sim/coqlo_sim.toml, which includes signoff/coqlo.toml and gives the decks bench names of their own (sim, trim_search, mc_comp and mc_igen). No row of the specification names these benches, so the commands judge nothing and print every figure at the corner, supply and temperature asked for (CORNER, VDD and TEMP, by default tt, 1.8 V and 27 C). VDD and TEMP do not follow the corner, so `make sim CORNER=ss` alone runs ss devices at 1.8 V and 27 C. The supply current is the osc deck's own, averaged over the same four periods as the frequency, so the idd deck is not run. Each command keeps its output in build/sim and exits non-zero when ngspice fails, when a measure that other figures rest on finds nothing, or when a figure that the command reports is missing or printed as none. The last check is needed because `signoff sim` exits 0 when a measure that nothing else uses finds nothing. `make test` passes when the verdict is SIGNOFF PASS or SIGNOFF OPEN, the latter meaning that everything that failed is listed in signoff/pending. A whole run took 37 minutes on 8 cores (CI run of 9c05c8b), and earlier runs of nearly the same work took 21 to 40 minutes (signoff/pending, ci-budget).

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem | the leaf schematics, drawn by hand with the reason for each size beside its device |
| xschem/gen_rdac.py | writes xschem/coqlo_rdac.sch, the string and its tap tree, the one schematic typed out by a script |
| spice | hand-written levels above the leaves: coqlo_igen, coqlo_core and the macro coqlo_osc |
| layout | one Magic script for each drawn block (coqlo_ota, coqlo_rdac, coqlo_mirror, coqlo_comp), each built from the kit's device generators, and paint.tcl, the placing and painting primitives they share |
| rtl | the trim logic |
| tb | the trim logic's testbenches, and its d_cosim wrapper with the tester's 16 MHz clock |
| benches | one ngspice deck per row of the specification, and the bench fixtures |
| coqlo | the drift and model command benches, the period model and its measurements |
| coqlo/params | the model's parameters at tt, ss and ff, written by the model bench and copied by `make model-params`; each file names its commit and netlist |
| tests | pytest tests of the Python package, with their inputs and the planted faults' patches in tests/cases |
| signoff | the sign-off configuration (coqlo.toml, kind models), one configuration of kind analog for each drawn leaf, the specification's limits and the pending list |
| crossings | the configuration of the crossing runs, which CI does not run |
| sim | the designer's configuration that make sim, make trim and make mc run, with benches that no row judges |
| doc | the datasheet, the design review, the failures met while building, the crossing results, and the plots with their scripts |
