# Crossings

Before the corners are closed, each block's shortest bench runs once at the crossings of the specification's ranges, outside CI. `make crossings` runs them through crossings/coqlo_crossings.toml, which adds these corners to the sign-off configuration. The core is simulated from its extracted layout (coqlo_ota, coqlo_rdac, coqlo_mirror, coqlo_comp), the rest from the schematic.

| Crossing | Process | R and C | VDD | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | low | 1.62 V | 105 C |
| ss_hot_high | ss | high | 1.98 V | 105 C |
| ff_cold_low | ff | low | 1.62 V | -40 C |
| ss_low_rc | ss | low | 1.62 V | -40 C |
| ff_high_rc | ff | high | 1.98 V | 105 C |
| sf | sf | typical | 1.8 V | 27 C |
| fs | fs | typical | 1.8 V | 27 C |

The dac, loop, comp and igen benches ran on 2026-12-24 from the tree of commit 8e9886b, except that the ramp's MIM units were still 26.2 um, which none of those four benches sees. The comp and igen benches ran with their 30 fixed seeds at each crossing. The osc and startup benches ran again on 2026-12-24 from the tree of commit b132890 (`signoff sim crossings/coqlo_crossings.toml osc` and `startup` at the seven crossings), after the shaper gained its pulse latch and the ramp units became 26.05 um.

## Results

| Crossing | osc: mid-code kHz, duty, shortest half period | startup: code, first period | dac: steps, range up and down | loop: phase margin | comp: offset sigma | igen: drift over 30 seeds |
|---|---|---|---|---|---|---|
| ff_hot_low | 126.81, 49.999%, 3.94 us | 5, 16.5 us | 0.867 to 0.875%, +30.9%, -24.3% | 64.6 deg | 1.39 mV | -0.49 to +0.21% |
| ss_hot_high | 79.86, 50.000%, 6.26 us | 58, 17.1 us | 0.869 to 0.879%, +31.0%, -24.4% | 68.9 deg | 1.40 mV | -0.66 to +0.23% |
| ff_cold_low | 126.12, 49.999%, 3.96 us | 6, 17.2 us | 0.883 to 0.887%, +31.4%, -24.5% | 64.3 deg | 1.47 mV | -0.49 to +0.21% |
| ss_low_rc | 129.49, 49.999%, 3.86 us | 3, 18.0 us | 0.882 to 0.886%, +31.4%, -24.5% | 65.1 deg | 1.50 mV | -0.83 to +0.29% |
| ff_high_rc | 78.08, 50.000%, 6.40 us | 60, 16.7 us | 0.865 to 0.876%, +30.9%, -24.3% | 68.6 deg | 1.39 mV | -0.51 to +0.17% |
| sf | 98.40, 49.999%, 5.08 us | 34, 17.6 us | 0.881 to 0.883%, +31.3%, -24.5% | 67.3 deg | 1.50 mV | -0.75 to +0.29% |
| fs | 99.56, 50.000%, 5.02 us | 33, 16.8 us | 0.880 to 0.882%, +31.3%, -24.5% | 66.2 deg | 1.40 mV | 0.0 to +0.40% |

Every block works at every crossing, and every row that these benches print is met there except main_typical, which the specification holds at tt only. No runt appeared (the shortest half period is 3.86 us). The startup bench's code search finds a code inside the range at every crossing, from 3 to 60.

## The case that failed before the shaper change

In the earlier run, ff devices with high R and C at 105 C and 1.98 V gave 75.2 kHz at mid-code. Reaching 100 kHz needed about +33% of charging current against the +30.9% that the string gives above mid-code, and the startup bench's code search stopped at code 63. The comparator's release, which was part of the pulse and longest at that crossing, has since left the period, so the same crossing now gives 78.1 kHz and trims at code 60. The fast end is the tighter one now: ss devices with low R and C at -40 C and 1.62 V trim at code 3.
