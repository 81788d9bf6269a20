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
| ss_high_27 | ss | high | 1.8 V | 27 C |
| ss_low_27 | ss | low | 1.8 V | 27 C |
| ff_high_27 | ff | high | 1.8 V | 27 C |
| ff_low_27 | ff | low | 1.8 V | 27 C |

The comp and igen benches run with their 30 fixed seeds at each crossing.

## Results

| Crossing | osc: mid-code kHz, duty, shortest half period | startup: code, first period | dac: steps, range up and down | dac: steps over 30 seeds | loop: phase margin | comp: offset sigma | igen: drift over 30 seeds |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 128.01, 49.999%, 3.90 us | 4, 18.8 us | 0.857 to 0.865%, +30.6%, -24.1% | 0.852 to 0.874% | 65.4 deg | 1.39 mV | -0.68 to +0.50% |
| ss_hot_high | 78.67, 50.000%, 6.35 us | 59, 20.1 us | 0.859 to 0.870%, +30.7%, -24.2% | 0.856 to 0.875% | 69.2 deg | 1.40 mV | -0.83 to +0.46% |
| ff_cold_low | 128.10, 49.999%, 3.90 us | 4, 20.4 us | 0.871 to 0.874%, +30.9%, -24.3% | 0.864 to 0.882% | 64.5 deg | 1.49 mV | -0.68 to +0.50% |
| ss_low_rc | 128.44, 49.999%, 3.89 us | 3, 22.2 us | 0.870 to 0.872%, +30.9%, -24.2% | 0.856 to 0.889% | 65.2 deg | 1.51 mV | -1.01 to +0.54% |
| ff_high_rc | 78.70, 50.000%, 6.35 us | 59, 19.0 us | 0.856 to 0.867%, +30.6%, -24.1% | 0.853 to 0.873% | 68.9 deg | 1.39 mV | -0.48 to +0.42% |
| sf | 98.31, 49.999%, 5.09 us | 34, 21.2 us | 0.871 to 0.873%, +30.9%, -24.3% | 0.866 to 0.880% | 67.1 deg | 1.50 mV | -0.94 to +0.54% |
| fs | 99.49, 50.000%, 5.03 us | 33, 19.5 us | 0.870 to 0.872%, +30.9%, -24.2% | 0.864 to 0.879% | 66.9 deg | 1.40 mV | -0.16 to +0.38% |

These runs are from the tree of commit a632768 (loop, igen and comp, which the string's step does not reach) and of commit fdfed23, whose string steps by 0.87% (dac, osc and startup), on 2026-12-25: `signoff sim crossings/coqlo_crossings.toml BENCH` at the seven crossings, core extracted. The dac bench runs its 30 seeds at every crossing, and the seeded steps lie between 0.852% and 0.889% over all 210 runs. With the earlier 0.88% step one seed gave 0.901% at ss_low_rc, which is why the step is now 0.87%.

Every block works at every crossing, and every row that these benches print is met there except main_typical, which the specification holds at tt only. No runt appeared (the shortest half period is 3.89 us). The first period is now 18.8 to 22.2 us, about 3 us longer than before the mirror and the OTA's loop capacitor grew, and within the 25 us limit.

## Trim at the extremes of ss and ff devices against R and C

The last four crossings are the extremes of ss and ff devices against R and C at the trim's temperature and supply. There the trim bench runs the logic's search in d_cosim against the whole macro, with the reference at -2.5% and +2.5%, and reads the frequency at the held code (the trim bench through crossings/coqlo_crossings.toml, core extracted, tree of commit 9c05c8b, 2026-12-25, with the comparator's input filter).

| Extreme | Reference | Held code | Frequency | Error | Codes spare |
|---|---|---|---|---|---|
| ss_high_27 | -2.5% | 61 | 100.10 kHz | +0.10% | 2 at the top |
| ss_high_27 | +2.5% | 62 | 100.19 kHz | +0.19% | 1 at the top |
| ff_high_27 | -2.5% | 61 | 99.989 kHz | -0.01% | 2 at the top |
| ff_high_27 | +2.5% | 62 | 100.04 kHz | +0.04% | 1 at the top |
| ss_low_27 | -2.5% | 1 | 99.809 kHz | -0.19% | 1 at the bottom |
| ss_low_27 | +2.5% | 2 | 99.860 kHz | -0.14% | 2 at the bottom |
| ff_low_27 | -2.5% | 2 | 100.37 kHz | +0.37% | 2 at the bottom |
| ff_low_27 | +2.5% | 3 | 100.39 kHz | +0.39% | 3 at the bottom |

Every extreme trims within 0.75% and keeps at least one code at the end of the range that it approaches. On the tree of commit 794d324, before the input filter, the same trims held the same codes within 0.35%, and on that of 852722b within 0.34%. The same trims with the string's earlier 0.88% step (tree of commit a632768) held codes 60 and 61 at the top and 2 and 3 at the bottom, so the smaller step took about half a code from each end. Before the string's segments were widened, ss devices with low R and C held codes 0 and 1, and ff devices with high R and C held codes 62 and 63, because the kit moves the poly resistor's width with the MOS corner (see the design review). At one R and C, going from ss to ff devices now moves the frequency by -0.13% at code 63 with high R and C, and by -0.27% and -0.12% at codes 0 and 63 with low R and C (osc bench on the extracted core, tree of commit 9c05c8b with the comparator's input filter). Code 0 with high R and C was not measured, because the osc window held no third rising edge there. At the measured codes the largest shift was 0.29% on the tree of commit 794d324 and 0.24% on that of cdf92d1. The skewed corners move the frequency further. With sf devices and high R and C the trim reaches code 63, and with fs devices and low R and C code 0, with no code to spare at that end.

## The case that failed before the shaper change

In the earlier run, ff devices with high R and C at 105 C and 1.98 V gave 75.2 kHz at mid-code. Reaching 100 kHz needed about +33% of charging current against the +30.9% that the string gives above mid-code, and the startup bench's code search stopped at code 63. The comparator's release, which was part of the pulse and longest at that crossing, has since left the period, so the same crossing gave 78.1 kHz, and the startup bench's code nearest 100 kHz there was 60. That code is the startup bench's estimate at the crossing's own temperature and supply, not a trim, which runs at 27 C and 1.8 V (section above).
