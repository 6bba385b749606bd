Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked each
case by hand and with small numeric models. The table keeps every fault they could show, the fix
taken into the design, and the row or run that now covers it. A second set of cases was raised
later from the plan alone and is listed below the first.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A differential PMOS input pair at 700 uA gives 1770 to 1920 e at 20 pF, because the pair
       doubles the input noise and the lv PMOS has 1.85 times the textbook channel noise.
     - breaks the enc row
     - One PMOS input device with its source at vdd, NMOS folded cascode, input in moderate
       inversion, 400 uA in the csa.
     - enc and power rows; own row csa_swing (100 fC at ss_1p08V_m40C and ff_1p32V_m40C)
   * - DR2
     - The DACs drew their current from vsref through a 22 kOhm divider, so a code-31 preset
       dipped vsref by 42 to 75 mV, the shaper amplified the dip and the discriminator fired.
     - breaks the trim and train rows
     - Each DAC unit is steered either into rthr or straight back to vsref, so the load on
       vsref never depends on the codes. The search presets by 3 codes, not to 31.
     - hit_train_typical, hit_train, the trim rows; own row vsref_step
   * - DR3
     - After a step decided high, the reset opened during the next step's samples and its
       released charge biased three or four of the eight samples.
     - eats most of the spread margin
     - rst_en from the trim search holds the reset off for the whole search. The switch must
       release non-signal charge, or less than 0.2 fC.
     - the trim rows; own row release_charge
   * - DR4
     - At ff_1p32V_m40C the code voltage is 2.33 mV. With 2 mV of hysteresis, restoring code 1
       after the search left hit high and the reset closed, so the first 80 fC made no edge.
     - breaks hit_train
     - The search ends with the code restored, a preset and a settling wait before done and
       rst_en. The hysteresis is PTAT and at most a third of the threshold LSB.
     - hit_train at ff_1p32V_m40C; own row hysteresis_ratio
   * - DR5
     - With a 1.2 fC untrimmed sigma, about a fifth of the untrimmed channels fire at code 1
       with no charge, so the ramp finds no edge and the untrimmed rows get no value.
     - breaks a reported row
     - The untrimmed threshold is found at code 6, less five code steps of the same sample.
     - untrimmed rows at tt
   * - DR6
     - At 15 s of CPU per simulated microsecond, 100 trim samples of at least 17 us take more
       than 53 minutes on 8 cores.
     - misses the CI aim
     - Thresholds by a 5 mV/us ramp started near the trip, a search of about 6 us with rst_en,
       and 10 samples at each stretch temperature.
     - CI time in each landing's note
   * - DR7
     - A PTAT code voltage changes by 54 % from -40 to 85 C, so temperature-flat offsets are
       trimmed 22 % short at -40 C and 19 % long at 85 C.
     - minor, stretch row
     - The plan was corrected. A temperature-flat trim current is left for later work.
     - stretch_trimmed_spread_temp_fc

Cases raised after the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - At threshold code 20, 40 fC hits give a hit of about 135 ns, shorter than the 150 to
       250 ns reset delay. The plan's delay reset only while the delayed hit was high, so such
       hits never reset and 80 mV per hit piled up on Cf.
     - breaks the technique at high codes
     - reset_delay latches the hit, feeds the delay RC from the latch, closes the switch for a
       fixed time set by a second RC, then clears the latch. Every hit now resets.
     - own row reset_short_hit (reset of a 50 ns hit, every corner)
