# Coqlo datasheet

Coqlo is a 100 kHz relaxation-oscillator hard macro for the wake-up timebase of a sensor chip, in SKY130 at 1.8 V. A current set by a 6-bit unary string of 2.85 um poly segments charges a MIM capacitor from zero up to the 0.6 V reference. When the ramp crosses it, a comparator fires a latched discharge pulse of fixed RC length, and a divide-by-two flip-flop makes a 50% clock out of the pulses. The string carries the 1:32 pair's PTAT voltage on top of VREF06, and an NMOS in deep triode at its foot trims the balance against the poly's temperature coefficient. The code is found once at production test by the trim logic, which counts a 16 MHz clock over four output periods and binary-searches the string.

Every figure below names its run and its source. "Transistors, core extracted" means the whole macro in ngspice with the drawn core (OTA, string, mirror and comparator) from its extracted layout and the other leaves from their schematics with junction areas and estimated wire loads. "Model" means the period model of coqlo/model.py with parameters from its block runs. Each figure is given at the three sign-off corners unless it says otherwise:

| Corner | Process | R and C | VDD | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.8 V | 27 C |
| ss | ss | high | 1.62 V | -40 C |
| ff | ff | low | 1.98 V | 105 C |

## Pins

The IP is two blocks placed side by side: the analog macro coqlo_osc and the trim logic coqlo_trim.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF12 | input | 1.2 V from the chip's reference. It drives gates in the bias and the OTA, and the sources of two 1/0.5 um PMOS switches, one that presets the OTA's output while EN is low and one that ties Ron's gate to it while EN is high. It loads its source with 0.07 pF at 10 kHz. Its kick stays under 0.04 mV from 2, 25 or 125 kOhm at every corner, which is the simulator's own resolution there |
| VREF06 | input | 0.6 V tap of the same reference. It drives the OTA's input gates and a 30 x 30 um MIM to VSS, and through 1 MOhm of poly the comparator's reference input with its own 3.6 pF of MIM. It carries gates and MIM only, no diffusion, and loads its source with 7.5 pF at 10 kHz and 4.2 pF at 1 MHz (tt). Each discharge kicks it by 0.27 mV peak to peak from a 25 kOhm source and by 0.41 mV from 125 kOhm at tt, and by at most 0.36 and 0.53 mV at ff |
| EN | input | high to run; low turns the bias off, holds the ramp empty and resets the divider |
| CLK_OUT | output | 100 kHz, 50% duty, rail to rail |
| CLK_TRIM | input | 16 MHz during trim, stopped otherwise |
| RST_N | input | asynchronous reset of the trim logic, active low |
| START | input | a rising edge starts a search, and so does a START that is still high when RST_N is released |
| OVR, OVR_CODE[5:0] | input | forces OVR_CODE onto the string while OVR is high |
| CODE[5:0] | output | the code in use |
| DONE | output | high when a search has ended, until the next START or reset |

The logic drives the macro's one-hot tap selects SEL_C[7:0] and SEL_F[7:0] (code = 8 coarse + fine) and reads CLK_OUT through a two-flop synchroniser. These nets stay inside the IP.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| VREF12, VREF06 error (together) | -2.5 | 0 | +2.5 | % |
| VREF12 source impedance | | 2 | 125 | kOhm |
| VREF06 source impedance | | 25 | 125 | kOhm |
| VREF06 settled before EN | 30 | | | us |
| CLK_TRIM during trim | | 16 | | MHz |
| CLK_OUT load | | 50 fF and one sky130_fd_sc_hd__buf_2 | | |

The benches feed the references from one ideal 1.2 V source offset by the error, VREF12 through 2 kOhm and VREF06 from a 2 x 50 kOhm divider. The comparator sees VREF06 through its input filter, whose time constant is about 4 us, so the pin must be settled 30 us before EN for the first periods to hold their 0.1%. The kick figures above come from the osc deck with the core extracted (pins saved, peak to peak over four settled periods at code 32). Those with the bench's own sources are the rows vref06_kick and vref12_kick of the CI run of 9c05c8b, and the others come from the same deck run through sim/coqlo_sim.toml with `--at ref06_ohms=... --at ref12_ohms=...`. The loads come from the pins deck (benches/pins.sp). Both ran on the tree of commit 848a9e9 outside CI, whose circuits 9c05c8b keeps.

## Trim procedure

The macro is trimmed once at 27 C and 1.8 V, on the reference it will run from.

1. Power up with RST_N low, then release it. CODE holds 32 and DONE is low.
2. Raise EN and wait at least 25 us, so that the first full period has passed.
3. Run CLK_TRIM at 16 MHz with OVR low.
4. Give START a rising edge. For bits 5 down to 0 the logic waits one output period, counts CLK_TRIM over four periods and keeps the bit when the count is above 640. Of the last kept and the last dropped trial it holds the code whose count is nearer 640, and raises DONE. A search takes about 350 us.
5. Read CODE[5:0] once DONE is high and store it (fuses or non-volatile memory of the chip).
6. Stop CLK_TRIM. On every later power-up, drive the stored code onto OVR_CODE and hold OVR high. OVR takes effect at once and needs no clock.

A new START restarts the search at any time. RST_N low returns the logic to code 32 with DONE low. A START still high at the release of RST_N starts a new search.

## Code range and frequency per code

A higher code selects a shorter string and a higher frequency. The 63 segments are geometric, so every step is about 0.87% at every code.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Frequency at code 32, 27 C, 1.8 V | 98.87 kHz | | | transistors, core extracted, CI run of 9c05c8b |
| Smallest and largest step of the charging current | 0.871%, 0.872% | 0.871%, 0.874% | 0.858%, 0.866% | transistors, core extracted, CI run of 9c05c8b |
| Smallest and largest step over 30 mismatch seeds | | | | 0.853% to 0.886% over the three corners, transistors, core extracted, CI run of 9c05c8b |
| Range above and below code 32 | +30.9%, -24.2% | +30.9%, -24.3% | +30.6%, -24.1% | transistors, core extracted, CI run of 9c05c8b |
| Code held by the trim (reference at -2.5% and +2.5%) | 33 to 34 | 61 to 62 | 2 to 3 | transistors, core extracted, CI run of 9c05c8b |

The frequency for every code at each corner is printed by `python -m coqlo.model sweep --codes 0:63`.

### Production spread

At one R and C, going from ss to ff devices moves the frequency by -0.13% at code 63 with high R and C, and by -0.27% and -0.12% at codes 0 and 63 with low R and C (osc bench, core extracted, tree of commit 9c05c8b). Code 0 with high R and C was not measured, because the osc window held no third rising edge there. At the four extremes of ss and ff devices against R and C at 27 C and 1.8 V (each with high and with low R and C) the trim bench holds codes 1 to 62 with the reference at either sign, each within 0.39% and with at least one code to spare at the end it approaches (doc/crossings.md, trim bench on the extracted core, tree of commit 9c05c8b, outside CI). The skewed corners move the frequency further. With sf devices and high R and C the trim reaches code 63, and with fs devices and low R and C code 0, with no code to spare at that end.

![Frequency against code](codes.png)

## Residual error after trim

The trim bench runs the logic in d_cosim against the whole macro with the 16 MHz clock and reads the frequency at the code it holds. The error is half a step (0.44%) plus one count (0.16%) at worst by design.

| Reference error | tt | ss | ff |
|---|---|---|---|
| -2.5% | +0.07% | +0.10% | +0.37% |
| +2.5% | +0.13% | +0.19% | +0.39% |

Limit: within 0.75% at every corner. Transistors, core extracted, CI run of 9c05c8b.

![Trim error](trim.png)

## Drift

The drift bench trims at 27 C and 1.8 V by the logic's own search, then runs the whole macro at that code at -40, 27 and 105 C and 1.62, 1.8 and 1.98 V of the corner's process.

| Figure | tt | ss | ff |
|---|---|---|---|
| Highest drift | +0.00% | +0.04% | +0.44% (105 C, 1.62 V) |
| Lowest drift | -0.24% (105 C, 1.62 V) | -0.31% (-40 C, 1.62 V) | -0.18% |
| Supply span, 1.62 to 1.98 V | 0.06% | 0.20% | 0.19% |

Limit: within 2.5% (stretch aim 1%). Transistors, core extracted, CI run of 9c05c8b.

![Frequency against temperature](drift.png)

## Trim yield

Local mismatch moves a die's frequency before trim. The model bench measures it by 30 seeded block runs at each corner: the charging current's sigma at the trimmed code, the sigma of each string step, and the sigma of the comparator and shaper delay. The model then draws 1000 dies, each with its own current scale, step errors and delay, runs the logic's search on each (with a random clock phase in every count) and counts the dies held within 0.75%.

| Corner | Current sigma | Step sigma | Delay sigma | Yield, reference -2.5% | Yield, reference +2.5% | Worst error |
|---|---|---|---|---|---|---|
| tt | 0.56% | 0.002% | 8.9 ns | 100% | 100% | 0.50% |
| ss | 0.57% | 0.002% | 8.8 ns | 100% | 100% | 0.48% |
| ff | 0.55% | 0.002% | 9.0 ns | 100% | 100% | 0.51% |
| ss_high_27 | 0.57% | 0.002% | 8.8 ns | 100% | 100% | 0.48% |
| ss_low_27 | 0.60% | 0.002% | 8.9 ns | 100% | 100% | 0.51% |
| ff_high_27 | 0.53% | 0.002% | 8.8 ns | 100% | 100% | 0.48% |
| ff_low_27 | 0.55% | 0.002% | 9.0 ns | 100% | 100% | 0.51% |

The last four rows are the extremes of ss and ff devices against R and C at 27 C and 1.8 V, where the yield is printed and not bound.

Model, parameters from the model bench of the CI run of 9c05c8b (sign-off corners) and from the same bench at the extremes on the same tree outside CI (`signoff sim crossings/coqlo_crossings.toml model`). The ss and ff corners share their devices and their R and C with ss_high_27 and ff_low_27, and the model bench runs its own temperatures and supplies, so those pairs agree. The model's trimmed frequency agrees with a whole-core run at the same code within 0.015% (model_agreement, limit 1%), and with osc-bench runs at points where no term was fitted within 0.031% (model_unfitted, limit 0.3%).

## Supply current

11.35 uA at tt, 1.8 V, 27 C, oscillating at code 32, with the trim logic holding its code and its clock stopped (transistors, core extracted, CI run of 9c05c8b; limit 15 uA). The macro draws 11.346 uA of it. The logic's 372 cells, synthesised to sky130_fd_sc_hd and run on the kit's cell netlists in a deck of their own after a reset, leak 3.78 nA from VPWR.

### With EN low

EN low turns the bias off, holds the ramp empty and parks every node, so only leakage is left. The current is taken at a DC operating point with the code pins held at code 32.

| Corner | tt | ss | ff |
|---|---|---|---|
| Supply current, EN low | 0.64 nA | 0.44 nA | 82.8 nA |

Transistors, core extracted, CI run of 9c05c8b (row disabled_current, at most 100 nA, the IP's own limit). At ff and 105 C the rest is mostly the comparator's tail through its NMOS load (36.8 nA), the divider (18.6 nA) and the shaper (15.0 nA). The reference pins take under 1 nA.

## Start-up

The first full output period ends within 21.7 us of EN rising, at the code nearest 100 kHz (ss; 20.4 us at tt and 18.9 us at ff; limit 25 us). The shortest CLK_OUT high or low time from the first rising edge on is 4.9 us, so no runt reaches the load. Transistors, core extracted, CI run of 9c05c8b.

The comparator's tail rises by about 0.6 V as the bias comes up, and its input pair couples that step onto the node behind the input filter, which then lets go of it with a 4 us time constant. The first few ramps are therefore long. Taking the discharge pulses from the first one on, the first ramp is 0.53%, 0.76% and 0.98% longer than a settled one at ss, tt and ff, the second 0.14% to 0.21%, the third 0.04% to 0.06%, and from the fourth on they are within 0.02% (osc deck at code 32 with the core extracted, run for 100 us on the tree of commit 848a9e9 outside CI). A CLK_OUT period holds two ramps, so the first period after the first rising edge is at most 0.6% long and the next one under 0.05%.

## Jitter

The cycle jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The jitter bench integrates the .noise of the comparator and of the current generator over the ramp and refers it to time through the ramp's slope. The estimate is 152 ppm rms at tt, 153 ppm at ss and 157 ppm at ff (CI run of 9c05c8b, with the deck on ngspice's sparse solver, because KLU has no noise analysis), against a stretch aim of 50 ppm. The charging current's noise on 4.7 pC per ramp dominates (975 to 1044 ps per ramp against 288 to 524 ps from the comparator). The comparator's share includes the kT/C of its input filter, which took the estimate up from 146 to 149 ppm.

## Comparison

The table sets Coqlo beside the RC oscillator of "Low power consumption, high precision RC oscillator for power monitoring chip" (Application of Electronic Technique, 2022, section 2 and table 1), which uses the same single-comparator period T = 2(t1 + tr + tau) and the same MOS on-resistance compensation of the poly resistor.

| Figure | Coqlo | Reference paper |
|---|---|---|
| Process | SKY130, 130 nm | 0.35 um BCD |
| Frequency | 100 kHz | 11.6 kHz |
| Supply | 1.62 to 1.98 V | 2.5 to 5.5 V |
| Temperature | -40 to 105 C | -40 to 125 C |
| Trim | 6 bits, 0.87% per step, by an on-chip search | 5 bits by fuses, 0.3% per step |
| Frequency error over temperature | -0.32% to +0.43% (worst corner, after trim) | -0.3% to +0.79% of the period |
| Supply sensitivity | 0.56%/V (0.20% over 0.36 V, ss) | 0.31%/V |
| Current | 11.35 uA at 1.8 V (20 uW) | 5.1 uA at most (28.6 uW) |
| Source of the figures | transistors over three process corners, core extracted | Spectre simulation, typical process |

The paper's supply range is wider and its current lower. Coqlo's figures hold at the slow and fast process corners with the extracted core, and its search trims the part at test without fuses.

![The drawn core](core_layout.png)
