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
