Crossings of the ranges
=======================

The sign-off corners pair slow process with low supply and fast process with high supply and
cold, and the passives follow the transistors. The crossings below break those pairings:
slow and cold, fast and hot at low supply, and the passives at the opposite corner to the
transistors. Each block's shortest bench and the hit train ran once at each crossing, by
`make crossings` (configuration crossings/mamro_crossings.toml, `signoff sim` into
build/crossings) on commit d73194f, with the discriminator and both idac5 extracted, the other
blocks as schematics and the sign-off corners' options. The rows are the sign-off rows of the
same benches. These runs are outside CI.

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
     - 0.06
     - 0
     - 0
   * - Phase margin of the csa, 5 / 30 pF (deg)
     - at least 50
     - 76.0 / 103.6
     - 82.6 / 120.5
     - 83.5 / 121.6
     - 74.7 / 102.9
   * - Reset pedestal (fC)
     - at most 0.2
     - 0.067
     - **0.272, missed**
     - 0.099
     - 0.043
   * - Phase margin of the shaper's OTA (deg)
     - at least 50
     - 91.5
     - 85.4
     - 85.8
     - 91.9
   * - Sensitivity at 20 pF (mV/fC)
     - 2.4 to 3.6
     - 2.84
     - 2.78
     - 2.85
     - 2.79
   * - vsref step, codes 0 to 31 (mV)
     - less than 0.1
     - 0.014
     - 0.049
     - 0.047
     - 0.016
   * - Hysteresis over threshold LSB
     - at most 0.33
     - 0.30
     - 0.17
     - 0.18
     - 0.25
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

One case is open and stands in signoff/pending under the key crossings.

Reset pedestal at ff_1p08V_85C
   The csa's input rests 0.53 mV above csaout there, against at most 0.22 mV at the sign-off
   corners, because the input gate leaks most with fast process and high temperature. The
   switch shorts that voltage at every reset. A wider feedback device would lower it, but in
   an earlier circuit 3.2 um took the linearity at ff_1p32V_m40C to 4.8 % against 5 %, so the
   case is not mended.
