Crossings of the ranges
=======================

The sign-off corners pair slow process with low supply and fast process with high supply and
cold, and the passives follow the transistors. The crossings below break those pairings:
slow and cold, fast and hot at low supply, and the passives at the opposite corner to the
transistors. Each block's shortest bench and the hit train ran once at each crossing, by
`make crossings` (configuration crossings/mamro_crossings.toml, `signoff sim` into
build/crossings), on the schematic of commit 5caf4b5 with the sign-off corners' options. The
rows are the sign-off rows of the same benches. These runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - limit
     - ss_1p08V_m40C
     - ff_1p08V_85C
     - ss, bcs passives, 1.08 V, 85 C
     - ff, wcs passives, 1.32 V, -40 C
   * - Bias start-up after the ramp (us)
     - at most 10
     - 0
     - not measured
     - 0
     - not measured
   * - Phase margin of the csa, 5 / 30 pF (deg)
     - at least 50
     - 72.4 / 108.5
     - 76.9 / 123.5
     - 83.2 / 134.9
     - 72.0 / 107.8
   * - Reset pedestal (fC)
     - at most 0.2
     - 0.053
     - **0.277, missed**
     - 0.077
     - 0.060
   * - Phase margin of the shaper's OTA (deg)
     - at least 50
     - 91.4
     - 85.3
     - 86.0
     - 91.9
   * - Sensitivity at 20 pF (mV/fC)
     - 2.4 to 3.6
     - 2.85
     - 2.85
     - 2.78
     - 2.79
   * - vsref step, codes 0 to 31 (mV)
     - less than 0.1
     - 0.016
     - 0.043
     - 0.043
     - 0.017
   * - Hysteresis over threshold LSB
     - at most 0.33
     - 0.28
     - 0.19
     - 0.20
     - 0.24
   * - Reset delay / switch closed (ns)
     - 120 to 300 / at least 60
     - 240 / 332
     - 175 / 252
     - 189 / 278
     - 212 / 285
   * - Hit train after the trim search (errors)
     - 0
     - 0
     - 0
     - 0
     - 0

Two cases are open and stand in signoff/pending under the key crossings.

Reset pedestal at ff_1p08V_85C
   The csa's input rests 0.57 mV above csaout there, against at most 0.18 mV at the sign-off
   corners, because the input gate leaks most with fast process and high temperature. The
   switch shorts that voltage at every reset. A wider feedback device would lower it, but it
   costs linearity at ff_1p32V_m40C (4.8 % against 5 % at 3.2 um), so the case is not mended.

Start-up bench at ff_1p08V_85C and at ff with wcs passives
   Both runs stopped with 'timestep too small' at about 1.5 us, just after the supply ramp,
   with 'trouble with node vref', so neither gives a figure. Run again by hand without the
   1 TOhm shunt, the first went through and the bias reached 90 % within the ramp, and the
   second stopped again. Whether the second is a numerical stall or a start-up fault is not
   known.
