# Design failures

Each failure met while building Coqlo, with its cause and its fix. Runs are `signoff sim` runs on the schematic netlists unless said otherwise.

## The divider followed the discharge pulses

Seen: in the first whole-macro run at tt, CLK_OUT rose and fell with every discharge pulse, so the osc bench found no whole periods of the divided clock.

Cause: not the flip-flop. A dump of every latch node showed both latches of coqlo_div2 flipping together in one 2.5 ns step while the clock was steady high, at the moment the comparator's output fell slowly through the shaper's threshold. With a 1 ns step limit the same deck kept its state, so the flip was Newton's iteration jumping to the other stable state of a held latch inside a long time step, which the default truncation-error tolerance let through.

Fix: every simulation runs with `trtol=1` beside `reltol=1e-4` (the [spice] options of the sign-off configuration). With it the 40 us dump keeps the latch state through every pulse, at about 15% more time points.

## A discharge pulse fired at enable

Seen: about 1 us after EN rose, the comparator's output went high for 160 ns with the ramp at 16 mV, so CLK_OUT rose once at start-up before any ramp had ended, and the startup bench measured a first period of 5.9 us that belonged to no real ramp.

Cause: the comparator's tail and its second-stage load start together from VBP, but the load only has to charge the small output node, while the first stage has to charge its output node x through the input pair before the second-stage NMOS can hold the output low.

Fix: coqlo_comp holds its output low through a blanking node charged by a 25 nA copy of VBP into 34 fF, so the second stage is released about 1 us after the bias starts, long before the first ramp ends. CLK_OUT now first rises at the end of the first ramp, and the first full period at tt is 15.6 us at code 34 (startup bench, tt).

## Measures in the benches found nothing

Seen: every measure of the osc, idd and startup benches failed with "vector vdd is not available".

Cause: inside .control an expression such as 'vdd/2' names a vector, not the deck's parameter, and the benches saved only the nets they measured.

Fix: the benches save v(vdd) and take half its first value as the threshold.

## Measures that start at another measure's time

Seen: `.meas ... from=rise3` outside .control failed in ngspice.

Cause: a .meas line outside .control cannot use another measure's result as a time bound.

Fix: the benches measure inside .control and pass earlier results as `$&name`.

## The comparator pair could not be a standard PMOS

Seen: a pfet_01v8 pair at 1 uA needs |Vgs| near 1.12 V at tt (measured in a one-device deck), which leaves no headroom for the tail at ss, -40 C, 1.62 V with its gates at 0.6 V.

Fix: the pair is pfet_01v8_lvt, sized at 140 um^2 per device for the offset of the plan.

## Mid-code frequency with the comparator's load

Seen: with five 28.5 um MIM units the first whole run gave a ramp of about 5.5 us, below the 98.7 kHz placement of code 32.

Cause: the comparator's input pair adds about 0.8 pF of gate capacitance to the ramp node.

Fix: MIM units of 27.2 um, so the ramp node totals about 8.2 pF; code 32 runs at 98.60 kHz at tt (osc bench, tt), within 0.1% of the 98.7 kHz placement.

## The frequency fell by 8% from -40 to 105 C

Seen: the first drift run at tt (code 34 found by the search) gave +4.0% at -40 C and -4.2% at 105 C, while the charging current at mid-code moved by less than 1.1% over the same range (igen bench, 30 samples).

Cause: the dead time of each ramp, not the current. A deck that timed each part of one ramp at -40, 27 and 105 C showed two terms. The discharge pulse, which ended when the comparator fell back, lasted 56, 142 and 234 ns, so the comparator's recovery through its weak second-stage NMOS (nfet_01v8, 1/5, against a 1 uA load) set part of the period and moved with temperature. The first 0.1 V of the next ramp also rose 1.5 times faster at -40 C than the slope in mid-ramp and 1.0 times at 105 C. We read this as the input pair's tail and gate charge still settling when the switch let go, because a longer hold removed it, but the charge itself was not probed.

Fix: the second-stage NMOS is an nfet_01v8_lvt of 2/1, so the comparator falls within 5 to 20 ns of the ramp being emptied, and the shaper holds the discharge for about 130 ns more with a current-starved edge fed from the bias diode (0.4 uA, set by VREF12, so flat in VDD). The input pair settles while the ramp is still held. In the same timing deck, with a 70 fF hold capacitor, the ramp period at code 34 then moved by +0.7% at both -40 and 105 C, and the drift bench at tt gave 0% and -1.96% (code 33). The hold capacitor also places code 32 at 98.76 kHz (osc bench, tt). A separate bias line for the comparator's second-stage load was tried first and made no difference, so it was not kept.

## The string voltage followed VDD

Seen: after the dead-time fix, the first whole sign-off run gave drift_low = -2.51% at ss (-40 C, 1.62 V against 27 C, 1.8 V), just outside the specification's 2.5%. At -40 C the frequency at 1.62 V was 1.25% below the one at 1.8 V.

Cause: the OTA's pair runs with its drains at very different voltages. The diode side of the load sits at VDD less one Vsg and so moves with VDD, while the output side is held at the follower's gate. DIBL and channel-length modulation of the pair then shift the settled FB by about 13 mV/V, read in a timing deck as FB = 0.7218, 0.7242 and 0.7261 V at 1.62, 1.8 and 1.98 V (tt, 27 C).

Fix: both drains of the pair are cascoded by nfet_01v8_lvt devices with their gates on VREF12, so the pair sees about 0.8 V at any VDD. The loop keeps 71.6 deg of phase margin at tt (loop bench), code 32 runs at 98.72 kHz (osc bench, tt), and the drift bench gave -2.16% at ss and -2.14% at ff, both met. The frequency still falls by about 0.7% from 1.8 to 1.98 V, which is left for the corner work.

## The frequency fell at low supply at ss, -40 C

Seen: at ss, code 60, -40 C the osc bench gave 99.89, 99.86, 98.78 and 97.56 kHz at 1.8, 1.70, 1.62 and 1.57 V (scratch runs of the osc deck with the sign-off header). This alone set drift_low at -2.16%.

Cause: not the comparator. An operating point with the ramp held showed three terms. The bias generator's PMOS diode (pfet_01v8) left Mref's drain at 0.37 V against its source at 0.37 V at 1.57 V, so the bias current, and with it the shaper's hold current, fell with VDD. The tap and line switches (nfet_01v8) had about 0.15 V of overdrive with their sources near 0.7 V, and their resistance moved the string current by 0.7% from 1.8 to 1.57 V. The OTA moved FB by 2 mV through channel-length modulation of its load, whose diode side follows VDD.

Fix: the bias diode pair is pfet_01v8_lvt (Mref's drain now at 0.79 V at 1.57 V), the switches are nfet_01v8_lvt, and the OTA load is 4/8 instead of 4/4. A 8/16 load halved the FB shift again but put the load's mirror pole near 240 kHz and took the loop's phase margin to 61 deg at ff, so it was not kept.

## The ramp started fast after each discharge

Seen: with the cliff mended, the period at ss, -40 C still moved by 1.3% from 1.57 to 1.98 V, and at tt the first 100 ns of every ramp rose at 2.2 times the mid-ramp slope.

Cause: a probe of the currents into the ramp node showed the comparator's INP supplying 1.36 uA for about 150 ns after the release, while its tail climbed from 0.81 to 1.08 V. While the ramp is low the input device sits in deep triode with its channel at the tail, which the other side pins near VREF06 + Vsg. Its 140 um^2 of gate couples the 0.6 V discharge step into the tail, and the 2 uA tail current then recharges the tail through that same capacitance, so the part not recharged during the hold lands on the next ramp. With a 4x smaller pair the extra charge vanished, which confirmed the path. The amount depended on the hold's length, which itself moved with VDD.

Fix: the comparator's tail is about 6 uA, and the hold lasts about 230 ns at tt. The extra charge is now under 3 mV of ramp and does not follow VDD.

## Holds that followed VDD or temperature

Seen, in turn:
- The old hold (65 fF discharged from VDD at 0.4 uA until an inverter at VDD/2 tripped) lasted C VDD / 2I, and moved the period by 0.7% from 1.8 to 1.98 V.
- A hold ending at one PMOS threshold below VDD did not follow VDD, but the threshold and the bias current both moved with temperature, so the hold went from 160 to 78 ns between -40 and 105 C at tt, and the frequency from -2.5% to +0.9%.
- A first RC hold with 400 fF was not refilled to VDD during the comparator's 12 ns high time at ss, -40 C, 1.57 V, so it lasted 36 ns there.

Fix: an RC hold. A 4 um PMOS fills 200 fF to VDD within the comparator's high time, the node then discharges through about 1 MOhm of res_high_po, and a low-Vt inverter near VDD/2 ends the pulse. The hold lasts a fixed share of RC at any VDD. At tt it moved by 1% over 1.62 to 1.98 V; at ss, -40 C it still moves by 5%, because the inverter's threshold there is a smaller share of a low VDD.

## The comparator's offset at ff

Seen: the comparator's own configuration gave 3.46 mV of offset at ff, 105 C on the extracted cell, and 3.45 mV on the schematic.

Cause: the low-Vt 2/1 second-stage device tripped at 0.44 V while the first stage balances with x at MN1's gate voltage, 0.70 V. With a first-stage gain of about 75 at ff, 105 C, the difference is 3.5 mV at the input.

Fix: MN3 is an nfet_01v8 of 1/4, at MN1's current density. The offset is -0.22 to 0.07 mV over the three corners (comparator configuration, extracted).

## A runt pulse on CLK_OUT

Seen: the startup deck at ff, -40 C, 1.62 V, code 32 read 166 kHz and picked code 0. CLK_OUT rose about 27 ns before the third and fourth discharge pulses and fell at them.

Cause: not a race. A saved run showed every divider node flipping in one 1.24 ns step while the clock, EN and the shaper were static, after a 15.3 ns step. Both latch states are solutions with the clock low, and the simulator landed on the other one. The divider alone toggled once per edge for clock edges of 0.2 to 100 ns with a 10 ps step. A sweep of 50 osc runs over corners, supplies, temperatures and codes gave 5 runts at a 20 ns maximum step and none at 14, 10 or 5 ns.

Fix: every bench that runs the whole macro uses a 5 ns maximum step, and osc and startup print the shortest CLK_OUT half period after the first rising edge (min_half_us), held by the rows clock_min_half and startup_min_half at 2 us.

## An empty GDS from a second layout run

Seen: a second build of a drawn cell in the same folder wrote a 0-byte GDS while Magic exited 0.

Cause: the script loaded the CELL.mag of the earlier run, which names generator cells that were never saved.

Fix: the script deletes CELL.mag before it starts each cell, and the layout rule checks that every GDS is non-empty.

## The comparator's release in the period

Seen: the hold's timer started when the comparator returned low, and the comparator stays high 24, 48 and 85 ns after the discharge at -40, 27 and 105 C (tt). That release made most of the drift at 105 C (-1.00% at ss with the core extracted).

Cause: the pulse was NAND(comparator, hold), so the pulse lasted the comparator's delay, its release and the RC hold in turn.

Fix: a set-dominant latch makes the pulse. The comparator (or a low EN) sets it and the end of the hold resets it, and the hold is now filled while the pulse is low and discharged from its rising edge. At tt the pulse is 222, 212 and 201 ns at -40, 27 and 105 C, against 244, 268 and 313 ns before (osc runs on the schematic).

## A switch that followed VDD

Seen: with the latch in place the frequency moved 0.51% from 1.62 to 1.98 V at ss, -40 C (osc runs, schematic), worse than the 0.33% before. In a run of the hold alone, the node's fall from VDD to VDD/2 took 279 ns at 1.62 V and 237 ns at 1.98 V.

Cause: the discharge switch sat between the hold node and RH, with its gate at VDD. While the node was high the switch worked as a source follower and let only VDD - Vt across RH, so the first part of the fall was a current set by VDD. The release had hidden part of this before. The low-Vt inverter added a second term: its 0.15 um NMOS moved the threshold from 48% to 44% of VDD over the same supply range.

Fix: the switches sit at the ground end of RH, and the inverter's NMOS is 2 um long. The hold alone then moves by under 2 ns over 1.62 to 1.98 V at every corner, and the whole macro by 0.23% at ss, -40 C (osc runs, schematic) and 0.22% with the core extracted (drift bench, run of commit 543d619).

## A time reversal in the trim bench's co-simulation

Seen: with the trim bench's 16 MHz clock given edges of 10 ns or of half its period, to shorten the run, the search at ff ended with "time reversal" errors from the logic's co-simulation, which void the run.

Cause: without a breakpoint on each clock edge, the simulator sometimes rejected a time step after the logic had already taken an event inside it.

Fix: the clock keeps its 2 ns edges, whose corners are breakpoints, and the run time stays as it was. Listing the drift bench first in the sign-off configuration did not make it start sooner either (signoff/pending, ci-budget).

## A model whose comparator was not loaded like the core

Seen: the first model took its ramp, comparator and shaper terms from a block run in which an ideal test current charged the ramp and a copy of the mirror's input side biased the comparator. At code 32, tt, it gave 102.4 kHz against 100.0 kHz for the whole macro (schematic). From the ramp's crossing of VREF06 to the discharge pulse took 205 ns in the block run and 89 ns in the macro, and the ramp rose 28 mV in its first 100 ns against 12 mV.

Cause: VREF06 in the block run had only its decoupling capacitor. In the core it also carries the OTA's 1:32 pair, whose gates hold it, so there the comparator's kick moved VREF06 by 2 mV instead of 9 mV. The ideal source also missed the mirror's slow start after each discharge.

Fix: the timing terms come from short runs of the whole core at two codes on either side of the trimmed one, with the charging current per code from the current generator at DC. The model then agrees with the macro within 0.016% at tt, ss and ff (model bench, run of commit 8344f82).

## A core run that ended before its third ramp

Seen: with the mirror-width fault applied, the model bench failed at tt because the core run at code 16 ended at 19.4 us, just before the third ramp fired.

Cause: the run time was 1 us plus 3.5 estimated half periods, which has no room for the start-up.

Fix: the run time is 2 us plus 3.8 half periods (at most 28 us). The bench then ran, and the fault moved the model's current at code 32 from 1.0018 to 1.1029 uA and its trimmed code from 33 to 22.

## The sweep's drift off by 0.2% at ff

Seen: the sweep printed +0.61% at ff, 105 C, 1.62 V, where the core runs of the same model bench give +0.83%.

Cause: the sweep scaled the current of every code by the temperature ratio of code 32, while the capacitance at that point had been worked out with the current of the trimmed code (code 4).

Fix: the current of each code is fitted over temperature on its own. The sweep then gives +0.84% there.

## The frequency moved 2.5% with the MOS corner at one R and C

Seen: with R and C held at one corner at 27 C and 1.8 V, going from ss to ff devices lowered the frequency at a fixed code by about 2.5%, so the crossings of MOS against passives, not the sign-off corners, were the frequency's extremes, and trim ran out of codes there.

Cause: not the transistors. The kit's res_high_po body width follows the MOS corner's poly CD (sw_polycd), about 0.011 um each way, which moved the 0.69 um string by 1.6% each way (a lone 47.6 kOhm resistor read 53.36 kOhm with ss devices and 55.09 kOhm with ff devices, both with high R). The dVgs, Ron and the mirror together moved the current by under 0.2%, and the faster comparator and shaper of ff devices took back about 0.7% (share bench at the four extremes, schematic).

Fix: the string's segments are res_high_po_2p85, which the same shift moves 0.4% each way. The residue, about -0.8% of current, is now nearly cancelled by the timing share.

## The loop lost phase margin with a larger OTA pair

Seen: with the OTA pair at 32 units of 10/4 and one of 10/4 (for a quarter of the pair's mismatch), the loop bench gave 53.6 to 57 deg, against 60.

Cause: the wide side's drain and gate-drain overlap doubled, which brought the pole at the wide cascode's source down near 2 MHz, and the loop crossed over near 300 kHz. Making the load mirror larger as well (8/16) lowered its own pole, and keeping the old 160/2 wide side moved dVgs by 18 mV, because the two sides then had different lengths.

Fix: the loop capacitor grew from a 20 x 20 um to a 30 x 30 um MIM, which halves the crossover, and the loads stay at 4/8. The loop bench gives 66.2 deg at ff on the schematic.

## Steps that grew along the string

Seen: after the string moved to 2.85 um segments, the nominal steps rose from 0.881% at code 0 to 0.889% at code 62 (dac bench at ss, schematic).

Cause: gen_rdac.py took the resistor's contacts as 71 Ohm from a single length. A fit at 40 and 80 um gives 143 Ohm and 113.9 Ohm/um at 27 C, so every segment was about 72 Ohm long, which matters most on the short segments at the top of the string.

Fix: the generator uses the two-length fit, and the steps lie between 0.881% and 0.884% at every code at ss.

## One seed's step above 0.9% at a crossing

Seen: with 0.88% steps, one of 30 seeds gave a 0.901% step with ss devices and low R and C at -40 C and 1.62 V (dac bench at the crossings, core extracted), while the sign-off corners stayed below 0.895%.

Cause: the steps' mismatch is widest at that crossing (sigma of the largest step 0.0033% against 0.0022% at ss), and a 0.88% step left only 0.02% for it.

Fix: the string steps by 0.87%. The largest seeded step over the three corners and the seven crossings is now 0.889%, and the smaller step costs about half a code at each end of the range.

## The model missed at the slowest code

Seen: with its terms fitted at two codes (16 and 48), the model missed the osc bench by 0.34% at code 0 and 105 C with ff devices (model bench, schematic).

Cause: the comparator's offset is not fixed. A slower ramp leaves the pair longer near its threshold, so it trips later, and a fit at two codes put all of that into the delay.

Fix: the ramp block runs at codes 2, 32 and 61, and the offset carries a term in C / I (offset(I) = offset0 + k C / I). The model then agrees with the osc bench within 0.043% at every point that no term was fitted on (CI run of eac23e5).

## Trim runs that ran out of time

Seen: eight trim runs at the extremes of ss and ff devices against R and C, started while three model benches ran beside them, all ended by signoff's 30-minute limit before DONE.

Cause: the trim deck on the redrawn core takes 28 to 32 minutes even with eight runs alone on eight cores, so any other load pushes it past 30.

Fix: the trim and drift benches may take 45 minutes (minutes = 45, and 2700 s for each of the drift command's own runs). The slower deck itself is listed with the CI budget.

## A slow trim deck that was the tester clock

Seen: one trim search on the extracted core took 16 minutes of CPU alone and 21 to 26 minutes in CI, for about 420 us of simulated time, where the osc deck runs at about 1 s of CPU per us.

Cause: CLK_TRIM was a 16 MHz pulse source with 2 ns edges. Each edge put a breakpoint in the analog run, and the steps after it, so 60 us of the deck took 28,454 time points against 11,671 with the clock stopped (profile runs of the trim deck at tt).

Fix: the d_cosim wrapper makes CLK_TRIM inside Icarus, which counts the same edges with no analog time points.

## Time reversal in the logic's co-simulation

Seen: with CLK_TRIM made inside Icarus, the trim deck logged "time reversal in Icarus Shim VPI" three times a search, and signoff took no figure from it.

Cause: the logic's outputs changed on internal clock edges between two analog time points. d_cosim then cut the analog step back to the change, and where that step failed to converge the simulator retreated to before the logic's own time.

Fix: the wrapper passes its outputs on at the rising edges of a 1 MHz strobe from the deck, which is an input, so an output changes only at an analog time point. The code reaches the string within 1 us, inside the period that the logic leaves to settle after each change, and the search at tt held the same codes (33 and 34) as with the analog clock.

## Ringing in the leakage deck

Seen: the trim logic's leakage deck, run for 10 ms with the clocks stopped, read 1.13 uA of supply current and -0.70 uA at ground.

Cause: with millisecond steps, trapezoidal integration rang on the cells' capacitances.

Fix: Gear integration, and an explicit maximum step, since ngspice otherwise held the step to the 0.1 ns print step and the run passed its time limit. The logic then reads 3.78 nA.

## No noise analysis under KLU

Seen: with KLU as the sign-off's solver, the jitter bench printed no figure at any corner in the CI run of 37a67c3, and its log said "Noise simulation is not (yet) supported with 'option KLU'".

Cause: ngspice runs .noise only with its default sparse solver.

Fix: the jitter deck sets `.option sparse` for itself. The disabled deck does the same, because with KLU its operating point at tt did not converge.

## Comparator tail in triode at low supply

Seen: at ss, -40 C and 1.57 V the comparator's tail cascode (XMT3, XMT4) had 22 to 54 mV less VDS than its VDSAT at the decision instant, with the reference at -2.5% and +2.5% (headroom deck, schematic).

Cause: the PMOS pair's gates sit near 0.6 V, so the pair holds the tail at VREF06 plus its own VSG and leaves about 198 mV between VDD and the tail. A current source and a cascode in saturation need about 250 mV there, and no bias or size of the cascode changes the sum of their margins.

Fix: the tail has no cascode. The smallest margin of the comparator, the mirror and the OTA is now +108 mV at ss, -40 C and 1.57 V, with the offset, the delay and the frequency unchanged.

## Leakage of short PMOS with EN low

Seen: with EN low the macro drew 3.82 uA at ff, 105 C and 1.98 V (disabled deck, core extracted).

Cause: PMOS that sit off with all of VDD across them were drawn at 0.15 um, where the kit's pfet_01v8 leaks about 107 nA/um at ff and 105 C. Most of it was the string's static select buffers, and 0.9 uA was the shaper's low-Vt threshold device, turned off by the parked hold node.

Fix: those PMOS are 0.25 um long (0.01 nA/um), and the threshold device takes its supply through a switch that EN opens. The macro now draws 82.8 nA at ff with EN low.

## Discharge kick on VREF06

Seen: at every discharge the VREF06 pin fell by about 40 mV within 5 ns and rang back over about 0.5 us, 40.0 mV peak to peak on the schematic and 54.9 mV with the core extracted, from the bench's 25 kOhm source at tt (osc deck with the pins saved).

Cause: when the ramp drops 0.6 V, MP1 follows it as a source follower before the first stage can turn, so the shared tail falls by 0.42 V for about 120 ns. MP2's gate area, whose body is the tail, couples that step straight onto INN, which was the pin. VREF12 moved 0.42 mV only through the OTA, whose input sat on the same pin.

Fix: the comparator takes INN through 1 MOhm of res_high_po to its own node with 3.6 pF of MIM. The kick stays on that node, and the pin sees it through the resistor only. A 1 MOhm resistor in front of the whole VREF06 net, with the OTA's input and Cref behind it, left 0.85 mV on the pin and VREF12's kick as it was, so the filter sits in the comparator. The resistor's noise adds kT/C at the comparator's input, which raises the jitter estimate by 3% to 5% (151.9 to 156.5 ppm against 146.4 to 148.6 ppm, core extracted).

## Core run of the model bench read before the filter settled

Seen: in the CI run of 848a9e9, the first with the comparator's input filter, model_agreement went from -0.024% to +0.349% at ss (model 99.725 kHz, core run 99.378 kHz at code 61), while the model still agreed with the osc bench within 0.02% at the unfitted points.

Cause: the core run measured the second discharge cycle after enable. The comparator's tail rises by about 0.6 V as the bias comes up, and MP2 couples that step onto the filtered node, which lets go of it with a 4 us time constant, so the second cycle was still 0.14% to 0.21% long. The osc bench measures from the third rising edge of CLK_OUT on and did not see it.

Fix: the core run measures the cycle that ends at the seventh discharge pulse, by then within 0.006% of a settled one (osc deck, core extracted, 100 us at each corner).
