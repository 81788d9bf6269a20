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
