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

Every figure below is from ngspice on a netlist in which the discriminator and both idac5 are
their extracted layouts (capacitance only, with mismatch) and the other blocks are schematics
with estimated wire loads, unless a table or paragraph says otherwise. None is from a model.
Figures come from the run of `.ci/run` that the README names, unless their table names another
run.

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
     - Detector pad, 5 to 30 pF. Negative charge moves csaout up by about 1.8 mV/fC.
   * - vref
     - input
     - 0.6 V reference. The channel draws 14 uA from it.
   * - thr0 to thr4
     - input
     - Global threshold code N, thr4 is the MSB, about 1 fC per code at 27 C.
   * - trim0 to trim4
     - input
     - Trim code T of the channel, trim4 is the MSB, centred at 16, about 0.2 fC per code.
   * - rst_en
     - input
     - Enables the reset. It must be low while the trim search runs.
   * - shout
     - output
     - Shaped monitor. It rests at vsref (about 0.45 V) and falls by about 2.9 mV/fC. Load up
       to 1 pF.
   * - hit
     - output
     - Full-swing hit pulse, high while shout is below the threshold.

Operation
---------

The csa has one PMOS input device with its source at vdd, an NMOS folded cascode and a PMOS
load, with a 0.5 pF cap_cmim as Cf. Its input and output rest at vdd minus the input device's
Vsg, from about 0.60 V at ss_1p08V_m40C to 0.94 V at ff_1p32V_m40C. A long-channel PMOS across
Cf holds the DC point. Its gate follows the output through a diode, so it carries at most about
13 nA for the signal polarity and is about 2 MOhm at rest, a decay time near 1 us. The input
device's thin gate leaks 20 to 95 pA into the input node, and the feedback device carries that
current with 0.02 to 0.18 mV across Cf (operating points of the pedestal deck at the four
corners, on the csa of commit 7d04045, which later commits left unchanged apart from its
switch dummies). The decay is kept that short because the reset switch
shorts this voltage at every reset, and the charge it takes off Cf is the leakage times the
decay time.

The shaper is an inverting CR-RC on a two-stage Miller OTA with the shaper reference vsref on
its positive input. vsref is a resistive divider of vref with a 9.6 pF filter. The shaper is
AC-coupled, so the moving DC level of the csa does not reach shout.

The threshold is

   vthr = vsref - rthr (N Ithr + (T - 16) Itrim)

Every DAC unit is steered either into rthr or straight back to vsref, so the current drawn from
vsref never depends on the codes. rthr is a string of five equal rppd units, 38.5 kOhm in all.
The threshold DAC feeds the bottom of the string and the trim DAC the tap below its first
unit, so the trim LSB is a fifth of the threshold LSB. Sixteen trim units are sourced back into
that tap, so trim code 16 leaves the threshold at N codes. Both unit currents are mirrored from
the bias block's core through stacks of units matched to the core, and the core's two NMOS
drains are held at the same voltage by cascodes. A code's voltage is therefore a ratio of rppd
resistors times a PTAT voltage, flat over process and proportional to absolute temperature.

The LSBs below are those that the hysteresis bench prints at each corner's own temperature in
the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_85C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - Threshold LSB (mV)
     - 2.95
     - 3.44
     - 2.21
     - 2.35
   * - Threshold LSB scaled to 27 C by absolute temperature (mV)
     - 2.95
     - 2.88
     - 2.84
     - 3.03
   * - Trim LSB, a fifth of the threshold LSB (mV)
     - 0.59
     - 0.69
     - 0.44
     - 0.47

The discriminator's input pair is 80 by 0.5 um PMOS at 5 uA, deep in weak inversion. A stack of
52 tail units steers 1/416 of the tail current to the side that has won, through minimum
switches under cascodes, so the hysteresis is a fixed fraction of the pair's Id/gm and scales
with absolute temperature like the threshold LSB. On the slow ramp of the hysteresis bench
the decision's delay adds about as much again, and that part does not scale with temperature,
so the ratio of hysteresis to LSB is highest at -40 C. Two further differential stages keep the
supply current the same whichever way the decision goes, a starved inverter follows them, and
the output inverters run from a local rail behind 20 kOhm and 1 pF. Without these, the edges of
the decision reached shout through the supply resistance and the csa's gain from vdd and gave
a second hit on a slow crossing.

Event-triggered reset
---------------------

The rising edge of hit sets a latch when the reset is armed and rst_en is high. The latch
charges the delay RC, and a Schmitt trigger on the RC closes the transmission gate across Cf. A
second RC sets how long the switch stays closed and then clears the latch. The latch is armed
again only after hit has been low, so a short hit resets as well as a long one and a hit held
high resets once. No cycle starts while rst_en is low, so a hit during the trim search cannot
close the switch when rst_en rises. The block draws no static current. Its Schmitt stages are
long-channel, its timing capacitors 0.5 pF, and it runs from a local rail behind 20 kOhm and
2 pF, so its current does not disturb the csa through the shared supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay from hit (ns)
     - Switch closed (ns)
     - Pedestal (fC)
     - Released charge (fC)
   * - tt_1p20V_27C
     - 199
     - 277
     - 0.082
     - +0.15
   * - ss_1p08V_85C
     - 252
     - 359
     - 0.082
     - +0.11
   * - ss_1p08V_m40C
     - 241
     - 332
     - 0.053
     - +0.09
   * - ff_1p32V_m40C
     - 155
     - 212
     - 0.064
     - +0.15

The switch is about 40 kOhm at typical, so Cf discharges with a time constant near 20 ns. The
closed time is long compared with that, because the switch must open only after the shaper's
input current has decayed. Half-size NMOS and PMOS dummies on both sides of the switch take back
its channel charge. The pedestal is shout's excursion in the signal direction when the switch
closes and opens with no charge on Cf, referred to the input. Over 20 mismatch samples at
tt_1p20V_27C it lies between 0.06 and 0.12 fC. The released charge is of the non-signal
polarity at every corner.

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
gain for 10 fC, the noise spectrum at shout by .noise and the transfer from a source in series
with the detector to shout by an AC run, all at 27 C. It then runs the search at 27 C with a
seeded noise voltage in series with the detector. The voltage is synthesised so that its
spectrum at shout follows the sample's own .noise spectrum from 80 kHz to 35 MHz and its rms
equals the .noise rms, and every run checks this in twelve bands from 100 kHz to 30 MHz. The
noise fades out after the search's last sample of hit, before done. The baseline is then read
on a quiet channel, and a hit or a reset between done and the ramp fails the sample. The
trimmed threshold at code 1 is found with a slow current ramp drawn out of qin, as shout's
distance below its baseline when hit rises, divided by the sample's gain. Where the sample's
temperature is not 27 C, the trimmed threshold is found again at that temperature with the
code of the search. The untrimmed threshold is found at code 6 with trim 16, less five code
steps of the same sample, because some untrimmed channels fire at code 1 with no charge.

Trimmed spread
--------------

.. list-table::
   :header-rows: 1

   * - Figure (fC)
     - tt_1p20V_27C
     - ss_1p08V_85C at 27 C
     - ff_1p32V_m40C at 27 C
   * - Trimmed threshold, lowest to highest
     - 0.73 to 1.03
     - 0.74 to 1.08
     - 0.75 to 1.05
   * - Trimmed threshold, mean
     - 0.91
     - 0.93
     - 0.89
   * - Trimmed spread about the mean (limit 0.5)
     - 0.188
     - 0.189
     - 0.159
   * - Trimmed sigma
     - 0.077
     - 0.101
     - 0.080
   * - Untrimmed sigma
     - 0.48
     - 0.50
     - 0.47
   * - Untrimmed spread about the mean
     - 0.92
     - 0.93
     - 0.91
   * - Trim codes found
     - 12 to 21
     - 10 to 20
     - 12 to 21

The untrimmed sigma fell from about 0.70 fC on the schematics of commit bff8c29 to 0.47 to
0.50 fC, because the discriminator's second-stage mirror, which gave the largest share of its
input offset, was made four times larger when the block was drawn. The 20 fixed samples are a
small draw. A second draw of 20 samples at tt_1p20V_27C (`signoff sim signoff/mamro.toml trim
--corner tt_1p20V_27C --samples 20 --seed 2`, on the schematic of commit 55dcabd, before the
layouts) gave trimmed thresholds of 0.77 to 1.18 fC, a spread of 0.23 fC about the mean and a
sigma of 0.117 fC, with an untrimmed sigma of 0.72 fC.

Trimmed at 27 C and measured again at -40 and 85 C (ten samples each, typical process), the
thresholds lie 0.20 fC and 0.31 fC from their means, against the 0.8 fC stretch goal.

The spread is budgeted term by term below, each measured on the transistors. Six mismatch
samples (samples 3, 7 and 12 at tt_1p20V_27C, and 2, 9 and 18 at ss_1p08V_85C, each taken
from the trim bench's run of that sample) were run by scripts/trim_budget.py: a noiseless sweep
of the trim code at threshold code 0 gives each code's static trip and the sample's best code,
a step from threshold code 0 to 1 gives the code-1 step, and the search is run with five noise
seeds. The figures are from those runs on the schematic of commit 5caf4b5, before the disc and
idac5 were drawn, and were not run again on the extracted blocks. The hysteresis term
is from five mismatch samples of the hysteresis bench at tt_1p20V_27C (`signoff sim
signoff/mamro.toml hyst --samples 5`) on the schematic of commit a12e125, before the layouts,
with the 37-unit hysteresis stack.

.. list-table::
   :header-rows: 1

   * - Term
     - Measured (fC)
     - How it enters
   * - Trim quantisation
     - LSB 0.200 to 0.215, so 0.059 rms; best-code residual 0.075 rms over the six samples
     - the code nearest the baseline still leaves up to half an LSB
   * - Decision noise of the eight-sample majority
     - 0.102 rms, pooled over the seeds of each sample
     - the search ends one code below the best code in 12 of 30 searches, never above and
       never two codes off, because the preset discriminator must rise past half its
       hysteresis
   * - Threshold DAC at code 1
     - 0.020 rms (code-1 step 0.988 to 1.037)
     - the trimmed threshold is read at code 1, the search runs at code 0
   * - Hysteresis
     - 0.007 rms (hysteresis 0.58 to 0.63 mV)
     - the search and the measurement both approach the trip from below, so only the
       hysteresis' own mismatch enters
   * - Reset pedestal
     - 0
     - no reset closes between the search and the measurement (a sample with one fails);
       in operation the pedestal is at most 0.12 fC over mismatch
   * - Search trip against measured trip
     - 0.008 rms, mean +0.035
     - the slow ramp at code 1 reads 0.019 to 0.050 fC above the static trip at code 0 plus
       the code-1 step, nearly the same for every sample

The root sum of the terms is 0.13 fC, against a measured trimmed sigma of 0.071 to 0.125 fC at the
three corners, so the terms account for the spread. Decision noise is the largest term. The first
channel's trimmed sigma of 0.27 fC came mostly from faults of its trim bench that no longer
exist: the logic's input bridge counted a clock edge twice whenever ngspice placed a time
point inside it, which cut search steps short, and the baseline was averaged over windows that
held noise hits and resets. The trim LSB was also 0.33 fC against 0.2 fC now.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_85C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - Sensitivity at 20 pF (mV/fC)
     - 2.91
     - 2.73
     - 2.85
     - 3.02
   * - Sensitivity at 5 and 30 pF (mV/fC)
     - 3.26, 2.71
     - 3.08, 2.54
     - 3.16, 2.66
     - 3.37, 2.81
   * - ENC at 20 pF, estimate from .noise (e)
     - 1387
     - 1453
     - 1119
     - 1309
   * - Linearity, 100 fC against ten times 10 fC, at 20 and 30 pF (%)
     - 1.33, 1.29
     - 0.95, 1.07
     - 0.73, 0.78
     - 2.72, 2.51
   * - Phase margin of the csa at 5 and 30 pF (deg)
     - 73.1, 112.8
     - 72.8, 112.1
     - 72.4, 108.5
     - 74.5, 115.3
   * - Phase margin of the csa with the switch closed, 5 and 30 pF (deg)
     - 71.6, 97.9
     - 71.7, 100.9
     - 71.5, 100.5
     - 72.5, 95.7
   * - Phase margin of the shaper's OTA (deg)
     - 88.5
     - 89.9
     - 91.3
     - 86.8
   * - Hysteresis over threshold LSB
     - 0.21
     - 0.22
     - 0.31
     - 0.20
   * - Time walk from 5 to 80 fC at code 1 (ns)
     - 26.6
     - 31.6
     - 28.0
     - 22.7
   * - Power at rest (mW)
     - 0.83
     -
     -
     -

ENC is an estimate from .noise on the whole chain with the reset switch open, divided by the
gain found for a 10 fC pulse. ngspice has no periodic noise analysis, so the noise of the
clocked parts is not included. The same estimate over the four corners is 577 to 747 e at
5 pF and 1516 to 1966 e at 30 pF, from `signoff sim signoff/mamro.toml noise --at
cdet=5e-12,2e-11,3e-11` on the schematic of commit 5caf4b5, before the layouts (its 20 pF
figures lie within 3 e of the CI run's).

Layout
------

The discriminator and idac5 are drawn in KLayout from the kit's PCells, each by one short
Python script (layout/disc.py, layout/idac5.py), and `make layout` writes their GDS into
build/gds. Both instances of idac5 in the channel use the same layout. The other blocks are
not drawn yet and are simulated as schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Devices, schematic and extracted
     - DRC
     - LVS
     - Centroid check
   * - disc
     - 96 by 107
     - 10344
     - 83 and 140
     - no violation
     - match
     - every group on centre
   * - idac5
     - 70 by 107
     - 7511
     - 73 and 92
     - no violation
     - match
     - every group on centre

idac5 places its sixteen reference units and its 31 bit units (all 1 um by 20 um) in one array
of five rows by nineteen columns. The middle three rows hold the units and four inner
dummies, and a ring of dummies surrounds them. Every group is point-symmetric about the
centre, with bit 0's single unit in the middle:

.. code-block:: text

   dd3r424r313r424r3dd
   dr4r4r4r404r4r4r4rd
   dd3r424r313r424r3dd

The cascodes stand beside the array in fingers of 16 to 64 um, and the switches and
inverters of each bit sit in a row below them. In the discriminator the input pair is drawn as
four units a side in two rows (dABBAd over dBAABd) and the diode loads as two units a side
(dABBAd), with dummies at the ends. Fast nets (e, d, hitn, out) take their own routing tracks
under a supply track, apart from the quiet ones, and the nodes under the hysteresis switches
stay on short first-metal links, because 2 fF from a switching gate lead there undid a fresh
decision.

The layouts are extracted with capacitance only by signoff's Magic flow, and every channel
bench, the trim search's samples included, simulates the extracted disc and both extracted
idac5 with mismatch. `make centroid` reads every unit's place from the GDS and fails when the
centroid of a bit, of the reference units, or of either side of the pair or the loads lies
more than a tenth of a unit pitch off its array's centre, a fault that DRC, LVS and the kit's
mismatch models cannot see.

.. figure:: disc_layout.png

   The discriminator's layout, drawn from build/gds/disc.gds by scripts/plot_layout.py.

.. figure:: idac5_layout.png

   idac5's layout, drawn from build/gds/idac5.gds by scripts/plot_layout.py.

The blocks' own rows, from the CI run, on their extracted layouts:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - disc input offset, mean - 3 sigma and mean + 3 sigma over 20 samples at tt (mV)
     - within -6 to 6
     - -3.64 and 2.95
   * - disc edges of out over one slow crossing each way, at every corner
     - exactly 2
     - 2
   * - idac5 worst DNL over 20 samples at tt (LSB)
     - at most 0.5
     - 0.181

The input offset's limit follows from the trim range. The trim DAC reaches 16 LSB of 0.59 mV
either side (9.4 mV), so an offset within 6 mV at 3 sigma leaves the untrimmed spread about
4.5 sigma inside it.

Limitations
-----------

The time walk from 5 to 80 fC is above the 20 ns goal at every corner. After the supply ramps
up, the csa's DC point needs tens of microseconds to settle, because the input gate's leakage
holds the input low until the feedback device recovers it. At the crossing of the fast process
with 1.08 V and 85 C the reset pedestal is 0.28 fC, above the 0.2 fC of the sign-off corners,
because the input gate leaks most there (doc/crossings.rst).
The crossings run (doc/crossings.rst) was made on the schematics before the discriminator and
idac5 were drawn and has not been run again with the extracted blocks. Magic extracts every
finger as a device, so the extracted blocks make the channel's benches about a third slower
than the schematics, and CI takes close to its 30 minutes.
