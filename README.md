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
yet), made by `signoff run signoff/mamro.toml` in the CI run of 2026-12-21 on a clean clone of
the landing (its report is build/signoff/mamro/report.json). Rows not met are marked and stand
in signoff/pending.

RESULTS_TABLE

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
| `make check` | installs the Python packages, builds the logic, runs the project's own tests, prints signoff/pending and runs `signoff run` on the whole configuration (about 25 minutes on 8 cores) |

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
| doc/ | datasheet, design review, design failures and the train plot |
