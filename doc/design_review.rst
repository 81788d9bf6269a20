Design review
=============

The plan was reviewed before any design work by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run). Two changes came from reading the kit's model cards before the review, and eight findings came from the review itself. Each row gives the failing case, its severity, the fix, and the bench or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A. R0 + Ron cannot be flat
     - res_high_po simulates at +510 ppm/K and the triode nfet at +3900 ppm/K. Both are positive, so a string forced to a flat 0.6 V moves its current by -4.4% to +2.9% from -40 to 105 C.
     - blocking
     - The OTA's input pair is ratioed 1:32 in weak inversion, so the string voltage sits about 0.12 V above VREF06 and rises with temperature. Ron stays at the string's ground end with its gate on VREF12 and trims the balance.
     - igen bench (igen_drift_high, igen_drift_low)
   * - B. A binary string cannot give the range with fine steps
     - The kit's R x C spread (0.766 to 1.269 of typical) needs steps whose relative size differs by the range itself, 0.65% to 1.12%.
     - blocking
     - Unary string of 63 geometric segments of 0.88% each, monotonic by construction.
     - dac bench (dac_step_min, dac_step_max, dac_range_up, dac_range_down)
   * - 1. The reset pulse does not empty the ramp
     - A 2 kOhm discharge switch gives 16 ns on 8.1 pF against a 40 to 60 ns pulse, so the ramp restarts at 15 mV at tt and near 58 mV at 105 C and 1.62 V.
     - major
     - Discharge switch of at most 0.3 kOhm at ss, 105 C, 1.62 V. The osc bench prints the ramp minimum.
     - osc bench (ramp_min_mv), drift bench
   * - 2. The first full period needs three ramps
     - EN resets the divider, so the first period ends with ramp 3. At ss, -40 C, 1.62 V with 8 us of settling that is 27 us.
     - major
     - The follower gate is parked at VREF12 while EN is low, so the loop settles within a few microseconds. The startup bench first picks the code nearest 100 kHz.
     - startup bench (first_period)
   * - 3. The trim range runs out at ff
     - At ff with the reference at -2.5%, code 0 gives 0.758 of the mid-code current against 0.748 needed, so the best code is +1.27% off.
     - major
     - Code 32 is placed 1.5 codes slow (98.7 kHz at tt) with the mid-code loop resistance near 720 kOhm.
     - trim bench (trim_freq), dac bench
   * - 4. The search never counts code 0
     - When every trial is fast the result is code 0, which no trial counted, and the neighbour rule can keep code 1.
     - major
     - The logic keeps the counts of the last kept and last dropped trial, counts code 0 in a seventh trial when no bit was kept, and never steps past 63.
     - trim bench; the logic's own bench is still open
   * - 5. The bench divider moves the offset it applies
     - A divider behind the 2 kOhm source draws 12 uA and drops 24 mV, so VREF12 sits 2% low.
     - minor
     - VREF12 comes from the ideal source through 2 kOhm and VREF06 from a divider on the ideal side. The trim bench prints both pins.
     - trim bench (vref12_v, vref06_v)
   * - 6. Mismatch in the charging path drifts with temperature
     - A 40/1 lvt mirror device has 2.4 mV of sigma(dVth), about 5% of current, and gm/I grows by 15 to 29% at -40 C, so the worst of 30 samples lands near -2.2%.
     - major
     - Mirror devices of 100 um^2 (pfet_01v8_lvt 20/5).
     - igen bench, 30 samples
   * - 7. The crossing runs leave out ff, 105 C, 1.62 V
     - The plan's list had no fast and hot run at low supply.
     - minor
     - It is first in the list of crossings.
     - crossing runs, not yet made
   * - 8. Neither stretch row is reachable as planned
     - At 105 C and 1.62 V the poly bow and the delay move add to about -1.4% against 1%. The current noise on 4.86 pC per ramp gives 100 to 190 ppm of cycle jitter against 50 ppm.
     - stretch only
     - None. Both rows stay printed as unmet.
     - drift bench, jitter bench (cycle_jitter)

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists and run at the three corners, the crossings and under 100 mismatch seeds, all on the schematic. Each finding below was mended before the core was drawn, or stays listed with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a. Supply cliff at cold
     - ss, code 60, -40 C: 97.82 kHz at 1.62 V against 98.90 at 1.80 V, which alone set drift_low at -2.16%.
     - major
     - The bias diode pair is low-Vt, so Mref stays saturated down to 1.57 V. The tap and line switches are low-Vt. The OTA's load is 4/8, so FB moves less with VDD. At ss, -40 C the frequency is now 0.3% lower at 1.62 V than at 1.8 V (scratch osc runs, code 60: 99.84 against 100.14 kHz), against 1.1% before. The 0.2% aim down to 1.57 V is not met, and the residue is mostly the hold's supply term at that corner.
     - drift bench (drift_low), crossings
   * - b. Supply slope at the top
     - tt, code 34: 100.35 kHz at 1.8 V and 99.63 at 1.98 V, because the hold ended at an inverter threshold that follows VDD.
     - major
     - An RC hold ending at a low-Vt inverter near VDD/2 lasts a fixed share of RC at any VDD. The comparator's tail is 6 uA so the ramp no longer starts fast after the hold. At tt the frequency now moves by 0.12% over 1.62 to 1.98 V, at ff by under 0.1%, and at ss, -40 C by 0.43% (scratch osc runs).
     - drift bench, which prints its nine frequencies
   * - c. Charging-current mismatch
     - 1.8% sigma of the charging current at mid-code (100 seeds, tt), against about 3.4% of spare trim range at ff and ss.
     - major
     - Mirror main devices of 625 um^2 (50/12.5) and cascodes of 50/2, same W/L as before, so the same headroom. 0.79% sigma on the schematic, 0.89% with the core extracted (igen bench, 30 seeds). `make mc` prints i_ua's sigma.
     - igen bench with samples
   * - d. Runt output pulses
     - startup at ff, -40 C, 1.62 V with a 20 ns maximum step: two 27 ns pulses on CLK_OUT, 166 kHz read, code 0 picked.
     - major
     - Not a race in the divider but a latch flip between time points (see the design failures). Whole-macro benches run with a 5 ns maximum step, and the shortest half period is a figure.
     - rows clock_min_half and startup_min_half (2 us at least)
   * - e. The shaper's hold node with EN low
     - VBN is off while EN is low, so the hold node floated and the first pulse after EN was undefined.
     - minor
     - The hold node is parked at VDD while EN is low, so the pulse is held on and the ramp empty. After EN the pulse ends one hold later, and the first real pulse starts from the same filled node as every other.
     - startup bench (first_period, startup_min_half)
   * - f. DAC step margin
     - dac_step_max 0.884% at ss against 0.9%.
     - minor
     - The string is drawn with the series link running through each tap and the tap wire carrying no string current. 0.882% at most on the extracted string (coqlo_rdac configuration), 0.890% with wire resistance in a scratch extraction, most of which is contact resistance counted twice.
     - dac bench on the extracted core, row rdac_step_max
   * - g. make sim at other corners
     - make sim CORNER=ss exits 1 because main_typical is judged at tt only.
     - minor
     - Not mended. signoff sim exits 1 whenever a printed row is missed at the corner it ran, and the project does not reinterpret its verdict. Listed as pending.
     - none

Review of the changed plan
--------------------------

The mends above changed the bias devices, the switch type, the OTA load, the mirror, the comparator and the hold, so the changed plan was reviewed again against the specification by a reviewer who had no part in it. The review came after the changes were built, not before. It ran about 40 whole-macro transients and the loop and dac benches on the schematic at the corners and crossings. Its figures are from the schematic; ours in the results are from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. The comparator's release time is in the period
     - The RC timer starts when the comparator returns low. After the discharge the tail falls below MN3's trip point, so the comparator stays high for 24, 48 and 85 ns at -40, 27 and 105 C (tt), and 61 of the 70 ns that the dead time moves over temperature are this release. Worst drift on the schematic -1.20% (ss, 105 C, 1.62 V).
     - major
     - Not mended in this change, which kept about 1.5% of margin on the binding drift rows with the core extracted. Mended afterwards by a latch that starts the hold when the comparator fires (see the review of the shaper change below).
     - drift bench
   * - R2. The trim range runs out at a crossing
     - ff devices with high R and C need about +33% of current at mid-code against +31% of string. Ss devices with low R and C keep about one code at the fast end. The dead time spreads from 205 to 371 ns over those crossings.
     - major
     - Listed at first. Code 32 was moved 2 codes faster so that both binding corners keep about 3% of spare range. Mending R1 (the shaper change below) narrowed the dead-time spread, and the crossing now gives 78.1 kHz at mid-code and trims at code 60 (startup bench at the crossings).
     - make crossings, trim bench
   * - R3. The model's period equation has no release term
     - T = 2(t1 + tr + tau) leaves out the comparator's release, which is up to 97 ns of 5058 (ff, 105 C, 1.98 V), so a model without it is up to 1.9% fast against a 1% limit.
     - major
     - For the model's own work: either mend R1 or give the model a block run of the comparator and shaper with the real ramp. Listed with the model.
     - model_agreement, not built
   * - R4. The plan's figures predate the last comparator change
     - Code 32 at tt measured 97.96 kHz on the schematic against the 98.51 kHz that the changed plan quoted.
     - major
     - The ramp's MIM units were resized to 25.9 um after the extracted core showed the same shift, and the results below come from that tree.
     - osc bench (main_typical), trim bench
   * - R5. The hold still follows VDD at ss, -40 C
     - The RC part of the hold is 286.5 ns at 1.62 V and 276.1 ns at 1.98 V, so the frequency moves 0.35% from 1.62 to 1.98 V. Every other corner stays within 0.08%.
     - minor
     - Listed (supply-cold). A threshold from a resistive divider would track VDD at that corner too.
     - drift bench
   * - R6. The shaper draws current while disabled
     - With EN low the hold node is parked at VDD while MN5 and RH pull it down: 1.0 uA at tt and 2.46 uA at ff, 105 C, 1.98 V, which is the whole disabled current of the macro.
     - minor
     - Not mended in this change. Mended afterwards with the shaper change: a switch gated by EN opens RH while EN is low. With EN low the macro now draws 13 nA at tt (1.01 uA before) and 3.8 uA at ff, 105 C, 1.98 V (5.3 uA before), from osc runs with EN held low on the schematic. What draws the 3.8 uA at ff was not broken down. No row of the specification covers the disabled current.
     - none yet
   * - R7. dac_step_max margin
     - 0.8856% at ss devices with low R and C, -40 C, 1.62 V against 0.9%.
     - minor
     - None needed now. The extracted string gives 0.882% at most at the three corners.
     - dac bench, rdac_step_max

Review of the shaper change
---------------------------

Mending R1 and R6 changed the shaper: a latch set by the comparator and reset by the hold, with the hold timed from the firing edge. The changed plan was reviewed against the specification before it was built, by a reviewer who had no part in it. The review ran 20 whole-macro transients of its own netlist of the plan, with the extracted core cells and the hold capacitor at 10 x 10 um, at fixed codes (32 at tt, 59 at ss, 5 at ff). It did not run mismatch, the trim search or the startup bench.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. The worst drift moves to cold and low supply
     - Without the release, ss at -40 C and 1.62 V went from -0.23% to -0.58%, because the hold itself moved 16 ns between 1.62 and 1.98 V there.
     - minor
     - The cause was a discharge switch that followed VDD and an inverter threshold that fell with VDD (see the design failures). The switches moved to the ground end of RH and the inverter's NMOS to 2 um. At ss, -40 C the frequency now moves by 0.23% over 1.62 to 1.98 V (osc runs, schematic). Code 32 was restored with the ramp capacitor, as the review advised, with units of 26.05 um.
     - drift bench (supply_span_pct)
   * - S2. The frequency step is 0.68%, not 1%
     - The latch and the reset path put about 15 ns back into the pulse.
     - minor
     - The ramp units were sized from runs: code 32 gives 100.0 kHz at tt on the schematic.
     - osc bench (main_typical)
   * - S3. The trim range shrinks slightly at ss
     - At 27 C and 1.8 V the new shaper was 0.70% faster than the old at ff, 0.68% at tt and 0.42% at ss, so ss would lose about half a code at the slow end.
     - minor
     - After the final sizing, ss at code 58 is 0.34% slower and ff at code 5 is 0.21% faster than before (osc runs, schematic). The trim bench checks both ends.
     - trim bench (trim_freq)
   * - S4. The plan did not say which node drives the hold's switches
     - If MP5 switched before the pulse had passed the NAND2's threshold, the refill would race the latch and could leave a runt on the discharge line, which the divider counts.
     - minor
     - MP5 and MN5 are driven by the pulse itself. A runt on the discharge line would toggle the divider and show as a short CLK_OUT half period.
     - rows clock_min_half and startup_min_half
   * - S5. Set dominance never comes into play, but the model needs the term
     - The comparator's high time against the pulse was 94 against 202 ns at ff, 105 C, 1.98 V, and 69 against 175 ns with ss devices and low R and C at 105 C, 1.62 V.
     - minor
     - For the model: its hold term is the larger of the hold and the comparator's high time, and it prints the margin.
     - model_agreement, not built
   * - S6. Terms of the period that still move
     - The charge time follows the current and the offset, the delay term holds the comparator, trigger and latch, and the hold follows RH's +510 ppm/K and the inverter's threshold.
     - minor
     - For the model: its hold term comes from a shaper run that includes the latch.
     - model_agreement, not built


Review of the drawn core
------------------------

The drawn core of 2524ed6 was rerun from a clean clone and run with short decks at the MOS x R/C extremes (ss and ff devices, each with high and with low R and C, at 27 C and 1.8 V), with the core extracted where it is drawn. Every locked row passed at the three corners. These findings were built into the core in this change.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1. Trim coverage at the extremes
     - ss devices with low R and C held code 1 with the reference at +2.5%, and ff devices with high R and C held code 62, so a die 1 sigma off in current would not trim there.
     - major
     - P4 and P5 below, and code 32 placed one code faster (loop resistance 717 kOhm at code 32) from osc runs at codes 0 and 63 on the extracted core. Every extreme now holds a code within 0.34% with one to three codes spare, and the sign-off corners hold codes 2 and 3 (ff) and 61 and 62 (ss).
     - trim bench at the extremes (`make crossings`), results in the crossings' record; trim bench in CI
   * - P2. DAC steps under mismatch
     - 17 of 30 seeds at tt had a step above 0.9% (largest 0.911%, 0.913% at ss). A step is one 0.69 um segment of 9 to 17 um, which carries its whole mismatch.
     - major
     - Segments of 2.85 um, 42 to 72 um long, which have a quarter of the mismatch, a fit of the resistor's contacts at two lengths, and a step of 0.87% instead of 0.88%, because one seed gave 0.901% with ss devices and low R and C at -40 C and 1.62 V. The nominal steps lie between 0.858% and 0.874% at the three corners (core extracted).
     - rows dac_step_max_mc and dac_step_min_mc, 30 seeds at tt, ss and ff
   * - P3. The model's check was not independent
     - C, the delay, the offset and the pulse came from the same core runs that the agreement was judged against.
     - major
     - C, the offset, the delay and the pulse from a block run of the ramp, comparator and shaper charged by the current generator at codes 2, 32 and 61, and the core runs at a 5 ns step. The model's error at points that no term was fitted on is at most 0.043% (CI run of eac23e5), and the yield draws each string step's error and a delay sigma from 30 seeds.
     - row model_unfitted
   * - P4. The MOS share of the frequency
     - At one R and C, ss to ff devices moved the frequency by -2.35% at code 63 (high R and C) and -2.49% at code 0 (low R and C), osc bench on the extracted core.
     - major
     - The share bench split it (see below). The poly CD term was 3.2% and the string is now 2.85 um wide.
     - share and osc benches at the extremes
   * - P5. The charging current's mismatch
     - 0.82% to 0.90% sigma over 30 seeds, against 0.6%.
     - major
     - The mirror's main devices from 50/12.5 to 80/20 (same W/L, so the same headroom), the OTA pair from 5/2 units to 10/4 units, and the loop capacitor from 20 x 20 um to 30 x 30 um to keep the phase margin (65.0 deg at ff). The sigma is now 0.56% with the core extracted. The larger gate area on VBP and the slower loop lengthen the first period by about 3 us (21.5 us at ss).
     - igen bench, 30 seeds (`make mc`)

The MOS share
~~~~~~~~~~~~~

The share bench (benches/share.sp, in the crossings' configuration) prints the terms of the charging current at code 32 with R and C held at one corner, and a lone 47.6 kOhm resistor at the old and the new segment width. With high R and C, from ss to ff devices, on the schematic of 2524ed6:

.. list-table::
   :header-rows: 1

   * - Term
     - ss to ff
   * - res_high_po 0.69 um alone (poly CD of the MOS corner)
     - +3.24% of resistance
   * - Whole loop resistance
     - +3.10%
   * - Ron (5.18 to 4.47 kOhm of 805 kOhm)
     - -0.09% of the loop
   * - dVgs of the 1:32 pair (119.25 to 118.32 mV)
     - -0.13% of V_R
   * - Mirror ratio
     - +0.01%
   * - Charging current
     - -3.13%
   * - Comparator, shaper and pulse (frequency less current, osc bench)
     - +0.6% to +0.8%

So the slope factor and Ron were never the problem. The kit ties the poly resistor's width to the MOS corner's poly CD, about 0.011 um each way, which is 1.6% of a 0.69 um segment. At 2.85 um the same shift is 0.39% (53.46 against 53.87 kOhm for the lone resistor, share bench), and the current moves by -0.67% from ss to ff, which the faster timing of ff devices nearly cancels. The osc bench on the extracted core then gives -0.11% at code 63 with high R and C, and -0.24% and -0.13% at codes 0 and 63 with low R and C.

Pins, headroom and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same review read the netlists and the benches and ran short decks at single corners. These findings are listed here with the state each one is in.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 25 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6. Kick on the reference pins
     - At every discharge VREF06 falls from 0.600 to 0.559 V and rings for about 0.5 us, 54.9 mV peak to peak with the bench's 25 kOhm source (osc deck at tt). The ramp's fall couples through the comparator pair's gates and shared tail onto the pin, which a sensor chip shares with its ADC.
     - major
     - The comparator takes INN through 1 MOhm of res_high_po (40 stripes of 25 um under its MIMs) to its own node with 3.6 pF of MIM, so the kick stays inside the cell. We tried the plan's version too, one resistor in front of the whole VREF06 net with the OTA's gates and Cref behind it: it left 0.85 mV on the pin and VREF12's 0.42 mV as it was, because VREF12 only moved through the OTA's input. VREF12 needs no resistor, since with VREF06 quiet it moves by under 0.04 mV. With the core extracted the VREF06 kick is 0.27, 0.21 and 0.36 mV at tt, ss and ff from 25 kOhm, and 0.41, 0.32 and 0.53 mV from 125 kOhm. The frequency moves by +0.05% at tt and the comparator's offset stays within 0.47 mV. The resistor's noise adds kT/C at the comparator's input, and the jitter estimate rises from 146.4 to 148.6 ppm to 151.9 to 156.5 ppm (jitter bench, core extracted). The filter also holds the step that the comparator's tail takes when the bias comes up, so the first ramps after EN are long: 0.53% to 0.98% for the first, 0.14% to 0.21% for the second and within 0.02% from the fourth (osc deck, core extracted). The model bench's core run had measured the second cycle and read 0.35% slow at ss in the CI run of 848a9e9, so it now measures the sixth.
     - rows vref06_kick and vref12_kick (osc bench, at most 1 mV at every corner), met in the CI run of 9c05c8b: 0.21 to 0.36 mV and 0.021 to 0.029 mV. VREF12 kicked by 0.42 to 0.61 mV on the schematic before the filter, already under its limit, so vref12_kick guards against a new path onto that pin rather than this one
   * - P7. Comparator tail headroom
     - At ss, -40 C and 1.62 V, mid-code, the tail cascode (XMT3 and XMT4) has 24 mV of VDS at the ramp's peak with the reference at +2.5%, where the plan asks for every device in saturation with 50 mV to spare at 1.57 V. The headroom deck gives -22.1 and -54.1 mV of margin (VDS less VDSAT) at 1.57 V with the reference at -2.5% and +2.5%. The pair holds the tail at VREF06 plus its own VSG, so VDD less the tail is about 198 mV at 1.57 V, and two saturated devices need about 250 mV. No bias or size of the cascode helps, because its margin and the current source's always add up to about 51 mV.
     - major
     - The tail cascode is gone and the current source's drains meet the tail. The smallest margin of the comparator, the mirror and the OTA at ss, -40 C and 1.57 V is now +111.1 mV at -2.5% (XMP1 at the decision) and +107.9 mV at +2.5% (XMT1 and XMT2), and +77 to +80 mV at tt and 1.57 V. The systematic offset of the extracted cell stays within 0.47 mV, the offset sigma at tt is 1.23 mV over 30 seeds, and the frequency at ss and code 32 is unchanged (78.488 kHz). The cost is a tail current that follows VDD a little more, +3.3% from 1.57 to 1.98 V at ss against +1.3%, with no effect on the frequency.
     - headroom deck in the crossings' configuration (`signoff sim crossings/coqlo_crossings.toml headroom --schematic --corner ss --at vdd=1.57`), rows comp_offset and comp_offset_sys
   * - P8. Comparator load pair drawn apart
     - XMN1 and XMN2 are two single devices 12 um apart, with no interdigitation and no dummies.
     - minor
     - The pair is now one row of four W=3, L=10 fingers, dummy, ABBA, dummy, with MN1's drains at both ends and both drain nets routed down in matched columns. The schematic shows each device as two fingers (W=6, nf=2), as drawn. The systematic offset of the extracted cell moved from -0.220 to -0.141 mV at ss and from +0.074 to +0.369 mV at ff, where the narrower fingers shift the kit's model, well inside 2 mV.
     - row comp_offset_sys and the comparator's DRC and LVS
   * - P9. Current with EN low
     - The macro drew 3.82 uA with EN low at ff, 105 C and 1.98 V (13 nA at tt), and nothing broke it down. The disabled deck splits it by leaf and device. 2.48 uA came from the string's select buffers, whose PMOS at 0.15 um are off with all of VDD across them (the kit's pfet_01v8 leaks about 107 nA/um there at 0.15 um and 0.01 nA/um at 0.25 um), 0.9 uA from the shaper's low-Vt threshold PMOS, and 0.42 uA from short PMOS in the shaper and the divider.
     - minor
     - The select buffers' PMOS and the string's EN inverter are 0.25 um long and 1.5 times wider, the shaper's threshold PMOS takes its source through a switch that EN opens, and four short PMOS of the shaper and the divider are 0.25 um long. The macro now draws 82.8 nA at ff (0.64 nA at tt), mostly the comparator's tail through its NMOS load (36.8 nA), the divider (18.6 nA) and the shaper (15.0 nA). The buffers' leakage was also part of the running current at ff. The frequency at tt moved by -0.05%, from the switch's small shift of the hold threshold, and the steps did not move.
     - row disabled_current (at most 100 nA at every corner, the IP's own limit)
   * - P10. make sim at any corner
     - `make sim CORNER=ss` exited 1, because signoff sim judged main_typical, a row held at tt only, at the corner it ran.
     - minor
     - A designer's configuration, sim/coqlo_sim.toml, includes the sign-off configuration and adds benches on the same decks that no row refers to (sim, trim_search, mc_comp and mc_igen). make sim, make trim and make mc run it and fail only when ngspice or a measure failed. `make sim CORNER=ss VDD=1.62 TEMP=-40` exits 0 and prints 78.55 kHz at code 32, 49.999% and 9.53 uA.
     - make sim, make trim, make mc

The same review found CI at 35.6 minutes, and the redrawn core took it to 58 minutes 6 seconds. Three things set that time, each found by profile runs of single decks. The trim deck's 16 MHz CLK_TRIM was an analog pulse, and its edges forced 2.4 times the time points of the same deck with the clock stopped. It is now made inside the co-simulation, and the logic's outputs pass to the string on a 1 MHz strobe so that they change only at analog time points. KLU took a third less CPU than ngspice's default solver on the osc deck for the same frequency within 1 ppm. The drift command and the model read the frequency from two settled periods instead of four, which agree within 10 ppm. The CI run of 37a67c3 took 20 minutes 50 seconds and 146 CPU-minutes on 8 cores with every row run, although the jitter bench printed nothing there, because ngspice has no noise analysis under KLU. That deck now sets the sparse solver for itself, and the CI run of 794d324 took 22 minutes 5 seconds and 154 CPU-minutes with the jitter measured. The runs since took longer for nearly the same work: 35 minutes 30 seconds and 254 CPU-minutes for a2d1b43, and 39 minutes 50 seconds and 278 CPU-minutes and 37 minutes 8 seconds and 267 CPU-minutes for the two runs with the comparator's input filter (848a9e9 and 9c05c8b). One deck run alone took 86 s of CPU, while 24 copies run together took 65 to 71 s in 14 copies and 120 to 124 s in the other 10, so the machine's cores do not run at one speed under load. At 267 CPU-minutes no schedule on 8 cores ends within 30 minutes, so CI time stays open in signoff/pending (ci-budget).
