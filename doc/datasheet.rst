Mamro readout channel
=====================

Mamro is one readout channel for gas-electron-multiplier pad detectors, a hard macro in IHP
SG13G2 on the 1.2 V sg13_lv devices. A charge amplifier integrates negative charge of 1 to
100 fC from a 5 to 30 pF pad. A CR-RC shaper with 50 ns time constants forms the pulse, and a
continuous-time discriminator compares it with a threshold set by two 5-bit current DACs. Each
hit is delayed past the charge collection by an RC of rppd and cap_cmim and then closes a
switch across the feedback capacitor, so the amplifier returns to its baseline within a few
hundred nanoseconds instead of piling up. The event-triggered reset follows the reset trigger
of the GEMINI chip (Design and Development of an Integrated Readout System for the Triple-GEM
Detector, GEMINI part, section "Reset Trigger"). A binary search in logic sets a 5-bit trim per
channel.

Every figure below is from ngspice on the schematic with estimated wire loads. None is from an
extracted layout, because no block is drawn yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V. Noise on vdd reaches csaout multiplied by Ct/Cf (about 43), so a clean
       analog supply is required.
   * - qin
     - input
     - Detector pad. Negative charge moves csaout up by about 1.8 mV/fC.
   * - vref
     - input
     - 0.6 V reference. The channel draws 14 uA from it.
   * - thr0 to thr4
     - input
     - Global threshold code N, thr4 is the MSB, 1 fC per code at 3 mV/fC and 27 C.
   * - trim0 to trim4
     - input
     - Trim code T of the channel, trim4 is the MSB, centred at 16, about 0.33 fC per code.
   * - rst_en
     - input
     - Enables the reset switch. It must be low while the trim search runs.
   * - shout
     - output
     - Shaped monitor. It rests at vsref (about 0.45 V) and falls by about 3 mV/fC. Load up
       to 1 pF.
   * - hit
     - output
     - Full-swing hit pulse, high while shout is below the threshold.

Operation
---------

The csa has one PMOS input device with its source at vdd, an NMOS folded cascode and a PMOS
load, with a 0.5 pF cap_cmim as Cf. Its input and output rest at vdd minus the input device's
Vsg, from about 0.60 V at ss_1p08V_m40C to 0.94 V at ff_1p32V_m40C. A long-channel PMOS across
Cf holds the DC point. Its gate follows the output through a diode at 50 nA, so it carries about
1 nA for the signal polarity and restores the other polarity quickly.

The shaper is an inverting CR-RC on a two-stage Miller OTA with the shaper reference vsref on
its positive input. vsref is a resistive divider of vref with a 9.6 pF filter. The shaper is
AC-coupled, so the moving DC level of the csa does not reach shout.

The threshold is

   vthr = vsref - rthr (N Ithr + (T - 16) Itrim)

Every DAC unit is steered either into rthr or straight back to vsref, so the current drawn from
vsref never depends on the codes. Both unit currents are mirrored from the PTAT bias and rthr is
rppd like the bias resistor, so a code's voltage is flat over process and scales with absolute
temperature. The trim DAC feeds a tap one third of the way down rthr, and sixteen trim units
are sourced back into that tap, so trim code 16 leaves the threshold at N codes.

The discriminator is a PMOS pair in weak inversion. A tail unit twenty times as long as the
others steers 1/320 of the tail current to the side that has won, which gives about 0.8 mV of
hysteresis at 27 C. The hysteresis scales with absolute temperature like the threshold LSB, so
their ratio stays between 0.23 and 0.29 at the four corners.

Event-triggered reset
---------------------

The rising edge of hit sets a latch. The latch charges the delay RC, and a Schmitt trigger on
the RC closes the transmission gate across Cf when rst_en is high. A second RC sets how long the
switch stays closed and then clears the latch. The latch is armed again only after hit has been
low, so a short hit resets as well as a long one and a hit held high resets once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay from hit (ns)
     - Switch closed (ns)
   * - tt_1p20V_27C
     - 181
     - 254
   * - ss_1p08V_85C
     - 234
     - 325
   * - ss_1p08V_m40C
     - 260
     - 362
   * - ff_1p32V_m40C
     - 141
     - 199

The switch is about 40 kOhm at typical, so Cf discharges with a time constant near 20 ns. The
closed time is long compared with that, because the switch must open only after the shaper's
input current has decayed. Opening earlier leaves charge on Cf that the next reset returns in
the signal direction. Half-size NMOS and PMOS dummies on the input take back the switch's
channel charge. The charge released on opening is +0.04 to +0.08 fC at the four corners,
of the non-signal polarity.

Trim search
-----------

trim_search runs on the 10 MHz clock. On the rising edge of start it drops rst_en, forces the
threshold code to 0 and searches the trim code from its MSB. Each step sets the trial code,
drives the threshold code to 3 for one clock to preset the discriminator low, waits two clocks
and takes eight samples of hit through a two-flop synchroniser. A bit is kept when five or more
samples are high, because a channel that fires at code 0 sits above its baseline and needs a
higher trim code. After the last step the threshold code is restored, preset once more and
allowed to settle, and then rst_en rises and done is asserted. Out of reset the logic drives
threshold code 31, which keeps the channel quiet until the first clock.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
   * - start synchronisation
     - 2
   * - each of five steps (preset, settle, eight samples)
     - 11
   * - restore, preset and settle
     - 4
   * - total, start to done
     - about 61 (6.1 us)

The trim bench checks the search on fixed-seed mismatch samples. For each sample it finds the
gain for 10 fC and the noise at shout by .noise at 27 C, runs the search at 27 C with a seeded
input noise current scaled so that shout carries that noise, and then finds the trimmed
threshold at code 1 with a slow current ramp drawn out of qin. The threshold is shout's
distance below its baseline when hit rises, divided by the sample's gain. Where the sample's
temperature is not 27 C, the trimmed threshold is found again at that temperature with the
code of the search. The untrimmed threshold is found at code 6 with trim 16, less five code
steps of the same sample, because some untrimmed channels fire at code 1 with no charge.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Range over the four corners
   * - Sensitivity at 20 pF
     - 2.96 mV/fC
     - 2.77 to 3.10 mV/fC
   * - ENC at 20 pF (estimate from .noise)
     - 1356 e
     - 1119 to 1434 e
   * - Power at rest
     - 0.81 mW
     - 0.47 to 0.89 mW
   * - Phase margin of the csa, 5 pF and 30 pF
     - 72.6 and 112.9 deg
     - at least 72.4 deg
   * - Phase margin of the shaper's OTA
     - 93 deg
     - at least 91 deg
   * - Time walk from 5 to 80 fC at code 1
     - 28 ns
     - 23 to 34 ns

The figures come from the sign-off benches, in the CI run that the README's table of results
names, except power at the corners other than typical and the time walk, which come from the
same benches run one at a time with `signoff sim`. ENC is an estimate from .noise on the whole chain
with the reset switch open, divided by the gain found for a 10 fC pulse. ngspice has no
periodic noise analysis, so the noise of the clocked parts is not included.

Limitations
-----------

The csa keeps 91 % of the charge at typical, so 100 fC moves csaout by 0.182 V instead of
0.2 V, and less at the slow corners. The time walk from 5 to 80 fC is 23 to 34 ns against a
20 ns goal. After the supply ramps up, the csa's DC point needs several tens of microseconds to
settle at ss_1p08V_m40C, because its feedback device carries about 1 nA.
