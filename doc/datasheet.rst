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
only, with mismatch) and the other blocks are schematics with estimated wire loads.
*Schematic* figures are from the schematics alone, with the commit named. *Model* figures are
from the Python model in model/, whose parameters the model bench takes from block runs at
the same corner. Unless a table names another run, extracted figures are from the run of
`.ci/run` that the README names, and model figures from the model bench in the same run. The
trim logic's figures come from the Icarus benches and the OpenROAD flow of that run, not from
any simulation of the channel.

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

The corners of every table are tt_1p20V_27C, ss_1p08V_85C, ss_1p08V_m40C and ff_1p32V_m40C,
with the passives at the process corner of the transistors.

Electrical characteristics
--------------------------

Minimum and maximum are over the four corners, and typical is tt_1p20V_27C. Where the
typical column is empty, the run named gives only the range over the corners, or only the
typical figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Sensitivity at 20 pF (limit 2.4 to 3.6)
     - 2.73
     - 2.91
     - 3.02
     - mV/fC
     - extracted
   * - Sensitivity at 5 pF
     - 3.08
     - 3.26
     - 3.37
     - mV/fC
     - extracted
   * - Sensitivity at 30 pF
     - 2.54
     - 2.71
     - 2.81
     - mV/fC
     - extracted
   * - ENC at 20 pF, estimate from .noise (limit 1600)
     - 1119
     - 1387
     - 1453
     - e
     - extracted
   * - ENC at 5 pF, estimate from .noise
     - 577
     -
     - 747
     - e
     - schematic, commit 5caf4b5
   * - ENC at 30 pF, estimate from .noise
     - 1516
     -
     - 1966
     - e
     - schematic, commit 5caf4b5
   * - Linearity, 100 fC against ten times 10 fC, 20 pF (limit 5)
     - 0.73
     - 1.33
     - 2.72
     - %
     - extracted
   * - Power at rest (limit 1.5 at tt)
     -
     - 0.83
     -
     - mW
     - extracted
   * - Threshold LSB at the corner's temperature
     - 2.21
     - 2.95
     - 3.44
     - mV
     - extracted
   * - Trim LSB at the corner's temperature
     - 0.44
     - 0.59
     - 0.69
     - mV
     - extracted
   * - Hysteresis over threshold LSB (limit 0.33)
     - 0.20
     - 0.21
     - 0.31
     -
     - extracted
   * - Reset delay from hit (limit 120 to 300)
     - 155
     - 199
     - 252
     - ns
     - extracted
   * - Reset switch closed after a 50 ns hit (limit 60)
     - 212
     - 277
     - 359
     - ns
     - extracted
   * - Reset pedestal (limit 0.2)
     - 0.053
     - 0.081
     - 0.082
     - fC
     - extracted
   * - Phase margin of the csa, 5 to 30 pF (limit 50)
     - 72.4
     - 73.1
     - 115.3
     - deg
     - extracted
   * - Phase margin of the shaper's OTA (limit 50)
     - 86.8
     - 88.5
     - 91.3
     - deg
     - extracted
   * - Time walk, 5 to 80 fC at code 1 (goal 20)
     - 22.7
     - 26.6
     - 31.6
     - ns
     - extracted
   * - Trimmed spread about the mean, 20 samples (limit 0.5)
     - 0.159
     - 0.188
     - 0.189
     - fC
     - extracted, three corners at 27 C
   * - Trimmed sigma, 20 samples
     - 0.077
     - 0.077
     - 0.101
     - fC
     - extracted, three corners at 27 C
   * - Untrimmed sigma, 20 samples
     - 0.47
     - 0.48
     - 0.50
     - fC
     - extracted, three corners at 27 C
   * - Untrimmed sigma
     - 0.572
     - 0.574
     - 0.606
     - fC
     - model
   * - Trimmed sigma, 1000 channels
     - 0.098
     - 0.115
     - 0.131
     - fC
     - model
   * - Trim yield, share within 0.5 fC of the mean, 1000 channels
     - 100
     - 100
     - 100
     - %
     - model
   * - Baseline spread of shout, sigma
     - 0.963
     - 0.971
     - 0.982
     - mV
     - model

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
   * - start synchronisation and edge
     - 3
   * - each of five steps (preset, settle, eight samples)
     - 11
   * - restore, preset and settle
     - 3
   * - total, from the first edge with start high to done
     - 61 (6.1 us)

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

.. figure:: train.png

   The trim search, then hits of 80, 2, 20, 2 and 80 fC at threshold code 1, tt_1p20V_27C, 20 pF
   (extracted channel, train bench of the CI run of commit cd623b6, drawn by
   scripts/plot_train.py).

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
behavioural channel: a comparator with an offset, the hysteresis, seeded Gaussian noise of
0.1 fC and the code steps. It searches channels whose offsets cover the whole trim range and
lie beyond both ends, with and without noise, checks every clock against the expected sequence
(the preset before each step, rst_en low through the search, the restored code with its
preset, done) and starts a second search. Directed steps drive exactly four and exactly five
high samples and check the bit kept, because a noiseless comparator gives eight equal samples
and cannot tell a majority of four from five. A reset in the middle of a search is checked
too. A second bench (tb/trim_search_reset_tb.sv) drives every input unknown, applies the
reset and fails on any unknown output bit afterwards, whatever the inputs then hold. The
command bench benches/trim_rtl.py builds and runs both.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - Failed checks of the self-checking bench (297 searches, 77612 checks)
     - 0
     - 0
   * - Unknown output bits after reset (150 samples of 12 bits)
     - 0
     - 0
   * - Planted fault trim_majority_four (a bit kept on four of eight samples)
     - caught
     - caught, 3 failed checks

The logic goes through the stock OpenROAD flow for ihp-sg13g2 (flow/, driven by
benches/trim_flow.py into build/flow) with the 10 MHz clock, a 5 % derate either way, and repair
and timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. The flow's
wiring is one nominal extraction, so the bench times the slow corner with its capacitance
12 % up and the fast corner 12 % down, about the spread of the kit's minimum and maximum rule
sets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Worst path
   * - Setup slack
     - at least 0
     - 4.671 ns
     - slow corner, hit to its first synchroniser flop, under the 5 ns bound of the
       asynchronous input
   * - Hold slack
     - at least 0
     - 0.143 ns
     - fast corner, the thr[4] register's path to itself
   * - Router violations
     - 0
     - 0
     -

The paths of the 100 ns clock keep about 48.8 ns of slack at the outputs and 77.8 ns on the
reset's recovery checks. The flow adds one delay cell on rst_n for hold, because the input's
delay counts from the ideal clock edge while the registers see 0.2 to 0.4 ns of clock tree.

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

Channel model
-------------

The model in model/ is numpy and scipy. It describes the channel by the equations below, and
every parameter is taken at the corner in question by the model bench (benches/model_bench.py)
from block runs of the same netlist as the other benches. The bench reads no other bench's
results.

The csa integrates the pad's current i on the charge capacitance

   C_q = C_q0 + Cdet / A0,  C_q dV/dt = i - I_fb(V)

where V is csaout's step from rest. The feedback device carries V C_q / tau_leak for small
steps. For the signal's polarity it saturates, I_fb = I_lim tanh(V C_q / (tau_leak I_lim)), so
large pulses lose less charge before the peak than small ones. The csa's rise adds a pole
tau_rise = tau_rise0 + k Cdet, and the shaper is

   H(s) = -A s tau_1 / ((1 + s tau_1)(1 + s tau_2)(1 + s tau_3))

The input noise is a current density i_n^2 + (omega Ct)^2 (e_w^2 + K_f / f) with
Ct = Cdet + C_in, integrated through the small-signal chain. The threshold in volts at shout
is the DAC steps times the codes, plus the static offsets and the discriminator's trip, and
the trim search is an eight-sample majority of five on Gaussian noise of the chain's rms, with
the discriminator preset low and its hysteresis kept between samples.

.. list-table:: Where each parameter comes from
   :header-rows: 1

   * - Parameters
     - Block run of the model bench
     - Value at tt_1p20V_27C
   * - C_q0, A0, tau_leak, tau_rise0, k
     - AC run of the channel at 5, 20 and 30 pF, csaout over the input current fitted from
       10 kHz to 50 MHz
     - 0.527 pF, 300, 1.27 us, 1.06 ns, 217 ns/nF
   * - I_lim
     - csaout's fall 350 to 580 ns after the 80 fC pulse of the pulse train
     - 13.9 nA
   * - A, tau_1, tau_2, tau_3
     - shout over csaout in the same AC run, fitted from 100 kHz to 30 MHz
     - 5.49, 52.6 ns, 52.6 ns, 4.5 ns
   * - i_n, e_w, K_f, C_in
     - .noise at shout referred to the input, at the three pads, fitted from 10 kHz to 100 MHz
     - 0.38 pA/rtHz, 1.95 nV/rtHz, 0, 5.9 pF
   * - DAC steps, static offsets
     - operating points at threshold codes 0, 1 and 6 and trim codes 0, 16 and 31
     - 2.95 mV and 0.59 mV a step
   * - Trip point and hysteresis
     - the discriminator alone on a ramp of 2 mV/us about vthr
     - 0.48 mV of hysteresis
   * - Pedestal
     - a driven reset cycle with no charge
     - 0.081 fC
   * - Mismatch sigmas
     - the kit's mismatch parameters (IHP SG13G2 open PDK, ngspice model library,
       low-voltage MOS mismatch parameters) with each device's simulated gm/Id at the
       operating point
     - disc 1.36 mV, OTA 0.97 mV, DAC unit 1.46 %, trim centre 1.04 %

The model bench runs without mismatch, so it cannot compare spreads sample by sample. Each
offset sigma is A_VT over the root of the area, and each current sigma combines that with
gm/Id and the mobility and size terms, summed over both sides of each stage and referred to
its input. The model's untrimmed sigma is compared with the trim bench's 20 samples as a
statistic (a goal between 0.70 and 1.67, the 99 % bounds of a sample sigma from 20 draws).

The bench runs the channel's transistors through the pulse train of 2, 20 and 80 fC at 20 pF
and compares each peak with the model's, which is the locked row model_peak (at most 5 %).

.. list-table:: The model against the transistors
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_85C
     - ss_1p08V_m40C
     - ff_1p32V_m40C
   * - Peak error at 2, 20, 80 fC (%)
     - 1.10, 1.04, 1.60
     - 2.51, 2.30, 2.76
     - 2.06, 2.33, 2.46
     - 0.54, 0.79, 0.63
   * - Sensitivity at 20 pF, model and sens bench (mV/fC)
     - 2.92, 2.91
     - 2.78, 2.73
     - 2.89, 2.85
     - 2.96, 3.02
   * - Noise at shout, model and .noise (mV rms)
     - 0.687, 0.642
     - 0.679, 0.633
     - 0.544, 0.508
     - 0.669, 0.628
   * - ENC at 20 pF, model and noise bench (e)
     - 1469, 1387
     - 1523, 1453
     - 1174, 1119
     - 1408, 1309
   * - Untrimmed sigma, model and trim bench (fC)
     - 0.574, 0.48
     - 0.594, 0.50
     - 0.606,
     - 0.572, 0.47
   * - Trimmed sigma, model (1000 channels) and trim bench (20 samples) (fC)
     - 0.115, 0.077
     - 0.131, 0.101
     - 0.098,
     - 0.101, 0.080

The model's noise is 6 to 8 % above the transistors'. The fit leaves no 1/f term at any
corner, and the difference was not traced further. Its untrimmed sigma is 15 to 25 % above the trim bench's,
mostly from the discriminator, whose sigma by the kit's parameters (1.36 mV) is above the
1.0 mV that the disc's own bench gives over 20 samples. The trim bench runs no samples at
ss_1p08V_m40C. The model's trimmed sigma is above the trim bench's at every corner, so the
model's trim yield of 100 % is not an optimistic figure.

.. figure:: pulses.png

   Shaped pulses at 2, 20 and 80 fC at 20 pF, tt_1p20V_27C: the extracted channel (solid) and
   the model (dashed), drawn by `make model-pictures` from its own run of the model bench on
   the commit that holds this figure.

The model alone gives what is too long for the transistors: the S-curves, the baseline spread
and the trim over a thousand channels. A population of 1000 channels (seed 20261222) draws the
discriminator's and the OTA's offsets, each DAC bit's current and the trim centre, runs the
search on each channel with the chain's noise and reads the threshold at code 1.

.. figure:: s_curves.png

   Hit probability against input charge at threshold codes 1, 2, 4 and 8, a typical channel
   at tt_1p20V_27C with trim 16 (model, `make model-pictures`). The width of each curve is the
   chain's noise, 0.24 fC rms.

.. figure:: thresholds.png

   Thresholds at code 1 of 1000 channels at tt_1p20V_27C before trim (trim 16) and after the
   search (model, `make model-pictures`).

Production trim
---------------

A tester trims and checks every channel of a chip with production/trim.py. For each channel it
holds rst_n low for two clocks with start low and the operating threshold code (1 by
default) on thr_code, releases the reset for three clocks and checks that done is low. It
then raises start for four clocks and counts clocks from the first edge with start high until
done reads high. The search takes exactly 61 clocks (6.1 us): three for the start
synchroniser and its edge, eleven for each of the five steps, and three to restore the code
and settle. A channel without done after 69 clocks, or with done at any other count, fails.

The tester then reads trim[4:0] back. A channel whose trim ends at 0 or 31 fails with that
reason, because its offset may lie beyond the trim range. Last, it measures the trimmed
threshold by an S-curve: 100 injections of test charge at each of 0 to 2 fC in 0.25 fC steps
(the code's nominal threshold and 1 fC either side), with the 50 % point and the width fitted
together by a maximum-likelihood probit fit.

The specification's window is 0.5 fC about the chip's mean threshold. The tester's pass limit
is narrower by a guard band of three sigmas of its own measurement error, which combines the
50 % point's statistical error (its Cramer-Rao bound for the injections and charges above,
at its largest within the window) with a 2 % calibration error of the injected charge. The
chip's mean is taken over the channels within the pass limit, starting from the median, so
that one far channel cannot pull the mean and fail its neighbours. The module's docstring
gives the formulas.

.. list-table:: Pass limit at tt_1p20V_27C (model parameters of the model bench, 16 channels)
   :header-rows: 1

   * - Figure
     - Value
   * - S-curve width (the chain's noise)
     - 0.236 fC
   * - Error of the 50 % point, 9 charges of 100 injections
     - 0.018 fC
   * - Calibration error, 2 % of the mean threshold
     - 0.019 fC
   * - Measurement sigma
     - 0.027 fC
   * - Guard band, three sigmas
     - 0.080 fC
   * - Pass limit about the chip's mean
     - 0.42 fC
   * - Good channels rejected by the guard band, over the model's 1000 trimmed channels
     - 0.086 %

The command `python3 -m production.trim --parameters tests/cases/model_tt.json` runs the
procedure on a chip of 16 channels drawn from the model with seed 1, which stands in for the
device. All 16 pass, each in 61 clocks, with trim codes 12 to 19 and thresholds 0.84 to
1.16 fC about a mean of 0.976 fC. The tests run it against the model with channels that must
fail: offsets of 8 fC either way (trim at 0 and at 31), a channel that never asserts done, one
with done stuck high, and channels whose code step is 0.8 fC off. The model's emulation of the
search was run against rtl/trim_search.sv in Icarus with the same noise in both, and the trim
codes and clock counts agreed in all 400 cases run; 48 of them run in the tests.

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

Open items
----------

The time walk from 5 to 80 fC is above the 20 ns goal at every corner (a stretch row, which
gates nothing). After the supply ramps up, the csa's DC point needs tens of microseconds to
settle, because the input gate's leakage holds the input low until the feedback device
recovers it. At the crossing of the fast process with 1.08 V and 85 C the reset pedestal is
0.28 fC, above the 0.2 fC of the sign-off corners, because the input gate leaks most there,
and the start-up bench stopped with 'timestep too small' at two crossings, so bias start-up
there has no figure (doc/crossings.rst). The crossings run was made on the schematics before
the discriminator and idac5 were drawn and has not been run again with the extracted blocks.
The crossings stand in signoff/pending as an open item.

Only the discriminator and idac5 are drawn. The other blocks are simulated as schematics with
estimated wire loads. Magic extracts every finger as a device, so the extracted blocks make
the channel's benches about a third slower than the schematics. The model's noise is 6 to 8 %
above the transistors' .noise, and its untrimmed sigma 15 to 25 % above the trim bench's.
