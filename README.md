# Mamro

Mamro is a readout channel for gas-electron-multiplier pad detectors, a hard macro in IHP
SG13G2 on the 1.2 V sg13_lv devices. A charge amplifier with an event-triggered reset feeds a
CR-RC shaper and a discriminator with hysteresis. Two 5-bit current DACs set the threshold and
the channel's trim, a beta multiplier biases every block, and a SystemVerilog binary search
sets the trim. Each hit, delayed past the charge collection by an RC of rppd and cap_cmim,
closes a switch across the feedback capacitor, so the amplifier returns to its baseline after
every hit instead of piling up.

```
 qin ──[csa]── csaout ──[shaper: CR-RC on ota_miller]── shout ──(−)[disc]── hit ──┬──> hit
 Cdet    ^ switch across Cf                                     (+) vthr            │
         └──────── rst ──[reset_delay: latch, RC, Schmitt]── rst_en ────────────────┘
 vref 0.6 V ──[refdiv]── vsref ≈ 0.45 V (shaper reference, threshold return)
 [bias] beta multiplier ──> every bias current   [threshold] two steering idac5 into rthr
 [trim_search] SystemVerilog on the 10 MHz clock ──> trim, threshold code and rst_en
```

The design is described in doc/datasheet.rst. Design failures met on the way are in
doc/failures.rst, and the review of the plan with the cases raised later is in
doc/design_review.rst.

## Results

Each figure is marked by its source. "Channel, disc and idac5 extracted" figures are from
ngspice on a netlist in which the discriminator and both idac5 are their extracted layouts
(capacitance only, with mismatch) and every other block is its schematic with estimated wire
loads. "Model" figures are from the Python model in model/, whose parameters the model bench
takes from block runs of that netlist at the same corner. Every figure below was made by
`make signoff` of 2026-12-23 on a work tree of commit d73194f, which took 13 minutes on 8
cores and 5,857 s of user CPU (its reports are build/signoff/*/report.json). All three
configurations gave SIGNOFF PASS, and every planted fault was caught. signoff's own table
prints "on the schematic" for the channel's rows, although each run's netlist (its
cells.spice) holds the extracted disc and idac5. signoff/pending holds one open item of the
project's own, the crossings of the ranges (doc/crossings.rst), which signoff does not judge.
A run of the earlier commit 89e2e4a limited to two cores (taskset) took 62 minutes and 7,338 s
of user CPU, against 7,252 s for commit c721dad on eight cores, so the CPU hardly depends on
the number of cores.

| row | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | source | status |
|---|---|---|---|---|---|---|---|
| sensitivity at 20 pF (mV/fC) | 2.4 to 3.6 | 2.90 | 2.72 | 2.84 | 3.01 | channel, disc and idac5 extracted | met |
| sensitivity at 5 / 30 pF (mV/fC), own row | 2.4 to 3.6 | 3.18 / 2.73 | 3.00 / 2.56 | 3.09 / 2.69 | 3.29 / 2.84 | channel, disc and idac5 extracted | met |
| ENC at 20 pF, estimate from .noise (e) | at most 1600 | 1173 | 1239 | 940 | 1102 | channel, disc and idac5 extracted | met |
| ENC at 20 pF, 1.08 / 1.32 V at -40 C, then at 85 C (e) | at most 1600 | 1007 / 999, 1316 / 1303 | 940 / 932, 1239 / 1227 | not run (the process and passives of ss_1p08V_85C) | 1110 / 1102, 1446 / 1434 | channel, disc and idac5 extracted | met |
| ENC at 20 pF, fast process with bcs passives at 1.08 V and 85 C (e), own row | at most 1600 |  |  |  | 1446 | channel, disc and idac5 extracted | met |
| hit train after the trim search, code 1, 20 pF (errors) | 0 | 0 | 0 | 0 | 0 | channel, disc and idac5 extracted | met |
| hit train at 5 and 30 pF (errors), own row | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | channel, disc and idac5 extracted | met |
| phase margin of the csa, 5 / 30 pF (deg) | at least 50 | 76.9 / 107.6 | 76.6 / 107.1 | 76.0 / 103.6 | 77.6 / 109.3 | channel, disc and idac5 extracted | met |
| phase margin of the shaper's OTA (deg) | at least 50 | 88.6 | 90.0 | 91.5 | 86.9 | channel, disc and idac5 extracted | met |
| bias start-up after the ramp's end (us) | at most 10 | 0 | 0 | 0 | 0 | channel, disc and idac5 extracted | met (90 % is reached during the 1 us ramp) |
| power at rest, vdd and vref (mW) | at most 1.5 at tt | 0.954 |  |  |  | channel, disc and idac5 extracted | met |
| linearity, 100 fC against ten times 10 fC, 20 / 30 pF (%), own row | at most 5 | 1.52 / 1.36 | 0.80 / 0.73 | 1.27 / 1.23 | 3.36 / 3.10 | channel, disc and idac5 extracted | met |
| reset pedestal (fC), own row | at most 0.2 | 0.089 | 0.108 | 0.067 | 0.043 | channel, disc and idac5 extracted | met |
| reset pedestal, 20 mismatch samples at tt (fC), own row | at most 0.2 | 0.073 to 0.126 |  |  |  | channel, disc and idac5 extracted | met |
| vsref step, codes 0 and 31 (mV), own row | less than 0.1 | 0.024 | 0.042 | 0.014 | 0.015 | channel, disc and idac5 extracted | met |
| charge released by the switch (fC), own row | at least -0.2 | +0.133 | +0.107 | +0.089 | +0.116 | channel, disc and idac5 extracted | met |
| hysteresis over threshold LSB, own row | at most 0.33 | 0.20 | 0.21 | 0.30 | 0.20 | channel, disc and idac5 extracted | met |
| hit pulses on one slow crossing, own row | exactly 1 | 1 | 1 | 1 | 1 | channel, disc and idac5 extracted | met |
| csa phase margin in reset, 5 / 30 pF (deg), own row | at least 45 | 75.7 / 99.2 | 75.8 / 101.4 | 75.2 / 99.1 | 75.8 / 97.0 | channel, disc and idac5 extracted | met |
| reset of a 50 ns hit, switch closed (ns), own row | at least 60 | 277 | 359 | 332 | 212 | channel, disc and idac5 extracted | met |
| reset delay (ns), own row | 120 to 300 | 199 | 252 | 240 | 155 | channel, disc and idac5 extracted | met |
| csaout drift over three 40 fC hits at code 20 (mV), own row | at most 10 | 0.34 | 0.45 | 0.42 | 0.34 | channel, disc and idac5 extracted | met |
| time walk 5 to 80 fC (ns), stretch | under 20 | 26.2 | 31.3 | 27.7 | 22.4 | channel, disc and idac5 extracted | not met, stretch (printed, gates nothing) |
| model peak at 2, 20 and 80 fC against the transistors, worst (%) | at most 5 | 1.50 | 1.65 | 0.94 | 0.74 | model against channel, disc and idac5 extracted | met |
| model untrimmed sigma (fC) | ratio to the trim bench's 0.70 to 1.67 | 0.576 | 0.604 | 0.613 | 0.563 | model | met |
| model trimmed sigma, 1000 channels (fC) | printed | 0.103 | 0.120 | 0.078 | 0.086 | model |  |
| model trim yield, within 0.5 fC of the mean (%) | printed | 100 | 100 | 100 | 100 | model |  |
| model baseline spread of shout, sigma (mV) | printed | 0.971 | 0.963 | 0.982 | 0.978 | model |  |
| model ENC at 20 pF (e) | printed | 1160 | 1221 | 928 | 1092 | model |  |
| model walk of an ideal comparator, 5 to 80 fC (ns) | printed | 25.0 | 29.9 | 24.3 | 20.7 | model |  |

Trim search and thresholds, 20 fixed-seed mismatch samples at each corner (10 at each end of
the temperature range), thresholds at code 1 referred through each sample's own gain, all from
the channel with the disc and idac5 extracted:

| figure | limit | tt_1p20V_27C | ss_1p08V_85C at 27 C | ff_1p32V_m40C at 27 C | status |
|---|---|---|---|---|---|
| trimmed threshold, lowest to highest (fC) |  | 0.87 to 1.14 | 0.84 to 1.29 | 0.79 to 1.22 |  |
| trimmed threshold, mean (fC) |  | 1.00 | 1.03 | 0.96 |  |
| trimmed spread about the mean (fC) | at most 0.5 | 0.141 | 0.252 | 0.257 | met |
| trimmed sigma (fC) |  | 0.080 | 0.116 | 0.115 |  |
| untrimmed sigma (fC) | reported | 0.48 |  |  |  |
| untrimmed spread about the mean (fC) | reported | 0.92 |  |  |  |
| trimmed spread from -40 to 85 C (fC), stretch | 0.8 | 0.27 |  |  | stretch, printed only |

The trimmed sigmas are computed from the samples of signoff's rows in the same run. The
untrimmed threshold is measured at tt_1p20V_27C alone, where its rows are. The datasheet gives
the trimmed spread's budget term by term, and doc/crossings.rst the crossings of the ranges,
which run outside CI by `make crossings`.

The drawn blocks, each from its own configuration in the same run, on its extracted layout:

| block | row or check | limit | figure | status |
|---|---|---|---|---|
| disc | DRC, LVS | no violation, match | no violation, 83 devices and 6 ports match | met |
| disc | input offset, mean - 3 sigma and mean + 3 sigma over 20 samples at tt (mV), own row | within -6 to 6 | -3.64 and 2.95 | met |
| disc | edges of out over one slow crossing each way, own row | exactly 2 | 2 at every corner | met |
| disc | area (um2), wiring capacitance (fF) | | 10344, 576 | |
| idac5 | DRC, LVS | no violation, match | no violation, 73 devices and 10 ports match | met |
| idac5 | worst DNL over 20 samples at tt (LSB), own row | at most 0.5 | 0.181 | met |
| idac5 | area (um2), wiring capacitance (fF) | | 7511, 533 | |
| both | centroid of every matched group (`make centroid`) | within 0.1 pitch of the array's centre | 0.000 pitch | met |
| idac5 | planted fault idac5_unit_swapped (one bit 3 unit swapped with a reference unit) | caught | caught by the centroid check | met |

The planted faults are patches in tests/faults/ that signoff applies to a copy of the
project. Each must fail its check there, and passes without the patch.

| fault | slip | caught by |
|---|---|---|
| dac_return_to_ground | the DAC's steered-away current returns to ground instead of vsref | vsref_step row |
| cf_slip | the csa's Cf drawn 25.8 um square, 1 pF instead of 0.5 pF | sensitivity row; it moves the model's sensitivity from 2.90 to 1.62 mV/fC and its untrimmed sigma from 0.58 to 1.03 fC at tt (one model bench run on a patched copy of 89e2e4a) |
| idac5_unit_swapped | one bit 3 unit of idac5 swapped with a reference unit | centroid check |
| trim_majority_four | the trim search keeps a bit on four of eight samples | trim_logic_bench row (3 failed checks) |

## Sign-off

The project needs the `signoff` command (read `signoff help`). It runs three configurations:
signoff/mamro.toml, the channel's benches at the corners of the locked limits in
signoff/mamro.limits.toml, and signoff/disc.toml and signoff/idac5.toml, which hold each drawn
block alone to DRC, LVS, extraction and a row of its own at the same corners
(signoff/corners.toml). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints. The channel's rows
include the model bench at every corner, the trim logic's Icarus benches and its OpenROAD
flow, each a command bench.

## Use

Two commands do all the set-up on a fresh machine with the tools of the flow installed
(ngspice 45, Icarus Verilog, KLayout's Python module, the IHP SG13G2 kit in $PDK_ROOT and
`signoff`):

| command | what it does |
|---|---|
| `make demo` | builds the trim logic and the layouts, runs the channel at tt_1p20V_27C through the trim search and the 80, 2, 20, 2, 80 fC hit train, and writes build/train.png of shout and hit |
| `make check` | installs the Python packages, builds the logic and the layouts, runs the project's own tests and the centroid check, prints signoff/pending and runs `signoff run` on the three configurations (the sign-off took 13 minutes and 5,857 s of user CPU on 8 cores in the run that the results name) |
| `make layout` | writes build/gds/disc.gds and build/gds/idac5.gds from layout/*.py |
| `make centroid` | checks from the GDS that every matched group of units is centred on its array |
| `make pictures` | draws doc/disc_layout.png and doc/idac5_layout.png from the GDS |
| `make model-pictures` | runs the model bench at tt_1p20V_27C and draws doc/pulses.png, doc/s_curves.png and doc/thresholds.png |
| `make crossings` | runs each block's shortest bench and the hit train at the crossings of the ranges (crossings/mamro_crossings.toml), outside CI |
| `make powerup` | runs the power-up deck (benches/powerup.toml) with a 20 pF pad (`make powerup_20p`) and a 30 pF pad (`make powerup_30p`), at the four corners and the crossing ss_1p32V_m40C, which gives the datasheet's wait between the supply ramp and the trim search, outside CI |

`make check` is the test command that CI (`.ci/run`) calls.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file: bias, refdiv, csa, ota_miller, disc, idac5, trim_centre, reset_delay, and the parents shaper, threshold and channel |
| layout/ | disc.py and idac5.py, which place the kit's PCells for the two drawn blocks |
| rtl/ | trim_search.sv |
| tb/ | the self-checking testbench of trim_search and its reset test, for Icarus |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for trim_search |
| model/ | the channel model: transfer, noise, thresholds and mismatch, and the trim search on a population |
| production/ | the production-trim procedure that a tester runs for each chip |
| benches/ | ngspice decks, one a sign-off bench; the command benches trim (with its noise source), model (with its decks, fits, device groups and comparison), trim_rtl and trim_flow; the hit counter; the check of the logic bridge's reset levels against the RTL; the power-up deck with its configuration, powerup.toml; and in benches/blocks/ the benches of the drawn blocks alone |
| signoff/ | the three configurations, the shared corners, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run |
| scripts/ | the centroid check, the layout, train and model plots, the trimmed-spread budget script and the copy of model parameters into a test case |
| tests/ | tests of the measurement code, the model, the production procedure, the logic bridge's reset levels and the centroid check; the model's typical parameters in tests/cases/ (written by scripts/model_case.py from a model bench run); the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, crossings, train.png (scripts/plot_train.py, from the train bench of the run of d73194f at tt_1p20V_27C, channel with disc and idac5 extracted), the two layouts' PNGs (scripts/plot_layout.py, from the GDS of commit cd623b6, whose layouts are unchanged), and pulses.png, s_curves.png and thresholds.png (`make model-pictures`, model bench at tt_1p20V_27C on commit d73194f) |
