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
Detector, GEMINI part, section "Reset Trigger"). A binary search in SystemVerilog sets a 5-bit
trim per channel, and a production procedure checks the result on the tester.

.. code-block:: text

   qin ──[csa]── csaout ──[shaper: CR-RC on ota_miller]── shout ──(−)[disc]── hit ──┬──> hit
   Cdet    ^ switch across Cf                                     (+) vthr            │
           └──────── rst ──[reset_delay: latch, RC, Schmitt]── rst_en ────────────────┘
   vref 0.6 V ──[refdiv]── vsref ≈ 0.45 V (shaper reference, threshold return)
   [bias] beta multiplier ──> every bias current   [threshold] two steering idac5 into rthr
   [trim_search] SystemVerilog on the 10 MHz clock ──> trim, threshold code and rst_en

Every figure is marked with its source. *Extracted* figures are from ngspice on the channel
netlist in which the discriminator and both idac5 are their extracted layouts (capacitance
only, with mismatch) and the other blocks are schematics with estimated wire loads. *Model*
figures are from the Python model in model/, whose parameters the model bench takes from block
runs at the same corner. Unless a table names another run, every figure is from the run of
`make signoff` on commit d73194f that the README names. The trim logic's figures come from the
Icarus benches and the OpenROAD flow of that run.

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
     - Detector pad, 5 to 30 pF. Negative charge moves csaout up.
   * - vref
     - input
     - 0.6 V reference, about 14 uA drawn.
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
     - Shaped monitor. It rests at vsref (about 0.45 V) and falls with the charge. Load up to
       1 pF.
   * - hit
     - output
     - Full-swing hit pulse, high while shout is below the threshold.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Pad capacitance
     - 5 pF
     - 20 pF
     - 30 pF
   * - Input charge, negative, pulse of 30 ns rise and 80 ns fall
     - 1 fC
     -
     - 100 fC
   * - Reference vref
     -
     - 0.6 V
     -
   * - Clock of trim_search
     -
     - 10 MHz
     -
   * - Load on shout
     -
     -
     - 1 pF
   * - From the start of the supply ramp to the first rising edge of start, any pad of
       5 to 30 pF (Trim search)
     - 150 us
     -
     -

The corners are tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m40C and ff_1p32V_m40C, with the passives
at the process corner of the transistors.

Electrical characteristics
--------------------------

Extracted channel, each figure at its corner's own temperature. The limits are the
specification's, or the project's own rows where marked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1p20V_27C
     - ss_1p08V_85C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - Sensitivity at 20 pF (mV/fC)
     - 2.4 to 3.6
     - 2.90
     - 2.72
     - 2.84
     - 3.01
   * - Sensitivity at 5 and 30 pF (mV/fC), own row
     - 2.4 to 3.6
     - 3.18, 2.73
     - 3.00, 2.56
     - 3.09, 2.69
     - 3.29, 2.84
   * - ENC at 20 pF, estimate from .noise (e)
     - at most 1600
     - 1173
     - 1239
     - 940
     - 1102
   * - ENC at 20 pF at 1.08 and 1.32 V, at -40 C and then at 85 C (e)
     - at most 1600
     - 1007, 999; 1316, 1303
     - 940, 932; 1239, 1227
     - not run, as the process and passives are those of ss_1p08V_85C
     - 1110, 1102; 1446, 1434
   * - Linearity, 100 fC against ten times 10 fC, 20 and 30 pF (%), own row
     - at most 5
     - 1.52, 1.36
     - 0.80, 0.73
     - 1.27, 1.23
     - 3.36, 3.10
   * - Hit train after the trim search at code 1, errors at 20, 5 and 30 pF
     - 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Phase margin of the csa at 5 and 30 pF (deg)
     - at least 50
     - 76.9, 107.6
     - 76.6, 107.1
     - 76.0, 103.6
     - 77.6, 109.3
   * - Phase margin of the csa with the switch closed, 5 and 30 pF (deg), own row
     - at least 45
     - 75.7, 99.2
     - 75.8, 101.4
     - 75.2, 99.1
     - 75.8, 97.0
   * - Phase margin of the shaper's OTA (deg)
     - at least 50
     - 88.6
     - 90.0
     - 91.5
     - 86.9
   * - Bias start-up after the supply ramp's end (us)
     - at most 10
     - 0
     - 0
     - 0
     - 0
   * - Power at rest, vdd and vref (mW)
     - at most 1.5 at tt
     - 0.954
     - 
     - 
     - 
   * - Hysteresis over threshold LSB, own row
     - at most 0.33
     - 0.20
     - 0.21
     - 0.30
     - 0.20
   * - Hit pulses on one slow crossing, own row
     - exactly 1
     - 1
     - 1
     - 1
     - 1
   * - Reset delay from hit (ns), own row
     - 120 to 300
     - 199
     - 252
     - 240
     - 155
   * - Reset switch closed after a 50 ns hit (ns), own row
     - at least 60
     - 277
     - 359
     - 332
     - 212
   * - Reset pedestal (fC), own row; 20 mismatch samples at tt
     - at most 0.2
     - 0.089; 0.073 to 0.126
     - 0.108
     - 0.067
     - 0.043
   * - Charge released by the switch (fC), own row
     - at least -0.2
     - +0.133
     - +0.107
     - +0.089
     - +0.116
   * - vsref step between codes 0 and 31 (mV), own row
     - under 0.1
     - 0.024
     - 0.042
     - 0.014
     - 0.015
   * - csaout drift over three 40 fC hits at code 20 (mV), own row
     - at most 10
     - 0.34
     - 0.45
     - 0.42
     - 0.34
   * - Time walk, 5 to 80 fC at code 1 (ns), stretch
     - under 20
     - 26.2
     - 31.3
     - 27.7
     - 22.4

ENC is an estimate from .noise on the whole chain with the reset switch open, divided by the
gain found for a 10 fC pulse at threshold code 31. It is highest with the fast process and its
bcs passives at 85 C, where the shaping time constants are shortest, and the project's own row
holds that case at 1.08 V to the same limit. ngspice has no periodic noise analysis, so
the noise of the clocked parts is not included. Power is that of vdd and vref together.

Operation
---------

The csa has one PMOS input device with its source at vdd, an NMOS folded cascode and a PMOS
load, with a 0.5 pF cap_cmim as Cf. The input device is 1200 by 0.2 um and carries about
460 uA at tt_1p20V_27C at a gm/Id of 24, so its series noise leaves margin where the fast
passives shorten the shaping. Its input and output rest at vdd minus the input device's Vsg,
from about 0.62 V at ss_1p08V_m40C to 0.95 V at ff_1p32V_m40C. A long-channel PMOS across
Cf holds the DC point. Its gate follows the output through a diode, so it carries at most about
15 nA for the signal polarity and is about 2 MOhm at rest, a decay time near 1 us. The input
device's thin gate passes 47 to 107 pA at the input node (operating points of the noise deck's
netlists at the four corners, solved by hand outside CI on the circuit of d73194f), and the
feedback device carries that current with 0.18 to 0.22 mV across Cf (the pedestal deck's
offset in the named run). The reset switch shorts this voltage at every reset, so the decay is kept
short to hold the charge it takes off Cf small.

The shaper is an inverting CR-RC on a two-stage Miller OTA with vsref on its positive input.
vsref is a resistive divider of vref with a 9.6 pF filter. The shaper is AC-coupled, so the
moving DC level of the csa does not reach shout.

The threshold is

   vthr = vsref - rthr (N Ithr + (T - 16) Itrim)

Every DAC unit is steered either into rthr or straight back to vsref, so the current drawn from
vsref never depends on the codes. rthr is a string of five equal rppd units, 38.5 kOhm in all.
The threshold DAC feeds the bottom of the string and the trim DAC the tap below its first
unit, so the trim LSB is a fifth of the threshold LSB. Sixteen trim units are sourced back into
that tap, so trim code 16 leaves the threshold at N codes. Both unit currents are mirrored from
the bias block's core through stacks of units matched to the core, so a code's voltage is a
ratio of rppd resistors times a PTAT voltage, flat over process and proportional to absolute
temperature. vthr settles after a code step with a time constant of about 54 ns at tt_1p20V_27C
and 65 ns at ss_1p08V_85C (rthr with the 1 pF filter and the DAC's output capacitance; one
search deck of sample 1 at each corner, run outside CI).

.. list-table:: LSBs from the hysteresis bench, at each corner's own temperature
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

The discriminator's input pair is 80 by 0.5 um PMOS in weak inversion. A stack of 52 tail units
steers 1/416 of the tail current to the side that has won, through minimum switches under
cascodes, so the hysteresis is a fixed fraction of the pair's Id/gm and scales with absolute
temperature like the threshold LSB. On the slow ramp of the hysteresis bench the decision's
delay adds about as much again, and that part does not scale with temperature, so the ratio of
hysteresis to LSB is highest at -40 C. Two further differential stages keep the supply current
the same whichever way the decision goes, a starved inverter follows them, and the output
inverters run from a local rail behind 20 kOhm and 1 pF.

The rising edge of hit sets a latch in reset_delay when the reset is armed and rst_en is high.
The latch charges the delay RC, and a Schmitt trigger on the RC closes the transmission gate
across Cf. A second RC sets how long the switch stays closed and then clears the latch. The
latch is armed again only after hit has been low, so a short hit resets as well as a long one
and a hit held high resets once. No cycle starts while rst_en is low. The block draws no static
current and runs from a local rail behind 20 kOhm and 2 pF. The switch is about 40 kOhm at
typical, so Cf discharges with a time constant near 20 ns, and half-size dummies on both sides
of it take back its channel charge. The pedestal is shout's excursion in the signal direction
when the switch closes and opens with no charge on Cf, referred to the input.

Time walk
---------

Leading-edge timing at code 1 cannot reach the 20 ns of the stretch goal. An ideal 50 ns CR-RC
on the 30/80 ns pulse gives 22.7 ns from 5 to 80 fC at a 1 fC threshold (model/channel.py on an
ideal CR-RC, checked by a direct convolution in the tests). The model bench prints the walk of
an ideal comparator on each corner's fitted chain at the model's trimmed mean threshold, and
the rest of the walk bench's figure is the discriminator's delay at small overdrive.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt_1p20V_27C
     - ss_1p08V_85C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - Walk bench, extracted channel
     - 26.2
     - 31.3
     - 27.7
     - 22.4
   * - Ideal comparator on the model's chain at its trimmed mean threshold
     - 25.0
     - 29.9
     - 24.3
     - 20.7
   * - Discriminator's share, the difference
     - 1.2
     - 1.4
     - 3.4
     - 1.7

Trim search
-----------

trim_search runs on the 10 MHz clock. On the rising edge of start it drops rst_en, forces the
threshold code to 0 and searches the trim code from its MSB. Each step sets the trial code,
drives the threshold code to 3 for one clock to preset the discriminator low, waits four clocks
and takes eight samples of hit through a two-flop synchroniser. The synchroniser takes two of
the four clocks, so the first sample counted is hit 300 ns after the threshold's step, when
vthr lies within 0.05 mV of its final value. A bit is kept when five or more samples are high,
because a channel that fires at code 0 sits above its baseline and needs a higher trim code.
After the last step the threshold code is restored, preset once more and allowed to settle, and
then rst_en rises and done is asserted. Out of reset the logic drives threshold code 31, which
keeps the channel quiet until the first clock.

The search needs shout at its final baseline, so start may rise only 150 us after the supply
ramp starts, for any pad of 5 to 30 pF. At power-up the csa's input rests about half a volt
below its output, with csaout at vdd, until the feedback device has carried away the charge that
the input gate's leakage leaves on the input. csaout then falls back to its operating point, and
while it moves the AC-coupled shaper holds shout up to 3.1 fC above its final baseline. The
recovery moves the input node, pad included, so it takes longer with a larger pad. A search
started too early trims against that displaced baseline. In cases reported on the circuit of
commits 07875bd and 7cabd1b, which is the same, and not run again here, a search started 90 us
after the ramp at ss_1p08V_m40C with a 20 pF pad, and one started 120 us after the ramp at the
same corner with a 30 pF pad, each ended far below the settled channel's trim code (7 against
14 with the 30 pF pad), and once the csa had settled each left a channel that fired with no
charge and stayed high. Started 150 us (20 pF) and 160 us (30 pF) after the ramp, the same
cases trimmed and counted the hit train correctly.

.. list-table:: shout after power-up (power-up deck, channel with disc and idac5 extracted, vdd,
   logic levels and vref ramped from 0 in 1 us, the codes held as in reset; 20 pF pad from the
   run of commit e8b1052, the command of `make powerup_20p`, at the four sign-off corners; 30 pF
   pad from `make powerup_30p` on commit 8c25af1)
   :header-rows: 1

   * - Corner
     - Last time shout leaves 0.1 fC of its final baseline, from the ramp's start, 20 pF (us)
     - Same, 30 pF (us)
     - Highest excursion above the final baseline after 10 us, 20 pF (fC)
     - Same, 30 pF (fC)
   * - tt_1p20V_27C
     - 85.5
     - 111.9
     - 2.67
     - 2.77
   * - ss_1p08V_85C
     - 105.6
     - 138.8
     - 2.56
     - 2.65
   * - ss_1p08V_m40C
     - 119.0
     - 145.5
     - 1.24
     - 1.28
   * - ff_1p32V_m40C
     - 60.2
     - 78.1
     - 2.98
     - 3.10
   * - ss_1p32V_m40C, a crossing (ss, wcs passives, 1.32 V, -40 C)
     - not run
     - 147.4
     - not run
     - 1.39

The 150 us wait is the longest of these times, 147.4 us with the 30 pF pad at the crossing
ss_1p32V_m40C, rounded up. At each corner run with both pads the 20 pF time is 18 to 24 %
shorter than the 30 pF one. Pads below 20 pF were not run; the recovery moves less charge
there, so it is expected to end sooner. The deck was run with a 1 us ramp only; the other
crossings of the ranges and slower ramps were not run.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
   * - start synchronisation and edge
     - 3
   * - each of five steps (preset, settle, eight samples)
     - 13
   * - restore, preset and settle
     - 5
   * - total, from the first edge with start high to done
     - 73 (7.3 us)

The trim bench checks the search on fixed-seed mismatch samples. For each sample it solves the
operating point once, finds the gain for 10 fC at code 31 and the noise spectrum at shout by
.noise, and checks the operating point of that .noise run against the transient's rest state.
It then runs the search at 27 C with a seeded noise voltage in series with the detector, whose
spectrum at shout follows the sample's own .noise spectrum from 80 kHz to 17 MHz and whose rms
equals the .noise rms. The noise fades out after the search's last sample of hit, before done.
The baseline is then read on a quiet channel, and a hit or a reset between done and the ramp
fails the sample. The trimmed threshold at code 1 is found with a slow current ramp drawn out of
qin, as shout's distance below its baseline when hit rises, divided by the sample's gain. At
another temperature the trimmed threshold is found again there with the code of the search.
The untrimmed threshold is found at tt_1p20V_27C, where its rows are, at code 6 with trim 16,
less five code steps of the same sample, because some untrimmed channels fire at code 1 with no
charge.

.. figure:: train.png

   The trim search, then hits of 80, 2, 20, 2 and 80 fC at threshold code 1, tt_1p20V_27C,
   20 pF (extracted channel, train bench of the run of commit d73194f, drawn by scripts/plot_train.py).

Trim logic
----------

.. list-table:: Ports of trim_search
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low. In reset thr is 31, trim 16, rst_en and done low.
   * - start
     - input
     - A rising edge starts a search. Synchronised by two flops.
   * - hit
     - input
     - The channel's hit output. Synchronised by two flops.
   * - thr_code[4:0]
     - input
     - The chip's global threshold code, passed to thr outside a search.
   * - thr[4:0], trim[4:0]
     - output
     - The channel's threshold and trim codes (pins thr0 to thr4 and trim0 to trim4).
   * - rst_en
     - output
     - Low from start to done, so that no reset disturbs the search.
   * - done
     - output
     - High from the end of a search to the next start.

A self-checking testbench in Icarus (tb/trim_search_tb.sv) runs trim_search around a
behavioural channel with an offset, the hysteresis, seeded Gaussian noise and the code steps.
It checks every clock against the expected sequence, drives directed steps of exactly four and
exactly five high samples, and resets a search in its middle. A second bench
(tb/trim_search_reset_tb.sv) drives every input unknown, applies the reset and fails on any
unknown output bit afterwards. The co-simulation bridge of the channel benches forces the
reset levels of the RTL while rst_n is low, and a test compares them with the RTL's in Icarus.
The logic goes through the stock OpenROAD flow for ihp-sg13g2 (flow/) with the 10 MHz clock, a
5 % derate either way, and the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries,
with the wiring capacitance 12 % up at the slow corner and 12 % down at the fast one.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - Failed checks of the self-checking bench
     - 0
     - 0
   * - Unknown output bits after reset
     - 0
     - 0
   * - Planted fault trim_majority_four (a bit kept on four of eight samples)
     - caught
     - caught
   * - Setup slack, slow corner, 5 % derate (ns)
     - at least 0
     - 4.688
   * - Hold slack, fast corner, 5 % derate (ns)
     - at least 0
     - 0.131
   * - Router violations
     - 0
     - 0

Trimmed spread
--------------

Trim bench, extracted channel, 20 fixed-seed mismatch samples at each process and supply
corner, trimmed and measured at 27 C:

.. list-table::
   :header-rows: 1

   * - Figure (fC)
     - Limit
     - tt_1p20V_27C
     - ss_1p08V_85C at 27 C
     - ff_1p32V_m40C at 27 C
   * - Trimmed threshold, lowest to highest
     -
     - 0.87 to 1.14
     - 0.84 to 1.29
     - 0.79 to 1.22
   * - Trimmed threshold, mean
     -
     - 1.00
     - 1.03
     - 0.96
   * - Trimmed spread about the mean
     - at most 0.5
     - 0.141
     - 0.252
     - 0.257
   * - Trimmed sigma
     -
     - 0.080
     - 0.116
     - 0.115
   * - Untrimmed sigma
     - reported
     - 0.48
     -
     -
   * - Untrimmed spread about the mean
     - reported
     - 0.92
     -
     -
   * - Trim codes found
     -
     - 13 to 21
     - 11 to 21
     - 14 to 21

Trimmed at 27 C and measured again at -40 and 85 C (ten samples each, typical process), the
thresholds lie within 0.27 fC of their means at both ends, against the 0.8 fC stretch goal.

The spread's budget was measured term by term on six mismatch samples (3, 7 and 12 at
tt_1p20V_27C, and 2, 9 and 18 at ss_1p08V_85C) by scripts/trim_budget.py: a noiseless sweep of
the trim code at threshold code 0 gives each code's static trip and the code nearest the
baseline, a step from code 0 to 1 gives the code-1 step, and the search is run with five noise
seeds. The search keeps a bit only when the channel fires in five of eight samples, so it ends
at the highest code whose trip lies below the baseline, which is one code under the nearest
code whenever that one lies just above the baseline. With the threshold settled at the first
sample (SETTLE 4), the 30 searches ended 0.37 codes below the nearest code on average, 12 of
them one code low and one a code high, against 0.57 codes with the first sample 100 ns after
the step (15 low, two of them by two codes). The terms below are from the runs on the schematic of
commit 5caf4b5, before the disc and idac5 were drawn, and were not run again.

.. list-table::
   :header-rows: 1

   * - Term
     - Measured (fC)
     - How it enters
   * - Trim quantisation
     - LSB 0.200 to 0.215, so 0.059 rms; residual of the nearest code 0.075 rms
     - the code nearest the baseline still leaves up to half an LSB
   * - Decision noise of the eight-sample majority
     - 0.102 rms, pooled over the seeds of each sample
     - the search ends one code low in part of the runs
   * - Threshold DAC at code 1
     - 0.020 rms (code-1 step 0.988 to 1.037)
     - the trimmed threshold is read at code 1, the search runs at code 0
   * - Hysteresis
     - 0.007 rms
     - the search and the measurement both approach the trip from below
   * - Search trip against measured trip
     - 0.008 rms, mean +0.035
     - the slow ramp at code 1 reads 0.02 to 0.05 fC above the static trip at code 0 plus
       the code-1 step

The root sum of the terms is 0.13 fC against the measured trimmed sigmas above, so the terms
account for the spread.

Channel model
-------------

The model in model/ is numpy and scipy. Every parameter is taken at the corner in question by
the model bench (benches/model_bench.py with model_decks.py, model_fits.py, model_groups.py
and model_compare.py) from block runs of the same netlist as the other benches. The bench reads
no other bench's results, and the pulse run that the model is judged on gives it only the
pedestal.

The csa integrates the pad's current i on the charge capacitance

   C_q = C_q0 + Cdet / A0,  C_q dV/dt = i - I_fb(V)

where V is csaout's step from rest. The feedback device carries V C_q / tau_leak for small
steps and saturates for the signal's polarity, I_fb = I_lim tanh(V C_q / (tau_leak I_lim)). The
csa's rise adds a pole tau_rise = tau_rise0 + k Cdet, and the shaper is

   H(s) = -A s tau_s / ((1 + s tau_sum + s^2 tau_s^2)(1 + s tau_3))

The input noise is a current density i_n^2 + (omega Ct)^2 (e_w^2 + K_f / f) with
Ct = Cdet + C_in, integrated through the small-signal chain. The threshold at shout is the DAC
steps times the codes plus the static offsets and the discriminator's trip. The trim search is
an eight-sample majority of five on Gaussian noise of the chain's rms, with the discriminator
preset low, two uncounted samples while the threshold settles, and the hysteresis kept between
samples.

.. list-table:: Where each parameter comes from
   :header-rows: 1

   * - Parameters
     - Block run of the model bench
     - Value at tt_1p20V_27C
   * - C_q0, A0, tau_leak, tau_rise0, k
     - AC run of the channel at 5, 20 and 30 pF, csaout over the input current fitted from
       10 kHz to 50 MHz
     - 0.539 pF, 358, 1.26 us, 1.39 ns, 167 ns/nF
   * - I_lim
     - DC sweep of the current drawn from the input, 0 to 40 nA, csaout's step fitted up to
       that of the 80 fC pulse
     - 12.6 nA
   * - A, tau_s, tau_sum, tau_3
     - shout over the input current at 20 pF, divided by the csa model, fitted from 100 kHz to
       10 MHz; the shaper's input network loads csaout and lowers the csa's gain by about
       15 % there, so the shaper's constants take that drop up
     - 4.96, 59.7 ns, 106.6 ns, 3.02 ns
   * - i_n, e_w, K_f, C_in
     - .noise at shout referred to the input, at the three pads, fitted from 10 kHz to 100 MHz
     - 0.29 pA/rtHz, 1.49 nV/rtHz, 0, 8.5 pF
   * - DAC steps, static offsets
     - operating points at threshold codes 0 and 6 at trim 16, and trim codes 0 and 31 at
       threshold code 6
     - 2.95 mV and 0.59 mV a step
   * - Trip point and hysteresis
     - the discriminator alone on a ramp of 2 mV/us about vthr
     - 0.48 mV of hysteresis
   * - Mismatch sigmas
     - the kit's mismatch parameters (IHP SG13G2 open PDK, ngspice model library,
       low-voltage MOS mismatch parameters) with each device's simulated gm/Id
     - disc 1.36 mV, OTA 0.97 mV, DAC unit 1.46 %, trim centre 1.04 %

The model bench runs without mismatch, so it cannot compare spreads sample by sample. Each
offset sigma is A_VT over the root of the area, and each current sigma combines that with
gm/Id and the mobility and size terms, referred to the stage's input. The model's untrimmed
sigma is compared with the trim bench's 20 samples as a statistic (a goal between 0.70 and
1.67, the 99 % bounds of a sample sigma from 20 draws). The bench runs the transistors through
a pulse train of 2, 20 and 80 fC at 20 pF and compares each peak with the model's.

.. list-table:: Model figures, and the model against the transistors
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_85C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - Peak error at 2, 20 and 80 fC (%)
     - 0.36, 0.54, 1.50
     - 0.49, 0.56, 1.65
     - 0.42, 0.74, 0.94
     - 0.25, 0.36, 0.74
   * - Sensitivity at 20 pF, model (mV/fC)
     - 2.91
     - 2.73
     - 2.86
     - 3.01
   * - Noise at shout, model and .noise (mV rms)
     - 0.541, 0.545
     - 0.535, 0.541
     - 0.425, 0.428
     - 0.527, 0.532
   * - ENC at 20 pF, model (e)
     - 1160
     - 1221
     - 928
     - 1092
   * - Untrimmed sigma, model (fC)
     - 0.576
     - 0.604
     - 0.613
     - 0.563
   * - Trimmed sigma, 1000 channels, model (fC)
     - 0.103
     - 0.120
     - 0.078
     - 0.086
   * - Trim yield within 0.5 fC of the mean, 1000 channels, model (%)
     - 100
     - 100
     - 100
     - 100
   * - Baseline spread of shout, sigma, model (mV)
     - 0.971
     - 0.963
     - 0.982
     - 0.978

The model's untrimmed sigma is above the trim bench's, mostly from the discriminator, whose
sigma by the kit's parameters is above what the disc's own bench gives over 20 samples. At
tt_1p20V_27C, where both run at the same temperature, its trimmed sigma is above the trim
bench's too, so the model's trim yield is not an optimistic figure there.

.. figure:: pulses.png

   Shaped pulses at 2, 20 and 80 fC at 20 pF, tt_1p20V_27C: the extracted channel (solid) and
   the model (dashed), drawn by `make model-pictures` from its own run of the model bench on
   commit d73194f.

.. figure:: s_curves.png

   Hit probability against input charge at threshold codes 1, 2, 4 and 8, a typical channel at
   tt_1p20V_27C with trim 16 (model, `make model-pictures`, commit d73194f).

.. figure:: thresholds.png

   Thresholds at code 1 of 1000 channels at tt_1p20V_27C before trim (trim 16) and after the
   search (model, `make model-pictures`, commit d73194f).

Production trim
---------------

The first step is the wait after power-up: start may rise on no channel until 150 us after the
supply ramp starts, for any pad of 5 to 30 pF (Trim search). A tester then trims and checks
every channel of a chip with production/trim.py, which starts from a chip powered for that long
and does not time the wait itself. For each channel it holds rst_n low for two clocks with start
low and the operating threshold code (1 by default) on thr_code, releases the reset for three
clocks and checks that done is low. It then raises start for four clocks and counts clocks from
the first edge with start high until done reads high: exactly 73. A channel with no done after
81 clocks, or with another count, fails. The tester then reads trim[4:0] back. A channel whose
trim ends at 0 or 31 fails with that reason, because its offset may lie beyond the trim range.
Last, it measures the trimmed threshold by an S-curve: 100 injections of test charge at each of
0 to 2 fC in 0.25 fC steps, with the 50 % point and the width fitted together by a
maximum-likelihood probit fit.

A channel passes when its trimmed threshold T lies within the pass limit L of the chip's mean
threshold m. L is the 0.5 fC window W narrowed by a guard band for the tester's own error:

   L = W - k sigma_meas,   sigma_meas = sqrt(sigma_point^2 + (c m0)^2)

   sigma_point = max over T in [m0 - W, m0 + W] of sqrt((F^-1)[T, T])

   F = N / s^2 sum_k w(z_k) [[1, z_k], [z_k, z_k^2]],   z_k = (q_k - T) / s,
   w(z) = phi(z)^2 / (Phi(z) (1 - Phi(z)))

N is the number of injections at each test charge q_k, s the S-curve width (the median of the
widths fitted on the chip), m0 the median of the chip's thresholds, c the calibration error of
the injected charge (relative, one sigma) and k = 3. sigma_point is the Cramer-Rao bound on the
50 % point of the probit fit. The mean m is taken over the channels within L of it, starting
from m0 and repeating until that set stops changing, so that one far channel cannot pull the
mean and fail its neighbours. The expected loss is the share of good channels (within W of the
mean) that the guard band rejects, over the model's trimmed population x_i less its mean:

   loss = mean over good x_i of Phi((-L - x_i) / sigma_meas) + Phi((x_i - L) / sigma_meas)

A code at which the calibration error alone fills the window (k c code 1 fC >= W, codes 9 and up
with c = 2 %) is refused with exit status 2, as is a chip whose measured L is not positive and
a negative seed.

.. list-table:: Pass limit at tt_1p20V_27C (model parameters of tests/cases/model_tt.json, 16 channels, seed 1)
   :header-rows: 1

   * - Figure
     - Value
   * - S-curve width (the chain's noise)
     - 0.186 fC
   * - Error of the 50 % point, 9 charges of 100 injections
     - 0.016 fC
   * - Calibration error, 2 % of the mean threshold
     - 0.019 fC
   * - Measurement sigma
     - 0.025 fC
   * - Guard band, three sigmas
     - 0.076 fC
   * - Pass limit about the chip's mean
     - 0.424 fC
   * - Good channels rejected by the guard band, over the model's 1000 trimmed channels
     - 3.2e-06 %
   * - Channels passed, clocks from start to done
     - 16 of 16, 73

`python3 -m production.trim --parameters tests/cases/model_tt.json` runs the procedure on a
chip of 16 channels drawn from the model, which stands in for the device. The tests run it
against channels that must fail (offsets of 8 fC either way, no done, done stuck high, a code
step 0.8 fC off), compare the pass count of 128 channels with the binomial spread of the
expected yield, and compare its emulation of the search with rtl/trim_search.sv in Icarus on
48 noisy cases.

Layout
------

The discriminator and idac5 are drawn in KLayout from the kit's PCells, each by one short
Python script (layout/disc.py, layout/idac5.py), and `make layout` writes their GDS into
build/gds. Both instances of idac5 in the channel use the same layout. The other blocks are not
drawn yet and are simulated as schematics with estimated wire loads.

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
of five rows by nineteen columns, point-symmetric about the centre with bit 0's single unit in
the middle:

.. code-block:: text

   dd3r424r313r424r3dd
   dr4r4r4r404r4r4r4rd
   dd3r424r313r424r3dd

In the discriminator the input pair is drawn as four units a side in two rows (dABBAd over
dBAABd) and the diode loads as two units a side (dABBAd), with dummies at the ends. The layouts
are extracted with capacitance only by signoff's Magic flow. `make centroid` reads every unit's
place from the GDS and fails when the centroid of a group lies more than a tenth of a unit
pitch off its array's centre.

.. figure:: disc_layout.png

   The discriminator's layout, drawn from build/gds/disc.gds by scripts/plot_layout.py.

.. figure:: idac5_layout.png

   idac5's layout, drawn from build/gds/idac5.gds by scripts/plot_layout.py.

.. list-table:: The drawn blocks' own rows, on their extracted layouts
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - disc input offset, mean - 3 sigma and mean + 3 sigma over 20 samples at tt (mV)
     - within -6 to 6
     - -3.64 and 2.95
   * - disc edges of out over one slow crossing each way, at every corner
     - exactly 2
     - 2, 2, 2, 2
   * - idac5 worst DNL over 20 samples at tt (LSB)
     - at most 0.5
     - 0.181

The input offset's limit follows from the trim range. The trim DAC reaches 16 LSB of 0.59 mV
either side (9.4 mV), so an offset within 6 mV at 3 sigma leaves the untrimmed spread about
4.5 sigma inside it.

Open items
----------

The time walk is above the 20 ns stretch goal at every corner. After the supply ramps up, the
csa's DC point needs up to 147.4 us to settle (shout within 0.1 fC of its final baseline, with a
30 pF pad at the crossing ss_1p32V_m40C; power-up deck, channel with disc and idac5 extracted,
`make powerup_30p` on commit 8c25af1), because the input gate's leakage holds the input low
until the feedback device recovers it, so the trim search waits 150 us (Trim search). At the
crossing of the fast process with 1.08 V and 85 C the reset pedestal is 0.27 fC, above 0.2 fC
(doc/crossings.rst), and stands in signoff/pending. Only the discriminator and idac5 are drawn,
and the discriminator's layout script assigns its channel tracks by a packing loop; it is to be
redrawn with every track placed by hand, and stands in signoff/pending.
