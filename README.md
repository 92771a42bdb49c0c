# cobtune

cobtune is a self-calibrating, fully differential second-order Gm-C anti-alias filter for the SAR ADC input
of a duty-cycled microcontroller, on SKY130 1.8 V devices. Its Butterworth natural frequency is 250 kHz.
At every wake-up a replica integrator, timed by the 16 MHz clock and compared against taps of one resistor
ladder, sets a 6-bit tail-current code by bisection, so f0 holds within 5% at every corner and across
mismatch. The code is locked 12.6 us after enable.

```
                      +----------------------------- biquad ------------------------------+
 inp --1k--+          |  integrator A      node 1                integrator B             |  outp/outn
 inn --1k--+--------->|  gm_in -----+--> 4 pF MIM + 2 pF MIM --> gm_2 -----+--> 4 pF MIM -+--> 2 pF ADC
                      |             ^    7 dummy fingers                   |              |    sampling caps
                      |             +---- gm_fb <--------------------------+              |
                      |                                     gm_q (7 fingers) <------------+
                      +-------------------------------^-----------------------------------+
                                                      | code[5:0]
 iref --> bias: diode, beta helper --> DAC gate line -+-------------------------+
 vcm  --> ladder: res_high_po string at 10 uA --> step (14 units), threshold (22 units)
                      +------------------------- calibrator ------------------------------+
                      | step --> input chopper --> replica gm --> output chopper -->      |
                      | 4 pF + 2 pF, 12 dummy fingers --> auto-zeroed preamp --> StrongARM --> cmp
                      +-------------------------------------------------------------------+
 clk, en, pd, retune --> cobtune_fsm (SystemVerilog) --> kit buffers --> trial code, reset, chop, strobe, code, lock, limit, sleep
```

Each transconductor is an nfet_01v8_lvt pair with cascoded PMOS loads. Its tail is a binary DAC of
(21 + code) units from one gate line, so codes 0 to 63 span 4:1 in current and 2.1:1 in gm. Its CMFB
senses the outputs through lvt source followers and res_high_po resistors, and its PMOS-input error
amplifier steers a DAC copy of the tail, so the loads follow the code and the loop trims only the
residue. The replica integrates the step for 16 clock periods, with its inputs parked for one period
between the two chopped halves, and the comparator tells whether it passed pi/2 times the step. A
search that ends at code 63, or at code 0 with code 0's own trial still fast, raises limit. After lock,
and while en is low, the calibrator's ladder, comparator and dummy pair sleep on a gate line of their own,
fed by a copy of the filter's line that never switches. After lock, each rise of retune in an ADC idle
slot wakes the calibrator for one trial, alternately at the held code and the next code up, and four
agreeing calls in a row move the held code one step as the next slot starts.

## Results

The whole-circuit figures are from run R63, `bash .ci/run` (`make test`) in a clean clone on commit cd1b388,
which runs `signoff run` on every configuration in `signoff/`. Every whole-circuit bench simulates the six
drawn blocks as extracted by Magic, with each device's fingers merged and the CMFB sense strings joined:
the transconductor (gm_fb), the damping transconductor (gm_q), the gate-line driver, the integrator (three
instances, the filter's two and the replica), the ladder and the comparator. The other blocks are
schematics with junction areas and estimated wire loads. tt is 1.8 V and 27 C, slow is ss at 1.62 V and
-40 C with high passives, fast is ff at 1.98 V and 85 C with low passives, and slow_hot is ss at 1.62 V and
85 C with high passives. Runs are listed with their commits in the design review's table of runs.

| Figure | Limit | tt | slow | fast | slow_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| f0 after calibration, kHz | 237.5 to 262.5 | 250.0 | 250.2 | 248.3 | 248.5 | drawn blocks |
| f0, 8 mismatch samples at tt, kHz | 237.5 to 262.5 | 247.1 to 251.1 | | | | drawn blocks |
| locked code | 4 to 59 (own aim) | 24 | 20 | 22 | 55 | drawn blocks |
| output offset at zero input, untrimmed, mV | reported | 0, -3.5 to 2.7 in 8 samples | 0 | 0 | 0 | drawn blocks |
| gain at f0, dB | -4 to -2 | -2.73 | -2.80 | -2.63 | -2.78 | drawn blocks |
| peaking, dB | 0.5 at most | 0 | 0 | 0.002 | 0 | drawn blocks |
| attenuation at the 16 MHz clock, dB | | 61.8 | 62.7 | 60.8 | 62.7 | drawn blocks |
| wake time from enable, 100 mV in, us | 15 at most | 12.58 | 12.58 | 12.58 | 12.58 | drawn blocks |
| wake time at -40 C: ff at 1.98 V and at 1.62 V with low passives, tt at 1.62 V, us (`signoff/cold.toml`) | 15 at most | 12.58, 12.58, 12.58 at codes 5, 5 and 11 | | | | drawn blocks |
| output common-mode error after wake-up, mV | 50 at most | 1.9 | 7.0 | 5.8 | 11.1 | drawn blocks |
| THD at 100 mVpp and 50 kHz, dBc | -40 at most (tt) | -51.7 | | | | drawn blocks |
| input-referred noise, 1 Hz to 250 kHz, uVrms | 200 at most (tt) | 69.9 | | | | drawn blocks, .noise |
| analog supply current during the search, uA | 150 at most (tt) | 116.3 | 110.6 | 116.5 | 146.3 | drawn blocks |
| analog supply current after lock, calibrator asleep, uA | own row 80 (tt) | 74.8 | 69.3 | 73.4 | 112.6 | drawn blocks |
| peak supply current during wake-up, uA | | 700 | 505 | 1006 | 526 | drawn blocks |
| analog power-down current, uA | 2 at most (fast) | 0.003 | 0.003 | 0.52 | 0.012 | drawn blocks |
| power-down current with iref left on, settled, uA (own row) | 2 at most (fast) | | | 0.52 | | drawn blocks |
| gm at code 63 over code 0, in the filter's bench | 1.8 at least | 2.04 | 2.09 | 2.00 | 1.95 | drawn transconductor |
| gm at code 63 over code 0, cell alone (transconductor) | 1.8 at least | 2.04 | 2.10 | 1.98 | 1.97 | drawn transconductor |
| gm at code 63 over code 0, cell alone (damping) | 1.8 at least | 2.03 | 2.08 | 1.98 | 1.94 | drawn damping cell |
| lowest phase margin of the feedback loops, deg | 45 at least | 62.0 | 61.8 | 56.0 | 63.2 | drawn blocks |
| gate-line driver's margin on the line's load, codes 0 and 63, deg (bias_driver) | 45 at least | 63.3 | 69.0 | 57.1 | 62.0 | drawn driver |
| CMFB margin of the drawn integrator, deg (integrator) | 45 at least | 83.1 | 82.0 | 85.4 | | drawn integrator |
| comparator trip point after a trial 15% over or under, % (comparator) | 0.5 at most | -0.11 | 0.08 | -0.26 | | drawn comparator |
| ladder ratio error, % (ladder) | 0.5 at most | 0.28 | 0.32 | 0.24 | | drawn ladder |
| output common mode at code 0 and 63, mV (own row) | +/-50 | 1.8, -5.3 | -3.5, -15.4 | 9.4, 2.7 | 0.9, -11.8 | drawn transconductors |
| replica residue at release, mV (own row) | +/-0.1 | -0.006 | 0.008 | -0.007 | -0.002 | drawn blocks |
| nodes from vcm as pd falls, summed, mV (own row) | 5 at most | 0.08 | 0.16 | 0.08 | 0.17 | drawn blocks |
| comparator trip point over replica CM +/-10 mV, % (own row) | 0.3 at most | 0.050 | 0.045 | 0.056 | 0.043 | drawn comparator |
| model code against the transistors, LSB | 1 at most | 0 | 0 | 0 | 1 | model |
| model f0 against the transistors, % | 2 at most | 0.05 | 0.06 | 0.13 | 0.05 | model |
| model f0 reversals over 64 codes | 0 | 0 | 0 | 0 | 0 | model |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL in Icarus |
| limit after a calibration at 16 MHz, 8 MHz and 24 MHz (own rows) | 0, 1, 1 | 0, 1, 1 | | | | drawn blocks |
| retune: code reached against a fresh calibration, LSB (own row) | 1 at most | 1 | | | 1 | drawn blocks |
| retune: fresh calibration's move after the iref step, LSB (own row) | 3 at least | 3 (7.2%) | | | 3 (3.4%) | drawn blocks |
| retune: largest move from one slot to the next, LSB (own row) | 1 at most | 1 | | | 1 | drawn blocks |
| retune: output change after a slot, 100 mV in, mV (own row) | 1 at most | 0.032 | | | 0.034 | drawn blocks |
| router violations, worst setup and hold slack at slow and fast, ns | 0, 0, 0 | 0, 44.6, 0.10 (R65) | | | | OpenROAD flow |

Every configuration ends in SIGNOFF PASS in R63 (`signoff/cobtune.toml`, its retune rows in `signoff/retune.toml`, its wake row at the
cold corners in `signoff/cold.toml`, and the drawn blocks'
`signoff/transconductor.toml`, `signoff/damping.toml`, `signoff/bias_driver.toml`, `signoff/integrator.toml`,
`signoff/ladder.toml` and `signoff/comparator.toml`), each drawn block with DRC, LVS and its own row, and
with all three planted faults of the whole circuit and the layout fault of the integrator caught. The drawn
blocks measure:

| Block | Size, um | Area, um2 |
| --- | --- | --- |
| transconductor (gm_fb) | 132.3 x 110.6 | 14,642 |
| damping transconductor (gm_q) | 132.3 x 124.2 | 16,444 |
| integrator, transconductor and 4 pF a side (three in the IP) | 133.1 x 163.6 | 21,771 |
| gate-line driver | 125.1 x 32.0 | 3,994 |
| ladder | 160.7 x 111.6 | 17,936 |
| comparator | 89.6 x 231.6 | 20,754 |

The integrator was 117,155 um2 before it was drawn around the transconductor cell. R63 took 1214 s on 8 cores (162.8 CPU minutes over 67 bench runs), within the 25 minutes aimed at. The whole circuit's spec check took 1078 s and its three planted faults 119 s after it, and the longest run was the comparator's trial at tt, 546 s, within the 10 minutes aimed at for one run. R65, the same run on commit 7177695, where the sequencer's trial code is written once in a form proven equal, gave the same figures but the sequencer's slack and took 989 s (128.3 CPU minutes, longest run 468 s). R57, on commit 175de88 before the cold configuration, took 1162 s, and R54 1277 s. R47, before the changes of the design notes' "Run times of the retune and THD benches" and "Model tables at the end of the whole circuit's run", took 1708 s. The lowest phase
margin is the gate-line driver's at fast. Noise comes from `.noise` at the held code with the clocked parts
idle after lock, since ngspice has no periodic noise analysis, so it is an estimate. Mismatch samples are
drawn at tt with fixed seeds.

The lowest of the 8 mismatch samples, the first, locks at code 23 and 247.1 kHz (1.2% low), inside the
2% that the filter aims at. Four samples lock a code higher, closer to 250 kHz, than when the filter was
held at code 32 during the search (design notes, "Code step at lock when cold"). The first sample locked one code low at 244.1 kHz until the comparator's latch
pair was given four times its area, because that pair's offset, divided by the preamp's gain, made the
comparator call a trial 0.18 mV under the threshold fast (run R51, and the design notes, "First mismatch
sample one code low"). The largest
term left is the mismatch between the replica's DAC and the filter's, about 0.8% of f0 in that sample.

Outside CI:

- The calibration bench of `make crossings` at its four crossings on commit 80ac3df (run R45), and again
  with the same codes and f0 on commit e4e09ba with the larger latch pair (run R55): ff at
  -40 C locks at code 5 and 251.3 kHz, ff at 85 C and 1.62 V at code 22 and 247.6 kHz, tt with high
  passives at code 33 and 249.8 kHz, and tt with low passives at code 16 and 248.9 kHz, so every corner
  and crossing locks between codes 4 and 59 within 2%. The other block benches of `make crossings` on
  commit b92c736 (run R49): gm at code 63 over code 0 is 1.997 to 2.114, the lowest loop margin 55.9
  degrees (the gate-line driver at ff, 85 C and 1.62 V), and the ladder's ratio 1.5714 at three crossings.
  The ladder bench at ff and -40 C stalled under the trapezoidal rule and now integrates by Gear, which
  gives a ratio of 1.5714 there and the same figures as before at tt with low passives (run R50).
- `make mismatch` was last run on commit 03fe6b0 (run R40), before the transconductors were drawn: 30
  samples at tt, f0 248.1 to 253.7 kHz, mean 250.4 kHz, sigma 1.52 kHz; output offset sigma 1.98 mV.
- `make retune_corners` and `make records` were last run in R39 and R40 on the schematic
  transconductors, and were not run again. Their steps at slow and fast are set from the new lock codes
  (8% at code 20, 7.6% at code 22).
- The noise records of `make noise_records` on the drawn blocks (runs R61 and R62, each corner run on
  its own) put 0.195% of wake-ups outside 2% under trial noise at tt, 0.023% at slow, 2.61% at fast,
  0.102% at slow_hot and 1.41% at ff and -40 C, which misses the goal of 0.27% at fast and at ff and
  -40 C (`signoff/pending`). On the schematic transconductors (R39) fast gave 0.273% and ff at -40 C
  4.41%.
- `make calibrated CORNER=tt` in a fresh clone of commit fd2050e with an empty HOME (run R64) builds the
  six drawn blocks and their extractions and runs its bench in 4.5 minutes, and meets every row of it with
  the same figures as R63.

## Using it

Run the main bench, calibration then response and noise at the locked code, at one corner:

    make calibrated CORNER=tt

Build the drawn blocks' GDS (transconductor, damping transconductor, gate-line driver, integrator, ladder
and comparator) from their Magic scripts, and their extracted netlists with each device's fingers merged,
which the whole-circuit benches simulate. Every bench target builds them first, so `make calibrated` works
on a fresh clone:

    make layout extracted

Run the tests, which build the sequencer and the drawn blocks, run the project's own tests and then
`signoff run` whole on each configuration in `signoff/`:

    make test

The project needs the command `signoff`, the project's sign-off tool, on the PATH, with ngspice (with
XSPICE and Icarus co-simulation), Icarus Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and the
OpenROAD flow scripts under `FLOW_HOME`, and the sky130A kit under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list. Python needs NumPy and pytest, which `.ci/run` installs from PyPI. The datasheet's
plots need matplotlib as well (`python3 scripts/datasheet_plots.py build/signoff/cobtune/spec --run NAME`),
which CI does not run.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | in | differential input, common mode 0.9 V |
| outp, outn | out | differential output to the ADC sampling capacitors (2 pF each). The figures hold with the 2 pF connected at all times. A sampling capacitor that is disconnected while the ADC converts leaves f0 well above 250 kHz meanwhile |
| vcm | in | 0.9 V common-mode reference, gate load only. It must stay valid while pd is high, because the clamps hold every integrating node at vcm during power-down |
| iref | in | 2 uA into the pin, starting as pd falls. It may stay on while pd is high, when the pin is disconnected and draws no current. The pin sits at 1.21 V at the fast corner and 1.48 V at the slow one (`bias` bench, run R39), so at 1.62 V the source has 0.14 V of headroom |
| clk | in | 16 MHz clock |
| en | in | high starts a fresh calibration, low returns the sequencer to idle with lock low and the code held. Keep pd high or en low until the supplies are up. The sequencer has no power-on reset, and a calibration starts only when en rises with pd low or pd falls with en high |
| pd | in | high cuts every analog current, clamps the integrating nodes to vcm and counts as en low |
| retune | in | each rise while lock is high asks for one background update in an ADC idle slot. Keep it high for at least 45 clock cycles, until the trial's decision. A move that four agreeing trials decide is made 4 cycles after the next rise, so the filter settles from it within an idle slot. A fall before the decision ends the update without a move. Ignored while lock is low |
| code[5:0] | out | code of the filter, 32 during the wake phase, each trial's code during the search, the locked code after |
| lock | out | calibration finished |
| limit | out | the target lies outside the range: high after a search that ends at code 63, or at code 0 with code 0's own trial still fast, and after background updates that ask to go past either end. It falls when a later update's trial at the end code calls toward the range or moves the code, as the next search starts, and when pd rises |
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vccd, vssd | supply | logic, same range |

## Layout of the repository

| Folder | Content |
| --- | --- |
| `cells/` | one SPICE subcircuit a block: the leaf cells transconductor, damping, integrator, comparator, ladder and bias_driver, the bias cell around the driver, the levels above them (biquad, calibrator, cobtune), and control with its two sequencer views |
| `rtl/` | the calibration sequencer in SystemVerilog, and in `rtl/model/` the real-number model of the filter and the replica with its benches |
| `flow/` | the stock OpenROAD flow of the sequencer: its configuration, constraints and slack script |
| `layout/` | the Magic Tcl scripts of the drawn blocks (the damping transconductor's sets its sizes and runs the transconductor's), and their shared painting helpers |
| `benches/` | ngspice decks, with `benches/design.toml` for the block benches used while designing and `benches/crossings.toml` for the crossings of the ranges |
| `measure/` | scripts that turn simulation output into figures: THD, loop gain, the two-deck calibration bench, the model's records, mismatch statistics, run times |
| `signoff/` | the sign-off configurations of the whole circuit and of each drawn block, the locked limits and the pending list |
| `scripts/` | the test run, the crossings sweep, the finger and resistor-string merge of the extracted netlists and the layout picture |
| `tests/` | the project's own tests, with inputs written here in `tests/cases/` and outside files in `tests/fixtures/` |
| `doc/` | datasheet, design review, design notes, and the datasheet's pictures (made by `scripts/datasheet_plots.py` and `make layout_png`) |

`make crossings` runs the block benches once at the crossings of the specification's ranges, `make mismatch`
runs 30 mismatch samples of the calibration at tt and prints the mean and sigma of f0 and the offset,
`make offset` calibrates with 2 mV of offset at the replica's input, `make retune_corners` runs the retune
bench at slow and fast, `make records` runs the model's retune records with and without drift, and
`make noise_records` runs the model's noise record at the four corners and at ff and -40 C, all outside CI.
