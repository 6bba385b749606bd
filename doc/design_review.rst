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
     - enc and power rows; own row linearity (100 fC against 10 fC at every corner), which
       replaced the csa_swing row (see R3.4)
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

Review of the first channel
---------------------------

The netlists and waveforms of the first channel's CI run were read, and the csa, shaper, bias
and refdiv were run on a short bench. The cases found, and those met while they were mended,
are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - Closing the reset with no charge on Cf moved shout in the signal direction by 1.09 fC
       (tt), 1.46 fC (ss_1p08V_85C), 1.15 fC (ss_1p08V_m40C) and 0.18 fC (ff), because the
       csa's input rested 1.6 to 2.2 mV above csaout. A noise hit after a trim search then
       fired the discriminator again.
     - serious
     - Input gate leakage found as the cause. Stronger DC feedback, reset_delay's supply draw
       cut, dummies on both sides of the switch.
     - own rows reset_pedestal (every corner) and reset_pedestal_mismatch (20 samples at tt)
   * - R3.2
     - The trim bench averaged its baseline over a window that could hold noise hits and
       resets. One sample at ss_1p08V_85C read 0.12 fC instead of about 0.57 fC.
     - serious
     - Noise ends before done, the baseline is read after done, and a hit or reset in that
       window fails the sample.
     - the trim rows; tests of the bench
   * - R3.3
     - The search noise was a white current at qin, with the spectrum of parallel noise at
       shout, while the chain's noise is mostly series noise. The vote saw fewer independent
       samples than a real channel.
     - serious
     - A seeded voltage in series with the detector, shaped from each sample's .noise output
       and AC transfer, and checked against that spectrum in every run.
     - the trim rows; tests of the noise source
   * - R3.4
     - The csa_swing row asked for the nominal Q/Cf at corners where cap_cmim is 10 % high.
     - moderate
     - Replaced by the chain's linearity at 20 and 30 pF.
     - own row linearity
   * - R3.5
     - The walk bench stopped with 'timestep too small' at ff_1p32V_m40C.
     - moderate
     - A 1 TOhm shunt and ten times the default gmin for every deck, chosen on whole runs of
       every deck at the four corners; the walk run shortened.
     - time_walk (stretch) at every corner
   * - R3.6
     - hyst, stab_shaper and vsref_step used behavioural current sources or an ideal 0.45 V
       source in place of bias, refdiv and the shaper.
     - moderate
     - These benches, stab_csa and stab_reset now run on bias, refdiv and the real next
       stage.
     - hysteresis_ratio, pm_shaper_ota, vsref_step, pm_charge_amp, pm_reset
   * - R3.7
     - idac5's netlist was written by a script.
     - moderate
     - Written by hand, the script and its test removed.
     - LVS of the drawn block, later
   * - R3.8
     - .ci/run never installed iverilog.
     - moderate
     - .ci/run installs make, iverilog and pip when missing.
     - CI on a clean machine
   * - R3.9
     - The train and walk operating points converged only through the transient fallback,
       which can leave reset_delay's latch undecided.
     - moderate
     - The logic's code outputs are held at their reset state while rstn is low, as the
       logic's asynchronous reset holds them, instead of at ngspice's initial 0; the armed
       latch gets a nodeset, and the solver starts with gmin stepping.
     - hit_train, time_walk and the trim rows, whose operating points now solve without the
       transient fallback
   * - R3.10
     - Sensitivity and the hit train ran at 20 pF only.
     - moderate
     - Own rows at 5 and 30 pF; ENC at 5 and 30 pF in the datasheet.
     - own rows sensitivity_pad_range and hit_train_pad_range
   * - R3.11
     - A glitch on hit during the search's final preset set the reset latch while rst_en was
       low, and the switch closed when rst_en rose at done (noiseless train at 30 pF).
     - serious
     - rst_en enters reset_delay's set gate.
     - hit_train_pad_range
   * - R3.12
     - The trim logic's input bridge had an unknown band, so a time point inside a clock edge
       gave the search an extra clock.
     - moderate
     - One threshold at half the supply; the trim bench checks done's time.
     - the trim rows
   * - R3.13
     - With the real bias the threshold LSB was 3.66 mV, 1.25 fC instead of 1 fC, because
       the bias gave 1.22 uA where 1 uA was assumed.
     - moderate
     - rthr scaled to 38.5 kOhm.
     - hysteresis_ratio (prints the LSB)
   * - R3.14
     - On the real blocks the ratio of hysteresis to LSB ran from 0.18 to 0.40 over the
       corners, over 0.33 at ss_1p08V_m40C, because the bias core's current was not PTAT over
       process.
     - breaks hysteresis_ratio
     - Cascoded bias core, DAC references from matched units, a pair kept in weak inversion.
     - hysteresis_ratio
   * - R3.15
     - A slow crossing at ff_1p32V_m40C gave two hits, because the discriminator's switching
       kicked shout through the supply by as much as its hysteresis.
     - breaks one hit per event
     - Constant-current gain stages, a starved inverter and a filtered rail for the output.
     - own row single_hit (every corner)
   * - R3.16
     - At the crossing ff_1p08V_85C the reset pedestal is 0.28 fC, because the input gate
       leaks most there and the csa's input rests 0.57 mV above csaout.
     - moderate, outside the sign-off corners
     - None yet. A stronger feedback device costs linearity at ff_1p32V_m40C.
     - crossings run (doc/crossings.rst); listed in signoff/pending

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - Nothing in DRC, LVS or the kit's mismatch models sees where a unit sits. An idac5 with
       all sixteen units of bit 4 in one half of the array, or a pair with both units of one
       side on the left, passes every one of them, although a process gradient across the
       array then becomes a DNL or an offset.
     - serious, unseen
     - scripts/centroid.py reads each unit's place from the GDS and fails when the centroid
       of a bit, of the reference units, or of either side of the discriminator's pair or
       load lies more than a tenth of a unit pitch off its array's centre.
     - ``make centroid`` in CI, with its tests and the layout fault
   * - R4.2
     - On its first extracted netlist the discriminator fired twice on one slow crossing,
       because the gate leads of the hysteresis switches ran beside sa and sb (2.4 fF each) and
       kicked a - b against the fresh decision. The schematic could not show it.
     - breaks one hit per event
     - sa and sb on short Metal1 links, fast nets on their own tracks under a supply track.
     - own rows single_decision (disc alone) and single_hit (channel)
   * - R4.3
     - With the disc extracted, the decision's delay on a slow ramp took the hysteresis ratio
       over 0.33 at ss_1p08V_m40C, and the disc's input offset (1.6 mV sigma) sat at its own
       row's limit.
     - breaks hysteresis_ratio
     - Hysteresis stack of 52 units; the second stage's mirror 24 um by 2 um.
     - hysteresis_ratio; own row input_offset (disc alone)

Model and trim logic
--------------------

The plan for the model, the trim logic's bench and the production procedure got the same
review before they were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The model bench runs without mismatch, because the model_peak row has no samples, so it
       cannot give a spread sample by sample. Comparing the model's untrimmed threshold of each
       channel with a transistor sample would compare two unrelated draws.
     - breaks the model's comparison with the transistors
     - Each mismatch sigma comes from the kit's mismatch parameters and the simulated gm/Id of
       the devices that set it (disc pair and loads, OTA pair and load, DAC units, trim centre).
       The model's untrimmed sigma is compared with the sigma of the trim bench's 20 samples as
       statistics, within the 99 % bounds of a sample sigma of 20.
     - goal model_untrimmed_sigma_ratio; model tests of the stage offset
   * - R5.2
     - A logic bench with a noiseless comparator gives eight equal samples at every step, so a
       majority of four passes it as well as the designed five.
     - a majority slip goes unseen
     - The bench drives directed steps of exactly four and exactly five high samples and checks
       the bit kept, besides its seeded noisy channels.
     - trim_logic_bench; fault trim_majority_four

Benches, model and logic
------------------------

A later review read the benches, the model, the production procedure, the trim logic and the
netlists of commit ca653a8, and ran some of them. Figures marked before are from the CI run of
ca653a8 (the same circuits as f881174), and figures marked after from the CI run of b7179f5,
unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - The sensitivity, noise and linearity benches set threshold code 5, so the discriminator
       fired during the 10 fC and 100 fC pulses and its edge kicked shout by about 0.5 mV, 1.7 %
       of the 10 fC peak. The trim bench read its gain at code 6 with the same kick.
     - figures carry a kick
     - Every bench that reads a gain sets code 31. At tt_1p20V_27C the sensitivity moved from
       2.91 to 2.89 mV/fC and the linearity error at 20 / 30 pF from 1.33 / 1.29 % to
       1.92 / 1.76 %.
     - sensitivity, enc, linearity rows; trim bench
   * - R6.2
     - The noise deck's .noise and the small-signal runs of the trim and model benches solved
       their own operating points unchecked, and a plain Newton solve can leave the csa in its
       power-up state.
     - a wrong figure would pass
     - Each run prints its operating point's csaout and shout and fails when either lies more
       than 10 mV from the transient's settled level at the same codes. The noise deck then
       prints no ENC. A copy of the deck with the bound set to 0.01 uV printed the error and no
       ENC (run once by hand, not in CI).
     - enc row, trim and model benches; tests of check_operating_point and of the model bench's
       front-end check
   * - R6.3
     - The model's leak limit was fitted from the tail of the pulse run whose peaks model_peak
       compares; a linear leak moved the 80 fC peak by -2.7 %.
     - the row judged its own calibration
     - The limit is fitted to a DC sweep of the current drawn from the input on the real front
       end, up to the 80 fC pulse's step. The pulse run gives the model only its pedestal.
     - model_peak row; tests of the leak fit
   * - R6.4
     - The shaper fit was degenerate: (A, tau1, tau2) and (A tau1 / tau2, tau2, tau1) give the
       same transfer, and the test recovered a CR-RC only from its start point.
     - the peak agreement rested on where the fit stopped
     - The fit works on the quadratic's coefficients and a real third pole, which any order of
       the poles gives alike, and is tested from four starts including the swapped one. The
       fix exposed a 15 % gain drop of the csa in the shaping band (doc/failures.rst).
     - model_peak row; shaper fit tests
   * - R6.5
     - production/trim.py printed a pass limit of -1.372 fC and a loss of 196.6 % at code 31,
       failed every channel at code 8, and ended in a traceback for a negative seed. A test
       required all 16 channels of a model chip to pass.
     - the tester's program accepts settings that cannot work
     - A code whose calibration error alone fills the 0.5 fC window (code 9 and up) is refused
       with exit status 2, a measured limit that is not positive likewise, the loss is
       computed only for a positive limit, and a negative seed is refused. The chip test
       bounds the pass count by the binomial spread of the model's expected yield.
     - tests of the production procedure
   * - R6.6
     - The DNL bench's failing test passed on any error in the log.
     - a broken deck passes
     - The test asserts the failed measure itself, and a deck with a missing include or cell
       must fail before the sweep.
     - tests/test_block_benches.py
   * - R6.7
     - The power row left out vref's draw, about 14 uA at 0.6 V.
     - understated power
     - The power bench adds vref's power. At tt_1p20V_27C the row reads 0.835 mW against
       0.826 mW.
     - power row
   * - R6.8
     - SETTLE was 2, but the synchroniser takes one of those clocks, so the first counted sample
       was hit 100 ns after the threshold dropped from code 3 to 0. vthr settles with about
       54 ns at tt and 65 ns at ss_1p08V_85C, not the 38 ns of the filter alone, so that
       sample saw the threshold 1.1 to 1.7 mV (two to three trim LSBs) from its final value.
     - biases the search low
     - SETTLE is 4, so the first counted sample is taken 300 ns after the step, 0.03 mV from
       the final value at tt and 0.05 mV at ss_1p08V_85C. The search now takes 73 clocks. The
       RTL's constants are sized to their counters, and Verilator -Wall --lint-only is clean.
       scripts/trim_budget.py ran five noise seeds on each of six mismatch samples (three at
       tt_1p20V_27C, three at ss_1p08V_85C) with the trim bench of ca653a8 and of 218be1b. The
       30 searches ended 0.57 codes below the code nearest the baseline on average before (15
       low, two of them by two codes, none high) and 0.37 codes below after (12 low, one high).
       The rest is the majority's own bias: a code whose trip lies just above the baseline fires
       in fewer than five of eight samples (datasheet, section "Trimmed spread").
     - trim_logic_bench and trim rows; trimmed-spread budget in the datasheet
   * - R6.9
     - The co-simulation deck repeated the RTL's reset values (threshold 31, trim 16) in its
       force gates, so a change of the RTL's reset would go unnoticed.
     - the operating point could disagree with the logic
     - A test simulates trim_search under reset in Icarus and compares each output with the
       level that the bridge forces, and is run against a copy of the RTL with another quiet
       code and trim centre, and against a bridge missing one gate.
     - tests/test_logic_reset.py
   * - R6.10
     - The netlists argued routine sizes, retold history and carried stale numbers (0.1 uA,
       0.12 V, 1/20, 1 uA); the datasheet repeated figures; production/trim.py opened with a
       30-line summary; benches/model_bench.py mixed decks, fits and figures in 456 lines.
     - style
     - Comments kept for labels and hazards, numbers measured again at tt (xmsu2 0.29 uA,
       xpload's saturation voltage 0.18 V, xnfd 50 nA, the feedback reference 1.2 uA),
       instances numbered in order, history left in doc/failures.rst. The datasheet gives each
       figure once. The model bench is split into decks, fits, groups and the comparison.
     - comparison of the stripped netlists before and after; power and sensitivity unchanged
   * - R6.11
     - Under 20 ns of walk is out of reach for leading-edge timing at code 1: an ideal 50 ns
       CR-RC on the 30/80 ns pulse gives 22.6 ns at 1 fC.
     - stretch row out of reach
     - The row stays printed. The model bench prints the walk of an ideal comparator at the
       model's trimmed mean threshold, and the datasheet gives the discriminator's share at
       each corner.
     - time_walk row; model bench's walk_floor_ns; test against a direct CR-RC convolution

CI time
~~~~~~~

The CI run of ca653a8 took 12,341 s of user CPU, 11,315 s on two cores, of which the trim
bench's 80 runs took about 8,000 s. The CI run of b7179f5 took 6,466 s on eight cores,
with no row, corner, sample or seed dropped, and the trim bench's 80 runs about 3,700 s. The costs that were cut, each measured on one deck at
tt_1p20V_27C:

- Operating points. Gmin stepping from zero took about 2000 iterations (4 s) in every deck. The
  trim and model benches solve one per sample and start the other decks from it, and each gmin
  step stops after 20 iterations.
- Largest steps. The gain, sensitivity, noise, linearity, pedestal and pile-up decks ran with a
  largest step of 1 ns; 2 ns moves their figures by less than 0.02 % (linearity by up to 0.013
  points). The hysteresis bench ran at 0.4 ns; 1.6 ns moves its ratio by at most 0.0003 at the
  four corners. The search and the hit train run at 5 ns between the clock's breakpoints. The walk bench ran at 1 ns throughout; it now runs at 5 ns with a time point
  every nanosecond while each pulse crosses the threshold, which gives 26.50 ns at tt against
  26.58 ns at 1 ns and 26.50 ns at 0.5 ns.
- Windows. The sensitivity, noise and linearity pulses start at 0.5 us in place of 2 us, with
  the same figures to the last printed digit at tt. Runs at another temperature than the
  search's end at done, and the untrimmed threshold is measured at 27 C only, where its rows
  are.
- Co-simulation. ngspice lowers trtol to 1 in a circuit with an XSPICE device; the search sets
  xtrtol to 7 and repeats a stalled run, the train and walk set it to 3 (7 stalled them now and
  then).
- The search's noise record uses 20 ns samples up to 17 MHz, in place of 10 ns up to 35 MHz,
  with the same rms at shout.

Whole range
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7.1
     - ENC 1680 e at 20 pF, fast process with bcs passives, 1.08 V, 85 C.
     - breaks the enc limit
     - Input device 1200 by 0.2 um, sink a quarter wider, sink gate filter twice as long,
       so 1446 e.
     - enc_range; own row enc_fast_hot
   * - R7.2
     - Search 90 us (20 pF) or 120 us (30 pF) after power-up mis-trims at ss_1p08V_m40C.
     - breaks the main function
     - start rises 150 us after the ramp.
     - power-up deck at 20 and 30 pF, outside CI
