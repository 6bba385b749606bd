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
   raised it to about 840, which still loses 5 to 8 %.

csa swing row that no amplifier could meet
   The first channel held csaout to the nominal Q/Cf of 0.2 V for 100 fC. It gave 0.182 V at
   tt_1p20V_27C, 0.166 V at ss_1p08V_85C, 0.171 V at ss_1p08V_m40C and 0.201 V at
   ff_1p32V_m40C. At the wcs corners cap_cmim is 10 % high, so the nominal swing cannot be
   reached however high the gain. The row was replaced by the chain's linearity, shout's peak
   for 100 fC against ten times its peak for 10 fC at 20 and 30 pF, which is what the swing row
   was meant to show.

Reset pedestal from the input gate current
   Closing the reset with no charge on Cf moved shout by 1.1 to 1.5 fC in the signal direction,
   and a noise hit after a trim search fired the discriminator a second time. The thin-oxide
   input device leaks 33 to 95 pA into in (95 pA at tt), and the 1 nA feedback device turned
   that into 1.6 to 2.2 mV across Cf, which the switch shorted at every reset. The charge lost
   is the leakage times the feedback's decay time. The feedback device was widened from 0.2 to
   2.4 um, about 2 MOhm at rest and a 1 us decay, which leaves 0.02 to 0.18 mV across Cf.
   3.2 um cut the pedestal further but took the linearity at ff to 4.8 % against 5 %.

Reset pedestal at the fast corner
   With the offset gone, ff_1p32V_m40C still gave 0.24 fC. The dummies sat on the input side
   only, and at ff the pmos half of the switch is strongly on, so its output-side charge kicked
   csaout by about 4 mV for a few ns at opening, which the shaper passed on as a 0.7 mV dip.
   A second pair of half-size dummies on the output side brings the pedestal to 0.05 to
   0.08 fC at the four corners. A pmos-only switch with dummies on both sides was worse at tt
   and ss (0.12 to 0.13 fC).

ENC with the fast passives at 85 C
   The fast process with its bcs passives gave 1680 e at 20 pF at 1.08 V and 85 C against
   1600 e. The bcs rppd and cap_cmim shorten both CR-RC time constants by 19 %, which widens
   the band of the series noise. There the input device's channel, induced gate and flicker
   noise made 59 % of the output noise power, the sink 11 % and the bias noise through the
   sink's gate 3 %. A sink 1.5 times as wide gave 1523 e, but the input gate's leakage grows
   with its Vsg, and the pedestal at that crossing rose from 0.277 to 0.411 fC, so it was left
   out. The input device went from 600 by 0.3 um to 1200 by 0.2 um, which raises its gm/Id
   from 20 to 24 at tt and leaks less at the same current, the sink from 136 to 170 um and the
   sink gate's resistor from 400 to 800 um. The case gives 1446 e now, the pedestal there
   0.272 fC and the power at tt 0.954 mW.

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

Threshold LSB above 1 fC
   With the real bias in the hysteresis bench the threshold LSB read 3.66 mV, 1.25 fC at
   2.9 mV/fC, because the bias delivered 1.22 uA where 1 uA was assumed. rthr was scaled from
   48 to 38.5 kOhm. At the same time the trim DAC moved to a tap one fifth of the way down the
   string, so the trim LSB is 0.2 fC and its range 3.2 fC either side, sized from the untrimmed
   spread instead of the plan's 5 fC.

Threshold LSB not PTAT over process
   At -40 C the LSB was 2.05 mV at ss_1p08V_m40C against 2.58 mV at ff_1p32V_m40C, and the
   ratio of hysteresis to LSB ran from 0.18 to 0.40 over the corners. In the beta multiplier the
   non-diode core device's drain followed the supply, and at L = 1 um its drain-induced barrier
   lowering put 1.27 to 1.49 times UT ln 8 across the resistor. The 1 um wide DAC reference
   mirrors also ran 10 to 16 % above their ratio from the narrow-width threshold shift. Matched
   cascodes now hold both core drains at the same voltage, and each DAC reference is a stack
   of 4 um units matched to the core's PMOS. The LSB scaled to 27 C now spans 2.84 to 3.03 mV.

Double hit from the discriminator's supply kick
   On a slow crossing at ff_1p32V_m40C the discriminator fired, cleared and fired again 28 ns
   later. Its first inverter sat on a slow mid-rail node, and its crowbar current (80 to 143 uA
   with the decision) and the output edges reached shout through the supply resistance and the
   csa's gain of about 43 from vdd. Two more differential stages keep the supply current
   independent of the decision, a current-starved inverter follows them, and the output
   inverters run from a local rail behind 20 kOhm and 1 pF.

Triple edge from the hysteresis switches
   The 0.5 by 0.5 um hysteresis switches put a 0.5 mV glitch on the pair's outputs when they
   changed over, which undid the decision. Minimum switches under cascodes removed it.

Systematic offset of the discriminator
   The first discriminator had +0.7 mV of offset at tt and +2.05 mV at ff, from its asymmetric
   mirror gain stage with little gain. The symmetric stages bring it to +0.03 to +0.06 mV. The
   input pair is now 80 by 0.5 um at 5 uA, so it stays in weak inversion and the hysteresis, a
   fixed fraction of the tail steered to the winning side, stays PTAT.

Reset delay and trim logic
--------------------------

Reset logic disturbing the csa through the supply
   With the csa's offset removed, the pedestal was still 0.35 fC at tt and -0.64 fC at ff. The
   Schmitt stages of reset_delay drew up to 30 uA while their RC inputs ramped, 7.2 pC from vdd
   for each cycle, and the csa's input device passes vdd to csaout about 43 times (Ct/Cf).
   Timing caps of 0.5 pF with longer rppd, long-channel Schmitt stages and a local rail behind
   20 kOhm and 2 pF bring the draw to about 2 pC and spread it out. Starving the switch drivers
   as well skewed rst against rstb and raised the pedestal to 0.5 to 2.2 fC, so the drivers
   stay fast.

Reset cycle begun during the trim search
   In a noiseless train at 30 pF a short glitch on hit during the final preset set the reset
   latch while rst_en was low. The latch only gated the switch drivers, so the switch closed
   as soon as rst_en rose at done, and its pedestal fired the discriminator once more. rst_en
   now enters the set gate, so no cycle starts while the reset is disabled.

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

Trim search before the csa has recovered from power-up
   In cases reported on the unchanged circuit, a search started 90 us after the supply ramp
   with a 20 pF pad, and 120 us after it with a 30 pF pad, at ss_1p08V_m40C trimmed against a
   baseline still displaced by the csa's recovery, and the channel then fired with no charge.
   The first wait, 120 us, came from a 20 pF pad alone. The wait is now 150 us, from the
   power-up deck with a 30 pF pad (datasheet, Trim search).

Bench mechanics
---------------

Timestep too small at switching edges
   The train at 20 and 30 pF and the walk bench at ff_1p32V_m40C stopped with 'timestep too
   small' within a few ns of the switch opening, and later single mismatch samples of the
   pedestal bench and the start-up bench stopped the same way ('trouble with node vdd', 'vref'
   or 'xbias.nb'). Any small change of the options let the same deck through, so the options
   were judged on whole runs of every deck at the four corners. With ten times the default gmin
   alone, five of about 150 runs stopped. With a 1 TOhm shunt on every node as well, none of
   about 150 deck runs and 60 trim samples stopped, and that is what every deck uses. Together
   they put less than 10 pA on the csa input, and the start-up bench runs through at every
   crossing of doc/crossings.rst.

Operating point in the csa's power-up state
   One trim sample at tt failed because its operating point fell back to the transient
   operating point, which left the csa in its power-up state (in at 0.56 V, out at vdd) with no
   time to recover. The channel itself recovers in up to 147.4 us (power-up deck, extracted
   disc and idac5, 30 pF pad, `make powerup_30p` on commit 8c25af1), so the trim search waits
   150 us (datasheet, Trim search).
   Starting the solver with gmin stepping (option noopiter) finds the right state. With the
   trim logic's outputs at 0 in the operating point (threshold and trim code 0, hit high), that
   option made the train at ss_1p08V_m40C fail instead, which the next entry mends.

Logic outputs at 0 in the operating point
   ngspice starts the co-simulated logic's outputs at 0, not at their reset values, so every
   operating point of the train, walk and trim decks had threshold code 0 and trim 0, hit
   high, and needed the transient fallback at some corners. The bridge subcircuit now forces
   the reset state (threshold 31, trim 16) while rstn is low, as the logic's asynchronous
   reset does, and these operating points solve by gmin stepping at every corner. The vsref
   step bench had the same trouble with its codes at 0 at the start, so its step now runs from
   31 to 0.

Extra clock edges from the logic's input bridge
   The bridge in front of the trim logic read inputs between 0.4 and 0.6 of vdd as unknown, and
   Icarus takes 0 to x and x to 1 as two rising edges. Whenever ngspice placed a time point
   inside a clock edge the search took an extra clock. With the trim bench's noise breakpoints
   37 of 60 edges were counted twice. The bridge now has one threshold at half the supply, and
   the trim bench fails a sample whose done is not at its scheduled time.

Trim baseline read during a reset
   The search's noise ran until 7.2 us, past done, with the reset enabled, and the baseline
   was averaged over 7.2 to 7.6 us whatever happened there. One sample at ss_1p08V_85C read
   0.12 fC where its settled baseline gives about 0.57 fC. The noise now fades out after the
   last sample of the search and is silent before done, the baseline is read after done, and a
   hit or a reset between done and the ramp fails the sample.

Search noise with the wrong correlation
   The search's noise was a white current at qin, which reaches shout with the spectrum of
   parallel noise, so samples 100 ns apart were about 40 % correlated against nearly none for
   the chain's mostly series noise. The noise is now a voltage in series with the detector's
   ground plate, shaped from the sample's own .noise output and its AC transfer, and checked
   against that spectrum in every run.

Pulse when the series noise stops
   A detector source that stopped at once left its last excursion as charge on Cf, a 14 mV
   pulse on shout and a hit. The source fades out over 300 ns.

Millivolt swings of the detector source
   Below about 80 kHz the output noise comes from the reference and the shaper, and referred
   back to the detector it swung the source by millivolts and left a 1 mV tail on the baseline.
   Only 80 kHz to 35 MHz is synthesised, scaled so that the output rms stays that of .noise.

Triangle and ramps lost in the csa's feedback
   After the feedback device was widened it carries up to about 16 nA, so the few-nA ramps of
   the hysteresis bench were taken up by the feedback and shout followed their derivative. The
   hysteresis bench uses a 40 nA triangle, which saturates the feedback so that the csa
   integrates the rest.

Hysteresis read at the kick
   At ff switching kicks shout by about 0.5 mV, so shout - vthr read at the edge moved with the
   time step (0.93 to 1.07 mV). The bench reads it 150 and 50 ns before each edge and carries
   the line forward to the edge.

Linearity baseline
   After a pulse the feedback leaves a tail of about 0.8 us, and with 1.5 us between the 10 and
   100 fC pulses 1.6 mV remained under the second. The pulses are 3 us apart.

Threshold LSB read from a code step
   vthr settles for microseconds after a code step, so a code read from a transient understated
   the LSB. Code 31 is read from an operating point.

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
   discriminator then fires early on the rising edge and its kickback reaches shout. At code 6
   it still fired late on the edge, and the sensitivity, noise and linearity benches at code 5
   carried the same kick. Every bench that reads a gain now sets code 31, where the
   discriminator never fires. At tt_1p20V_27C this moved the trim bench's gain by -0.6 % and
   the linearity error at 20 pF from 1.33 % to 1.92 %.

Operating point solved again in every deck
   Gmin stepping from zero took about 2000 Newton iterations in every operating point, about
   4 s at tt_1p20V_27C, and the trim bench solved eight of them for a sample at another
   temperature. Each sample now solves one operating point by gmin stepping at code 31, writes
   it out with wrnodev, and every later deck starts plain Newton from it as nodesets, which
   converges in a few iterations at the same codes. At other codes Newton from the nodesets
   failed now and then (at threshold code 6 from code 31, and at any code after a trim bit
   changed), and ngspice falls back to gmin stepping by itself. Leaving the code nodes out of
   the nodesets did not help at every corner. Each gmin step now gives up after 20 iterations
   instead of 50, which reached the same solution at the four corners and at ff with 1.08 V and
   85 C in about 60 % of the iterations. Source stepping, tried in its place, failed at
   ss_1p08V_m40C and left the reset latch in the other state at the other corners.

Smooth clock stalling the co-simulation
   The clock's pulse source puts four breakpoints in every period, and the small steps after
   them took about half of the trim search's time points. A clock drawn by a behavioural source
   without breakpoints cut the search's iterations by a fifth, but the hit train at 5 pF and
   tt_1p20V_27C then stopped with 'timestep too small' (cause unrecorded) at 1.54 us, on the
   step before a clock edge, and one trim search stopped the same way. A step that spans an
   edge of the logic's input appears to make the event queue reach back in time, which the
   Icarus co-simulation cannot follow. The benches keep the pulse clock.

Tolerances lowered for the co-simulated logic
   ngspice lowers trtol from 7 to 1 in any circuit with an XSPICE device, so the decks with
   the trim logic ran with seven times the truncation accuracy of the others. Set back to 7
   with xtrtol and a largest step of 10 ns, the search stalled with 'timestep too small' (cause
   unrecorded) in 9 of 80 trim runs of one CI run, each then repeated, and the hit train at
   ss_1p08V_m40C with 30 pF. All nine stalled searches ran through with a largest step of 5 ns,
   as did 16 others, but the next CI run stalled the hit train at ss_1p08V_m40C with 5 pF at
   5 ns. With xtrtol at 3 and 5 ns both hit trains ran through, so the hit train and the walk
   bench use 3 and 5 ns. The trim bench's search keeps 7 and 5 ns, which is 5 % faster, because
   the bench repeats a stalled search with a shorter step.

Drawn core
----------

Coupling on the discriminator's first-stage nets
   The first cut of the disc layout ordered its Metal4 lines by name and packed the tracks, so a
   ran beside b, b beside c and inp beside m. a and b carried 86 to 88 fF of wiring, with uneven
   couplings to switching nodes (b to c 7.7 fF against a to c 3.7 fF). inp, a, b and inm now take
   the lowest tracks with a free track beside each, and their Metal4 lines have quiet
   neighbours. a and b carry 49 to 51 fF, and every coupling to a switching node is under 0.7 fF.

Capacitor over part of the pair
   The output filter's cap_cmim, moved over the lower rows to save area, covered half of the
   bottom pair row. The pair rows now start above it, at a cost of about 360 um2.

Inverted Metal3 box in idac5
   A drop drawn from a higher to a lower y made an inverted box, which gave M3 errors and left
   the d nets open in LVS. Spans are drawn from the lower to the higher end.

Double hit on the extracted discriminator
   On its extracted netlist the discriminator fired, cleared 17 ns later and fired again on one
   slow crossing, so the block bench read a negative hysteresis (-0.24 mV at tt). The schematic,
   and the extracted netlist without its wiring capacitors, gave one edge each way. Removing
   the wiring capacitors one at a time pointed at 20.6 fF from e to m and 10.4 fF from hitn to
   ib, but with every such coupling under 1 fF a kick of 2.2 mV on a - b remained. Its source
   was the gate leads of the hysteresis switches (out and hitn), which ran 7 um beside sa and
   sb, 2.4 fF each, and pushed a - b by 2 to 4 mV against the fresh decision before the
   hysteresis current arrived. sa and sb now stay on short Metal1 links beside the gate
   contacts (0.02 fF), the fast nets (e, d, hitn, out) take their own tracks under a supply
   track, and their spines sit apart from the quiet ones behind a vdd spine. Fast-to-quiet
   coupling fell from 72 to 3.4 fF in all, and the block bench gives one edge each way at the
   four corners and in 20 mismatch samples. The own row single_decision now counts the edges.

Hysteresis raised by wiring on the gain stages
   Wiring on c, d and e delayed the decision by about 27 ns, which on the block bench's
   15 mV/us ramp read as 1.82 mV of hysteresis against 0.98 mV on the schematic. The third stage
   and the starved inverter were moved beside the output inverters and the rows aligned next
   to the spines, which gives 1.16 mV.

Simulation time of the extracted blocks
   Magic extracts every finger as a device of its own. With idac5's cascodes as 47 fingers of
   16 um and the disc's tails, mirrors and pair in 2 to 5 um fingers, the extracted blocks held
   315 devices where their schematics hold 141, and the trim search at tt took 69 s against
   47 s on the schematic. The first whole run with both blocks extracted took 2019 s for the
   channel's configuration alone. The idac5 cascodes are now drawn with 13 fingers of up to
   64 um, the disc's gain-stage tails and mirrors with 4 to 16 um fingers, and the pair's units
   with 10 um fingers. The matched devices whose ratios need equal fingers (the tail units of
   the pair and the hysteresis stack, the bias diode) keep theirs.

Cascode finger width in idac5
   The model's Vgs depends on finger width, so with cascodes of 16, 32 and 64 um fingers the
   units' drain voltages spread over 29 mV and the systematic DNL rose from 0.005 to 0.036 LSB.
   Bits 2 to 4 use the reference cascode's 64 um fingers, which gives 0.019 LSB. Bits 0 and 1 are
   held to 16 and 32 um fingers by their total widths.

Hysteresis over a third of the LSB on the extracted disc
   With the extracted disc the hysteresis ratio at ss_1p08V_m40C rose from 0.28 to 0.333, over
   its 0.33, because the decision's delay on the hyst bench's 4 mV/us ramp adds to the trip
   difference, and that part does not shrink with temperature as the LSB does. The hysteresis
   stack was lengthened from 37 to 52 units (1/416 of the tail), which gives 0.306.

Input offset of the discriminator
   The block's own row (3 sigma at most 6 mV over 20 samples) read 4.4 to 7.3 mV on different
   extractions of the same design, so the population sat at the limit. Runs of the schematic
   with mismatch kept on one group at a time (the model's mm_ok set to 0 on the rest) gave
   1.04 mV sigma from the second stage's mirror xm8/xm9, 0.83 mV from the loads, 0.70 mV from
   the second stage's pair and 0.45 mV from the input pair. The mirror was made 24 um by 2 um,
   which brought the extracted 3 sigma to 2.95 mV (sigma 1.0 mV).

Timestep too small in the hysteresis bench
   With the 44-unit stack the hyst bench stopped with 'timestep too small' at the decision at
   ss_1p08V_m40C. A largest step of 0.4 ns in place of 0.5 ns runs, as does trtol=1. With the
   52-unit stack of the drawn disc, 1.6 ns runs at the four corners and moves the ratio by at
   most 0.0003 from 0.4 ns, at a third of the time, so the bench now uses 1.6 ns.
   In the CI run of the first extracted channel, the start-up bench at ff_1p32V_m40C and
   sample 12 of the pedestal bench stopped the same way. Both decks now set trtol=1, which ran
   them at no measurable cost.

Model
-----

alterparam left the pad unchanged
   The model bench first changed the pad between its AC runs with alterparam and reset, and all
   three runs gave the same transimpedance. The pad is now a capacitor changed by alter.

Three noise runs read as one
   Repeated setplot noise2 after each .noise run read the first pad's total noise three times,
   because ngspice numbers every new noise plot. The bench now addresses the plots by number.

Shaper fit past the OTA's second pole
   Fitting the shaper's CR-RC up to 100 MHz put the 2 fC peak 3.5 % off the transistors',
   because the OTA's second pole bends the phase there. The fit band is now 100 kHz to 30 MHz.

Model peak at 80 fC at ff_1p32V_m40C
   With a linear leak the model's 80 fC peak was 5.37 % below the transistors' at
   ff_1p32V_m40C (2 and 20 fC: 0.56 % and 2.26 % below), against the 5 % of the model_peak row.
   csaout's tail after 80 fC fell at a steady 34 mV/us, about 17 nA on C_q, where the
   small-signal leak (0.78 us) would carry 90 nA. The feedback device's current saturates
   for the signal polarity, so large pulses lose less before the peak. The model now limits
   the leak by a tanh. The limit was first taken from the tail of csaout in the same pulse run
   whose peaks the row compares, and is now fitted to a DC sweep of the current drawn from the
   input, 0 to 40 nA, so that the judged run gives the model nothing.

Shaper fit held real poles
   The fit of -A s tau1 / ((1 + s tau1)(1 + s tau2)(1 + s tau3)) could only find real poles,
   and (A, tau1, tau2) and (A tau1 / tau2, tau2, tau1) gave the same transfer. The best fit
   wants a complex pair, so the fit stopped at tau1 = tau2, and its error offset the one-pole
   csa's gain drop in the shaping band. Fitted on identifiable parameters (the quadratic's
   coefficients and a real third pole), the model's peaks came out 4.3 to 4.9 % above the
   transistors' at tt_1p20V_27C, because the shaper's input network loads csaout and lowers
   the csa's gain by about 15 % there. The shaper is now fitted to shout over the input
   current, divided by the csa model, from 100 kHz to 10 MHz, which puts the peaks within 0.4
   to 1.3 %.

Leak sweep at the rail
   With the wider input device csaout reached the rail at 35 nA of the leak sweep at
   ss_1p08V_m40C and drifted down there by about 20 uV, which the check of the whole sweep took
   as a fall, so the model bench stopped. Only the points up to the first one past the largest
   step are fitted, and only they must rise now.

Threshold DAC read the trim DAC's operating point
   Both DACs' unit groups held the same device objects, so the threshold units took the trim
   DAC's gm/Id. Each DAC now has its own copies.

Leak fit stopped at its start
   With the currents in amperes the residuals, about 1e-9, were under the solver's tolerance,
   and the limit stayed at its start value. The currents are now scaled to the largest one
   fitted.

Trim logic flow
---------------

Flow writing outside build/
   The flow's last steps run KLayout, which saved its settings in ~/.klayout and its runtime
   files in /tmp/runtime-root. The bench now sets KLAYOUT_HOME and XDG_RUNTIME_DIR to folders
   under build/flow.

Clock-tree dummy loads without parasitics
   The clkload inverters that the tree builder adds have no output net, so the parasitic
   annotation report always lists them as unannotated. The bench exempts drivers that have no
   net, by their connection and not by their names.
