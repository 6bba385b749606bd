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

Every figure is from ngspice on the schematic with estimated wire loads (no block is drawn
yet; no figure is from a model), made by `signoff run signoff/mamro.toml` in the run of
`.ci/run` of 2026-12-22 on a clean clone of commit bff8c29, which took 1215 s on 8 cores (its
report is build/signoff/mamro/report.json). The verdict is SIGNOFF OPEN: every row that is
built is met, and the rows and parts not built yet stand in signoff/pending.

| row | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | status |
|---|---|---|---|---|---|---|
| sensitivity at 20 pF (mV/fC) | 2.4 to 3.6 | 2.91 | 2.74 | 2.85 | 3.02 | met |
| sensitivity at 5 / 30 pF (mV/fC), own row | 2.4 to 3.6 | 3.26 / 2.71 | 3.08 / 2.55 | 3.16 / 2.67 | 3.37 / 2.81 | met |
| ENC at 20 pF, estimate from .noise (e) | at most 1600 | 1385 | 1450 | 1118 | 1308 | met |
| hit train after the trim search, code 1, 20 pF (errors) | 0 | 0 | 0 | 0 | 0 | met |
| hit train at 5 and 30 pF (errors), own row | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| phase margin of the csa, 5 / 30 pF (deg) | at least 50 | 73.1 / 112.8 | 72.8 / 112.1 | 72.4 / 108.5 | 74.5 / 115.3 | met |
| phase margin of the shaper's OTA (deg) | at least 50 | 88.6 | 90.0 | 91.4 | 86.9 | met |
| bias start-up after the ramp's end (us) | at most 10 | 0 | 0 | 0 | 0 | met (90 % is reached during the 1 us ramp) |
| power at rest (mW) | at most 1.5 at tt | 0.83 | | | | met |
| linearity, 100 fC against ten times 10 fC, 20 / 30 pF (%), own row | at most 5 | 1.19 / 1.11 | 0.74 / 0.84 | 0.55 / 0.53 | 2.56 / 2.26 | met |
| reset pedestal (fC), own row | at most 0.2 | 0.082 | 0.082 | 0.053 | 0.064 | met |
| reset pedestal, 20 mismatch samples at tt (fC), own row | at most 0.2 | 0.059 to 0.117 | | | | met |
| vsref step, codes 0 and 31 (mV), own row | less than 0.1 | 0.027 | 0.041 | 0.016 | 0.017 | met |
| charge released by the switch (fC), own row | at least -0.2 | +0.149 | +0.113 | +0.093 | +0.154 | met |
| hysteresis over threshold LSB, own row | at most 0.33 | 0.21 | 0.22 | 0.28 | 0.21 | met |
| hit pulses on one slow crossing, own row | exactly 1 | 1 | 1 | 1 | 1 | met |
| csa phase margin in reset, 5 / 30 pF (deg), own row | at least 45 | 71.6 / 97.9 | 71.7 / 100.9 | 71.5 / 100.5 | 72.5 / 95.7 | met |
| reset of a 50 ns hit, switch closed (ns), own row | at least 60 | 277 | 359 | 332 | 212 | met |
| reset delay (ns), own row | 120 to 300 | 199 | 252 | 240 | 155 | met |
| csaout drift over three 40 fC hits at code 20 (mV), own row | at most 10 | 0.37 | 0.43 | 0.90 | 0.29 | met |
| time walk 5 to 80 fC (ns), stretch | under 20 | 25.4 | 30.0 | 26.4 | 21.7 | not met, stretch (printed, gates nothing) |
| model peak against transistors (%) | at most 5 | | | | | not built, pending |
| trim logic bench, reset test, flow slack and routing | 0 failures, 0 unknown, slack at least 0, 0 violations | | | | | not built, pending |

Trim search and thresholds, 20 fixed-seed mismatch samples at each corner (10 at each end of
the temperature range), thresholds at code 1 referred through each sample's own gain:

| figure | limit | tt_1p20V_27C | ss_1p08V_85C at 27 C | ff_1p32V_m40C at 27 C | status |
|---|---|---|---|---|---|
| trimmed threshold, lowest to highest (fC) | | 0.76 to 1.01 | 0.74 to 1.17 | 0.75 to 1.16 | |
| trimmed threshold, mean (fC) | | 0.91 | 0.93 | 0.92 | |
| trimmed spread about the mean (fC) | at most 0.5 | 0.150 | 0.239 | 0.246 | met |
| trimmed sigma (fC) | | 0.071 | 0.125 | 0.111 | |
| untrimmed sigma (fC) | reported | 0.70 | 0.72 | 0.68 | |
| untrimmed spread about the mean (fC) | reported | 1.13 | 1.18 | 1.11 | |
| trimmed spread from -40 to 85 C (fC), stretch | 0.8 | 0.40 | | | stretch, printed only |

The untrimmed figures at ss_1p08V_85C and ff_1p32V_m40C and the sigmas are read from the trim
bench's output of the same run (each sample's untrimmed_fc); signoff's rows report the
untrimmed threshold at tt only. The datasheet gives the trimmed spread's budget term by term,
and doc/crossings.rst the crossings of the ranges, which run outside CI by `make crossings`.

## Sign-off

The project needs the `signoff` command (read `signoff help`), which runs the benches of
signoff/mamro.toml at the corners of the locked limits in signoff/mamro.limits.toml and holds
every figure to them. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## Use

Two commands do all the set-up on a fresh machine with the tools of the flow installed
(ngspice 45, Icarus Verilog, the IHP SG13G2 kit in $PDK_ROOT and `signoff`):

| command | what it does |
|---|---|
| `make demo` | builds the trim logic, runs the channel at tt_1p20V_27C through the trim search and the 80, 2, 20, 2, 80 fC hit train, and writes build/train.png of shout and hit |
| `make check` | installs the Python packages, builds the logic, runs the project's own tests, prints signoff/pending and runs `signoff run` on the whole configuration (about 18 minutes on 8 cores) |
| `make crossings` | runs each block's shortest bench and the hit train at the crossings of the ranges (crossings/mamro_crossings.toml), outside CI |

`make check` is the test command that CI (`.ci/run`) calls.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file: bias, refdiv, csa, ota_miller, disc, idac5, trim_centre, reset_delay, and the parents shaper, threshold and channel |
| rtl/ | trim_search.sv |
| benches/ | ngspice decks, one a sign-off bench, the trim bench (a command) with its noise source, and the hit counter |
| signoff/ | the configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run |
| scripts/ | the train plot and the trimmed-spread budget script |
| tests/ | tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, crossings, and train.png, written by scripts/plot_train.py from the train bench of the CI run above at tt_1p20V_27C (schematic) |
