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

The run was made on 2026-12-24 from the tree of commit 8e9886b, except that the ramp's MIM units were still 26.2 um (25.9 um in that commit), which moves only the osc and startup frequencies, by about 2%. The comp and igen benches ran with their 30 fixed seeds at each crossing.

## Results

| Crossing | osc: mid-code kHz, duty, shortest half period | startup: code, first period | dac: steps, range up and down | loop: phase margin | comp: offset sigma | igen: drift over 30 seeds |
|---|---|---|---|---|---|---|
| ff_hot_low | 122.34, 49.999%, 4.08 us | 9, 16.3 us | 0.867 to 0.875%, +30.9%, -24.3% | 64.6 deg | 1.39 mV | -0.49 to +0.21% |
| ss_hot_high | 78.08, 50.000%, 6.40 us | 60, 17.1 us | 0.869 to 0.879%, +31.0%, -24.4% | 68.9 deg | 1.40 mV | -0.66 to +0.23% |
| ff_cold_low | 123.85, 49.999%, 4.04 us | 8, 17.1 us | 0.883 to 0.887%, +31.4%, -24.5% | 64.3 deg | 1.47 mV | -0.49 to +0.21% |
| ss_low_rc | 127.95, 49.999%, 3.91 us | 4, 18.0 us | 0.882 to 0.886%, +31.4%, -24.5% | 65.1 deg | 1.50 mV | -0.83 to +0.29% |
| ff_high_rc | 75.19, 50.000%, 6.65 us | 63, 16.8 us | 0.865 to 0.876%, +30.9%, -24.3% | 68.6 deg | 1.39 mV | -0.51 to +0.17% |
| sf | 97.18, 49.999%, 5.15 us | 35, 17.6 us | 0.881 to 0.883%, +31.3%, -24.5% | 67.3 deg | 1.50 mV | -0.75 to +0.29% |
| fs | 96.56, 50.000%, 5.18 us | 36, 16.8 us | 0.880 to 0.882%, +31.3%, -24.5% | 66.2 deg | 1.40 mV | 0.0 to +0.40% |

Every block works at every crossing, and every row that these benches print is met there except main_typical, which the specification holds at tt only. No runt appeared (the shortest half period is 3.91 us).

## The case that fails

At ff devices with high R and C, at 105 C and 1.98 V, the mid-code frequency is 75.2 kHz. Reaching 100 kHz needs about +33% of charging current, the string gives +30.9% above mid-code, and the startup bench's code search stops at code 63. The specification's corners pair high R and C with the slow devices only, and the other six crossings trim with codes 4 to 60, so this case is listed in signoff/pending rather than mended by a wider string now.
