Design failures
===============

Each failure met while the first cut of the channel was built, with its cause and the fix taken.
Figures are from ngspice runs of the schematic at tt_1p20V_27C unless a corner is named.

Charge amplifier
----------------

Input device Vsg rising with width
   Fingers of 20 to 40 um gave a Vsg that rose with W. The PSP model handles very wide single
   fingers badly, so every wide device uses fingers of 5 um or less.

Input noise above its budget
   The input PMOS alone gives 1.55 to 1.7 nV/rtHz at 350 uA, because this model limits its gm to
   about 8.8 mS in moderate inversion. The 1.3 nV/rtHz of the plan cannot be reached with one
   device at this current. The whole-chain ENC still meets its limit (see the datasheet), so the
   budget was not chased further.

Reference noise on the sink, cascode and load gates
   Noise of the bias line on the sink gate gave 6.5 nV/rtHz at 1 MHz. An rppd and cmim filter on
   the sink gate brought it to 3.7 nV/rtHz. The cascode and load gates were filtered the same way
   later, which took the chain's ENC from 1607 e to 1368 e.

Fixed-gate feedback device
   A PMOS with a fixed gate across Cf conducts exponentially more as out rises, about 1 uA at
   0.2 V and -40 C, and ate the signal. Its gate now follows out through a diode at 50 nA, so its
   current saturates near 1 nA for the signal polarity.

Power-up latch
   The operating point at ss_1p08V_m40C found in at 0.12 V and out at vdd, because gate leakage
   of the input device at full Vsg exceeds the 1 nA of the feedback device. A small PMOS diode
   from out to in now pulls in up from that state.

Open-loop gain
   A gain of 300 to 600 lost 12 % of the charge into Ct. Longer load, cascode and sink devices
   raised it to about 840, which still loses 5 to 8 %. The csa_swing row is not met for this
   reason and stands in signoff/pending.

Reset switch too strong at ff
   The first switch had 13.5 kOhm at ff. A 1.5 um PMOS and a 0.8 um NMOS give 31 to 72 kOhm over
   the corners.

Charge left on Cf after a reset
   In the first channel run the 2 fC hits of the train gave two hits each. The reset of the
   80 fC hit opened while the csa still supplied the shaper's input current, which holds the
   input node about 0.3 mV off its rest value, so about 6 fC stayed on Cf. The next reset closed
   on that charge and moved csaout by 14 mV in the signal direction. The reset pulse was
   lengthened from 110 ns to about 250 ns, so the shaper's current has decayed when the switch
   opens.

Signal-polarity charge from the switch dummy
   A full-size NMOS dummy on the input released non-signal charge on opening but released the
   same charge in the signal direction on closing, which fired the discriminator. Half-size
   NMOS and PMOS dummies, each driven opposite to its switch half, now take back the channel
   charge of both halves. The release is +0.04 to +0.08 fC at the four corners.

Loop gain probe
   The loop closes inside the cell, so the first stability benches edited the netlist at run
   time. The cell now has an inner subcircuit, csa_amp, with the input gate on a port of its
   own, and the benches place the probe there.

Shaper and its amplifier
------------------------

Wide single-finger PMOS
   A W = 80 um, ng = 1 device needed 0.62 V Vsg at 15 uA against 0.37 V with ng = 8. Every wide
   device uses fingers of 5 um or less.

OTA over its current budget
   The NMOS bias mirror at L = 1 um copied 10 uA as 11.9 uA, because of its 0.78 V drain. L = 2 um
   and a smaller output stage bring the OTA to 159 uA.

Loop gain formula
   The first combination of the two injections was wrong on a toy loop with a known answer
   (528 against 476). The bench uses (Tv Ti - 1)/(Tv + Ti + 2), checked on the same loop.

Shaper noise
   The first cut gave 292 uV at shout, mostly OTA noise over the 35 MHz loop bandwidth. The tail
   was raised from 33 to 55 uA with Cc raised to keep the bandwidth. A filter on the output
   source's gate was tried and dropped, because its resistor added as much noise as it removed.

Baseline and offset
   An 8 um by 0.5 um mirror load gave a 3 mV spread of the baseline. 10 um by 1.5 um gives about
   1 mV sigma. Resizing the load against the second stage removed a -1.6 mV systematic offset.

Gain lower than planned
   With the real csa the chain gave 2.57 mV/fC at tt and 2.34 mV/fC at ss_1p08V_85C, under the
   sensitivity row there. The csa's closed-loop output resistance, about 5 kOhm, adds to the
   shaper's input resistor. Rf was raised from 116 to 139 kOhm, which gives 2.96 mV/fC at tt.

Threshold and discriminator
---------------------------

vsref moving with the codes
   vsref moved 1.6 mV between codes 0 and 31, because weak-inversion units shift 2.6 % per
   100 mV of drain voltage. A cascode on every unit brought it to 0.077 mV at tt. At
   ss_1p08V_85C it was still 0.17 mV, so the divider's Thevenin resistance was cut from 21 to
   8 kOhm. The divider now draws 14 uA from vref instead of the 5 uA of the plan.

Trim centre off by two LSB
   Trim code 16 sat 1.94 mV off, because the centring leg had no cascode and carried 14 % more
   current than the units. The same cascode in the centring leg brings it to -0.05 mV.

Hysteresis twice its target
   The first discriminator gave 1.6 mV, a ratio of 0.54, because its pair is less deeply in
   weak inversion than assumed. Halving the steering current gives 0.76 mV. Cross-coupled loads
   would have needed a ratio of about 1.015 for 1 mV, so the hysteresis steers 1/320 of the tail
   current to the winning side instead. It stays PTAT because the pair runs in weak inversion.

Reset delay and trim logic
--------------------------

Short hits never reset
   A hit shorter than the delay never closed the switch in the plan's reset delay, so charge
   piled up at high threshold codes. The hit now sets a latch that feeds the delay RC.

Reset delay oscillating with hit held high
   With the level-set latch, a hit held high restarted the reset cycle at once, so the reset
   delay oscillated and the channel had no operating point. The latch is now armed only after
   hit has been low, so a held hit resets once.

Operating point at threshold code 0
   The train bench had no operating point while the logic was in reset, because its outputs
   start at 0 V in ngspice, which sets threshold code 0 and trim code 0. The reset delay then
   had no steady state (above). The trim logic now resets to threshold code 31, which keeps
   the channel quiet until the first clock.

Bench mechanics
---------------

Logic not loaded in a command bench
   The trim bench first included the logic subcircuit with its root path unexpanded. The d_cosim
   device printed that it could not open the file and the run went on with undriven pins. The
   bench now writes the path in full and fails on that message.

Noise with saved nodes
   A .noise analysis after a transient that saved only a few nodes stopped with 'no data saved
   for Noise analysis'. The noise benches save every node.

Untrimmed trip lost at the fast corner
   At ff_1p32V_m40C the ramp to the untrimmed trip near 6 fC put about 100 fC on Cf, which
   pushed csaout against its upper limit, so shout turned back before the trip. The untrimmed
   ramp now runs at 20 mV/us from 3.5 fC. The threshold is read from shout at the trip, so the
   shaper's lag behind the faster ramp does not enter it.

Operating points of single samples
   A few mismatch samples stopped with 'timestep too small', once in an operating point at
   threshold code 1 and otherwise during the search. The bench now starts every deck at a code
   where the discriminator is far from balance, and a stalled run is repeated at most twice,
   first with half the largest step and ten times the default gmin, then with a quarter of the
   step and a 1 TOhm shunt on every node as well. Every attempt keeps its own log.

Gain read at a low threshold code
   The gain for 10 fC came out 4 % higher at threshold code 1 than at code 6, because the
   discriminator then fires early on the rising edge and its kickback reaches shout. The trim
   bench reads the gain at code 6, where the discriminator fires late on the edge as in the
   sensitivity bench at code 5, and the kickback is left for the discriminator's next revision.
