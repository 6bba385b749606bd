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
yet), made by `signoff run signoff/mamro.toml` in the run of `.ci/run` of 2026-12-21 on a clean clone
of commit 5bc3a0a, which took 1224 s on 8 cores (its report is build/signoff/mamro/report.json). Rows not met are marked and stand
in signoff/pending.

| row | limit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m40C | ff_1p32V_m40C | status |
|---|---|---|---|---|---|---|
| sensitivity at 20 pF (mV/fC) | 2.4 to 3.6 | 2.96 | 2.77 | 2.84 | 3.10 | met |
| ENC at 20 pF, estimate from .noise (e) | at most 1600 | 1356 | 1434 | 1119 | 1270 | met |
| hit train after the trim search, code 1 (errors) | 0 | 0 | 0 | 0 | 0 | met |
| phase margin of the csa, 5 pF / 30 pF (deg) | at least 50 | 72.6 / 112.9 | 72.4 / 112.3 | 72.5 / 109.4 | 73.6 / 115.0 | met |
| phase margin of the shaper's OTA (deg) | at least 50 | 93.0 | 94.5 | 95.7 | 91.4 | met |
| bias start-up after the ramp's end (us) | at most 10 | 0 | 0 | 0 | 0 | met (90 % is reached during the 1 us ramp) |
| power at rest (mW) | at most 1.5 at tt | 0.81 | | | | met |
| csa swing for 100 fC (V), own row | at least 0.2 | 0.182 | 0.166 | 0.171 | 0.201 | **not met**, pending |
| vsref step, codes 0 to 31 (mV), own row | less than 0.1 | 0.029 | 0.059 | 0.022 | 0.014 | met |
| charge released by the switch (fC), own row | at least -0.2 | +0.078 | +0.058 | +0.041 | +0.068 | met |
| hysteresis over threshold LSB, own row | at most 0.33 | 0.25 | 0.23 | 0.27 | 0.29 | met |
| csa phase margin in reset, 5 pF / 30 pF (deg), own row | at least 45 | 71.4 / 98.5 | 71.5 / 101.5 | 71.9 / 101.5 | 72.0 / 96.3 | met |
| reset of a 50 ns hit, switch closed (ns), own row | at least 60 | 254 | 325 | 362 | 199 | met |
| reset delay (ns), own row | 120 to 300 | 181 | 234 | 260 | 141 | met |
| csaout drift over three 40 fC hits at code 20 (mV), own row | at most 10 | 1.6 | 2.0 | 1.9 | 0.6 | met |
| time walk 5 to 80 fC (ns), stretch | under 20 | 28.4 | 33.9 | 28.3 | 23.3 | not met, stretch (bench by bench, see below) |
| model peak against transistors (%) | at most 5 | | | | | not built, pending |
| trim logic bench, reset test, flow slack and routing | 0 failures, 0 unknown, slack at least 0, 0 violations | | | | | not built, pending |

Trim search and thresholds, 20 fixed-seed mismatch samples at each corner (10 at each end of
the temperature range), thresholds at code 1 referred through each sample's own gain:

| figure | limit | tt_1p20V_27C | ss_1p08V_85C at 27 C | ff_1p32V_m40C at 27 C | status |
|---|---|---|---|---|---|
| trimmed threshold, lowest to highest (fC) | | 0.51 to 1.40 | 0.12 to 1.26 | 0.68 to 1.28 | |
| trimmed threshold, mean (fC) | | 0.94 | 0.97 | 0.89 | |
| trimmed spread about the mean (fC) | at most 0.5 | 0.456 | 0.852 | 0.392 | met at tt and ff, **not met** at ss, pending |
| untrimmed threshold at code 1, sigma (fC) | reported | 0.64 | | | |
| untrimmed spread about the mean (fC) | reported | 1.57 | | | |
| trimmed spread from -40 to 85 C (fC), stretch | 0.8 | 0.78 | | | stretch, printed only |

The time walk figures come from `signoff sim signoff/mamro.toml walk --corner C` run bench by
bench on the same sources, because the CI run stopped at ff_1p32V_m40C with 'timestep too
small' (a stretch row, so it gates nothing).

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
| `make check` | installs the Python packages, builds the logic, runs the project's own tests, prints signoff/pending and runs `signoff run` on the whole configuration (about 20 minutes on 8 cores) |

`make check` is the test command that CI (`.ci/run`) calls.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one block a file: bias, refdiv, csa, ota_miller, disc, idac5, trim_centre, reset_delay, and the parents shaper, threshold and channel |
| rtl/ | trim_search.sv |
| benches/ | ngspice decks, one a sign-off bench, the trim bench (a command) and the hit counter |
| signoff/ | the configuration, the locked limits and the pending list |
| scripts/ | the DAC netlist generator and the train plot |
| tests/ | tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, and train.png, written by scripts/plot_train.py from the train bench of that run at tt_1p20V_27C |
