cobtune datasheet
=================

cobtune is a fully differential second-order Gm-C low-pass filter for the input of a SAR ADC, on SKY130
1.8 V devices. Its Butterworth natural frequency is 250 kHz. Each time you enable it, a replica integrator
timed by your 16 MHz clock sets a 6-bit tail-current code by bisection, so f0 stays within 5% over process,
supply, temperature and mismatch. The code is locked 201 clock cycles (12.58 us) after enable, and the output
has settled to 1% by about 13.5 to 14 us.

The filter drives the ADC's sampling capacitors (2 pF a side) directly. Its output common mode is held at
vcm by the filter's own feedback loops.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Use
   * - inp, inn
     - in
     - Differential input. Drive it from a source of about 1 kOhm with a common mode of 0.85 to 0.95 V.
   * - outp, outn
     - out
     - Differential output. Connect the ADC's sampling capacitors here, 2 pF a side.
   * - vcm
     - in
     - 0.9 V common-mode reference. It loads only gates, and it must stay valid while pd is high.
   * - iref
     - in
     - 2 uA into the pin. The pin sits at 1.21 V (fast) to 1.47 V (slow), so your source needs about
       0.15 V of headroom at a 1.62 V supply.
   * - clk
     - in
     - 16 MHz clock. It only needs to run while a calibration is in progress.
   * - en
     - in
     - High starts a calibration. Low returns the sequencer to idle with lock low and the code held.
   * - pd
     - in
     - High cuts every analog current and holds the integrating nodes at vcm. It counts as en low.
   * - code[5:0]
     - out
     - The filter's code: 32 during wake-up, the locked code after.
   * - lock
     - out
     - High once the calibration has finished.
   * - limit
     - out
     - High with lock when f0 could not be brought to the target, because it lies outside the range.
   * - vdda, vssa
     - supply
     - Analog supply, 1.62 to 1.98 V.
   * - vccd, vssd
     - supply
     - Logic supply, same range.

Using it
--------

To wake the filter, you lower pd and raise en. You can do both on the same clock edge, and you can start
iref on that edge too, because the 48-cycle wake phase is sized for the gate line to settle from
power-down. Keep vcm valid throughout power-down, because the clamps hold every integrating node at vcm
so that the first trials start from the operating point.

Wait for lock before you sample. The sequencer first runs the filter at code 32, then makes six trials on
the replica and loads the locked code into the filter. The DC gain and the DC state do not depend on the
code, so the output has been settling since the wake phase, and the code change at lock disturbs it by
about 1%. Once the code is locked, and whenever en is low, the calibrator's ladder, comparator and dummy
load sleep on a gate line of their own, which a copy of the filter's line feeds, and the replica stays
biased with its nodes shorted. The filter's own line never sees them switch.

To recalibrate, lower en and raise it again. To save power between bursts, raise pd. You may leave iref
running while pd is high: the iref pin is then disconnected and draws nothing. A clock that stops while
en is low leaves lock low, and a new calibration starts when the clock runs again.

Range flag
----------

The codes span about 2:1 in f0 at each corner, and the target is the clock frequency over 64. When the
target lies outside what the codes reach, the search ends at an end code and limit rises with lock.
At code 63 limit means that even the fastest code is slower than the target, so f0 is low. The sequencer
raises it at every search that ends at 63, because such a search cannot tell a right answer from a target
above the range. When a search ends at code 0, the sequencer first runs one more trial at code 0 itself,
which makes that calibration 226 cycles long instead of 201. If that trial is still fast, limit rises,
and f0 is high. limit holds with the code while en is low, falls as the next search starts, and pd
clears it. Check your clock if you see it.

Electrical characteristics
--------------------------

Figures come from run R34, ``make test`` in a clean clone on commit c596a2e, which runs
``signoff run`` on every configuration in ``signoff/``. "Extracted" means that the three drawn blocks (the
integrator in its three instances, the ladder and the comparator) are simulated as extracted from their
layout and the other blocks as schematics. Corners: tt is 1.8 V and 27 C, slow is ss at 1.62 V and -40 C with high passives,
fast is ff at 1.98 V and 85 C with low passives, slow_hot is ss at 1.62 V and 85 C with high passives.
Worst is the worst of the corners that the limit names.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 20

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - f0 after calibration, kHz
     - 237.5 to 262.5
     - 249.7
     - 253.5 (slow)
     - extracted
   * - f0, 8 mismatch samples at tt, kHz
     - 237.5 to 262.5
     - 249.4 to 250.8
     - 250.8
     - extracted
   * - Locked code
     -
     - 26
     - 23 (slow), 60 (slow_hot)
     - extracted
   * - Gain at f0 against DC, dB
     - -4 to -2
     - -2.95
     - -3.04 (slow)
     - extracted
   * - Peaking, dB
     - 0.5 at most
     - 0
     - 0
     - extracted
   * - Wake time from enable, 100 mV in, us
     - 15 at most
     - 13.5
     - 13.8 (slow_hot)
     - extracted
   * - Output common-mode error after wake-up, mV
     - 50 at most
     - 2.2
     - 11.5 (slow_hot)
     - extracted
   * - THD at 100 mVpp and 50 kHz, dBc
     - -40 at most (tt)
     - -53.7
     -
     - extracted
   * - Input-referred noise, 1 Hz to 250 kHz, uVrms
     - 200 at most (tt)
     - 70.1
     -
     - extracted, .noise estimate
   * - Analog supply current after lock, uA
     - 150 at most, 80 own row (tt)
     - 78.1
     -
     - extracted
   * - Analog power-down current, uA
     - 2 at most (fast)
     - 0.03
     - 0.54 (fast)
     - extracted
   * - Power-down current with iref left on, uA
     - 2 at most (fast)
     -
     - 1.57 (fast)
     - extracted
   * - gm at code 63 over code 0
     - 1.8 at least
     - 2.04
     - 1.96 (slow_hot)
     - schematic transconductor
   * - Lowest phase margin of the feedback loops, deg
     - 45 at least
     - 62.0
     - 56.1 (fast)
     - schematic blocks, drawn ladder
   * - CMFB margin of the drawn integrator, deg
     - 45 at least
     - 81.2
     - 79.6 (slow)
     - extracted integrator
   * - Model code against the transistors, LSB
     - 1 at most
     - 0
     - 1 (slow, slow_hot)
     - model
   * - Model f0 against the transistors, %
     - 2 at most
     - 0.02
     - 1.14 (slow)
     - model
   * - Model f0 reversals over 64 codes
     - 0
     - 0
     - 0
     - model
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - RTL in Icarus
   * - Router violations, setup and hold slack, ns
     - 0, 0, 0
     -
     - 0, 44.4, 0.10
     - OpenROAD flow, slow and fast

The noise figure comes from ``.noise`` at the held code with the clocked parts idle, since ngspice has no
periodic noise analysis.

Main curves
-----------

The curves are made by ``scripts/datasheet_plots.py`` from run R27, and each plot names its run. The layout
picture is made by ``make layout_png``.

.. figure:: datasheet_response.png

   Response at the locked code at each corner, extracted.

.. figure:: datasheet_sweep.png

   f0 against code from the real-number model at each corner, on block figures of that corner.

.. figure:: datasheet_wake.png

   Wake-up at tt with pd, en and iref on one edge and 100 mV differential at the input. The output
   starts from the power-down clamps.

.. figure:: datasheet_thd.png

   Output spectrum at tt with 100 mVpp at 50 kHz, over four periods with a Hann window.

.. figure:: integrator_layout.png

   The drawn integrator, 293 x 398 um: the tail DAC and its copy at the top, the sense resistors, the
   CMFB and the input pair in the middle, and the eight MIM units at the bottom.

.. figure:: ladder_layout.png

   The drawn ladder, 161 x 112 um: the 22 string units in one row in string order between two dummies,
   with the taps symmetric about the centre tap, the sink below and the servo buffer's pair side by side.

.. figure:: comparator_layout.png

   The drawn comparator, 90 x 220 um: the StrongARM and the set-reset latch at the top, the preamp's
   folded load resistors and tails in the middle, the preamp pairs and the two 1 pF input capacitors at
   the bottom.

Limits of this version
----------------------

A trial is noisy, and the estimate for one trial at tt is 0.55 mV rms at the comparator's input, most of
it the preamp's own noise at the decision. In the model's record of 200 wake-ups with that noise (run
R26), f0 has a sigma of 1.0% and a code that differs from the noiseless one in 60% of the wake-ups, so
repeated wake-ups can land one or two codes apart, and f0 is 3.1% from 250 kHz at 3 sigma. This is an
open item of ``signoff/pending``.
