# cobtune

cobtune is a self-calibrating, fully differential second-order Gm-C anti-alias filter for the SAR ADC input
of a duty-cycled microcontroller, on SKY130 1.8 V devices. Its Butterworth natural frequency is 250 kHz.
At every wake-up a replica integrator, timed by the 16 MHz clock and compared against taps of one resistor
ladder, sets a 6-bit tail-current code by bisection, so f0 holds within 5% at every corner and across
mismatch. The code is locked 11.1 us after enable.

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
 clk, en, pd --> cobtune_fsm (SystemVerilog) --> kit buffers --> trial code, reset, chop, strobe, code, lock
```

Each transconductor is an nfet_01v8_lvt pair with cascoded PMOS loads. Its tail is a binary DAC of
(21 + code) units from one gate line, so codes 0 to 63 span 4:1 in current and 2.1:1 in gm. Its CMFB
senses the outputs through lvt source followers and res_high_po resistors, and its PMOS-input error
amplifier steers a DAC copy of the tail, so the loads follow the code and the loop trims only the
residue. The replica integrates the step for 16 clock periods, with its inputs parked for one period
between the two chopped halves, and the comparator tells whether it passed pi/2 times the step.

## Results

All figures are from run R1, the whole `signoff run signoff/cobtune.toml` that `make test` starts, on the
schematic with junction areas and estimated wire loads (no layout is drawn yet). tt is 1.8 V and 27 C,
slow is ss at 1.62 V and -40 C with high passives, fast is ff at 1.98 V and 85 C with low passives.

| Figure | Limit | tt | slow | fast | Source |
| --- | --- | --- | --- | --- | --- |
| f0 after calibration, kHz | 237.5 to 262.5 | 248.1 | 250.5 | 246.9 | schematic |
| f0, 8 mismatch samples at tt, kHz | 237.5 to 262.5 | 246.0 to 249.5 | | | schematic |
| locked code | | 38 | 35 | 35 | schematic |
| gain at f0, dB | -4 to -2 | -2.98 | -2.97 | -2.95 | schematic |
| peaking, dB | 0.5 at most | 0 | 0 | 0 | schematic |
| wake time from enable, 100 mV in, us | 15 at most | 11.08 | 11.08 | 11.08 | schematic |
| output common-mode error after wake-up, mV | 50 at most | 3.0 | 8.7 | 4.7 | schematic |
| THD at 100 mVpp and 50 kHz, dBc | -40 at most (tt) | -49.9 | -46.1 (R2) | -51.1 (R2) | schematic |
| input-referred noise, 1 Hz to 250 kHz, uVrms | 200 at most (tt) | 68.7 | 56.4 | 80.1 | schematic, .noise |
| analog supply current after lock, uA | 150 at most (tt) | 86.9 | 82.0 | 86.5 | schematic |
| analog power-down current, uA | 2 at most (fast) | 0.02 | 0.01 | 0.31 | schematic |
| gm at code 63 over code 0 | 1.8 at least | 2.14 | 2.19 | 2.11 | schematic |
| lowest phase margin of the feedback loops, deg | 45 at least | 58.1 | 58.3 | 58.1 | schematic |
| output common mode at code 0 and 63, mV (own row) | +/-50 | 1.7, -4.7 | -4.0, -16.0 | 9.5, 3.1 | schematic |
| replica residue at release, mV (own row) | +/-0.1 | -0.012 | -0.004 | -0.012 | schematic |
| nodes from vcm as pd falls, summed, mV (own row) | 5 at most | 0.21 | 0.63 | 0.14 | schematic |
| comparator trip point over replica CM +/-10 mV, % (own row) | 0.3 at most | 0.025 (R3) | 0.023 (R3) | 0.028 (R3) | schematic |
| model code and f0 against the transistors | 1 LSB, 2% | not built | | | model |
| logic bench, reset test, flow slack | 0 failures, 0 ns | not built | | | |

R1: `signoff run signoff/cobtune.toml` through `make test` in a clean clone, 2026-12-22, on commit e4a9fca, on
the schematic. R2: `make thd CORNER=slow` and `CORNER=fast` on commit e2f1b2d, for the corners that the
THD row does not name. R3: `make comparator` at each
corner, from the commit that put the comparator bench into the sign-off run. The same run repeated on commit 2db2890, after the netlists were tidied without a change of device or
value, gave the same figures in 321 s. The whole R1 run took 307 s on 8 cores, and its longest run, THD, 238 s. Noise comes from `.noise` at the held code with the
clocked parts idle after lock, since ngspice has no periodic noise analysis. Mismatch samples are drawn at
tt with fixed seeds. Rows of the specification that are not built yet (the real-number model, the logic
bench, the OpenROAD flow, the drawn integrator and the planted faults) are listed in `signoff/pending`.

## Using it

Run the main bench, calibration then response and noise at the locked code, at one corner:

    make calibrated CORNER=tt

Run the tests, which build the sequencer, run the project's own tests and then `signoff run` whole on each
configuration in `signoff/`:

    make test

The project needs the command `signoff`, the project's sign-off tool, on the PATH, with ngspice (with
XSPICE and Icarus co-simulation), Icarus Verilog and the sky130A kit under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list. Python needs NumPy and pytest, which `.ci/run` installs from PyPI.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | in | differential input, common mode 0.9 V |
| outp, outn | out | differential output to the ADC sampling capacitors (2 pF each) |
| vcm | in | 0.9 V common-mode reference, gate load only. It must stay valid while pd is high, because the clamps hold every integrating node at vcm during power-down |
| iref | in | 2 uA into the pin, starting as pd falls, off while pd is high |
| clk | in | 16 MHz clock |
| en | in | high starts a fresh calibration, low returns the sequencer to idle with lock low and the code held |
| pd | in | high cuts every analog current, clamps the integrating nodes to vcm and counts as en low |
| code[5:0] | out | code of the filter, 32 during wake-up, the locked code after |
| lock | out | calibration finished |
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vccd, vssd | supply | logic, same range |

## Layout of the repository

| Folder | Content |
| --- | --- |
| `cells/` | one SPICE subcircuit a block: the leaf cells transconductor, integrator, comparator, ladder and bias, the levels above them (biquad, calibrator, cobtune), and control with its two sequencer views |
| `rtl/` | the calibration sequencer in SystemVerilog |
| `benches/` | ngspice decks, with `benches/design.toml` for the block benches used while designing and `benches/crossings.toml` for the crossings of the ranges |
| `measure/` | scripts that turn simulation output into figures: THD, loop gain, the two-deck calibration bench, run times |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, with inputs written here in `tests/cases/` and outside files in `tests/fixtures/` |
| `doc/` | design review and design notes |

`make crossings` runs the block benches once at the crossings of the specification's ranges, outside CI.
