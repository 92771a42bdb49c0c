cobtune datasheet
=================

cobtune is a fully differential second-order Gm-C low-pass filter for the input of a SAR ADC, on SKY130
1.8 V devices. Its Butterworth natural frequency is 250 kHz. Each time you enable it, a replica integrator
timed by your 16 MHz clock sets a 6-bit tail-current code by bisection, so f0 stays within 5% over process,
supply, temperature and mismatch. The code is locked 201 clock cycles (12.58 us) after enable, and by then
the output has settled to within 1%.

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
     - Differential output. Connect the ADC's sampling capacitors here, 2 pF a side. The figures hold
       with the 2 pF connected at all times. A sampling capacitor that is disconnected while the ADC
       converts leaves f0 well above 250 kHz meanwhile.
   * - vcm
     - in
     - 0.9 V common-mode reference. It loads only gates, and it must stay valid while pd is high.
   * - iref
     - in
     - 2 uA into the pin. The pin sits at 1.21 V (fast) to 1.48 V (slow), so your source needs about
       0.14 V of headroom at a 1.62 V supply.
   * - clk
     - in
     - 16 MHz clock. It must run during a calibration and during background retune.
   * - en
     - in
     - High starts a calibration. Low returns the sequencer to idle with lock low and the code held.
       Keep pd high or en low until the supplies are up. The sequencer has no power-on reset, and a
       calibration starts only when en rises with pd low or pd falls with en high.
   * - pd
     - in
     - High cuts every analog current and holds the integrating nodes at vcm. It counts as en low.
   * - retune
     - in
     - Each rise while lock is high asks for one background update. Hold it high for at least 45 clock
       cycles. It is ignored while lock is low.
   * - code[5:0]
     - out
     - The filter's code: 32 during the wake phase, each trial's code during the search, the locked code
       after.
   * - lock
     - out
     - High once the calibration has finished.
   * - limit
     - out
     - High with lock when f0 could not be brought to the target, because it lies outside the range, after
       a search or after background updates.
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

Wait for lock before you sample. The sequencer runs the filter at code 32 through the wake phase, then
makes six trials on the replica, and the filter runs at each trial's code. The DC gain does not depend on
the code, but node 1's DC level does, mostly at the low codes. Because the filter follows the search, the
code change at lock is one code at most, and the output is within 1% of its final value as lock rises.
Once the code is locked, and whenever en is low, the calibrator's ladder, comparator and dummy
load sleep on a gate line of their own, which a copy of the filter's line feeds, and the replica stays
biased with its nodes shorted. The filter's own line never sees them switch.

To recalibrate, lower en and raise it again. To save power between bursts, raise pd. You may leave iref
running while pd is high: the iref pin is then disconnected and draws nothing. A clock that stops while
en is low leaves lock low, and a new calibration starts when the clock runs again.

Background retune
-----------------

After lock, the filter's gm/C can drift with temperature and supply while it runs, and a fresh calibration
would interrupt the signal for 12.6 us. Background retune follows the drift one code at a time in the ADC's
idle slots instead, while the filter keeps filtering at the held code.

Raise retune at the start of an idle slot and hold it high for at least 45 clock cycles. Each rise asks for
one update. The sequencer synchronises retune, wakes the calibrator for 19 cycles, and runs one trial on
the replica, with the same timing as a search trial, alternately at the held code and at the next code up.
When four trials in a row give the same call, the held code moves one step: up when all four were slow,
down when all four were fast. The decision falls 46 cycles after the rise of retune, and the move is made
4 cycles after the next rise, so that the filter settles from the code step within that idle slot rather
than as your ADC resumes sampling. A slot of 48 cycles (3 us) is the minimum. The replica is parked at the
held code between slots, so that a slot switches no more of its DAC on the filter's gate line than the step
to the next code.

If retune falls before the trial's decision, the update ends without a move, and the calls counted so far
are kept. A retune that is already high at lock, or that stays high after its update, waits for its next
rise. While lock is low, retune is ignored, and en and pd end an update at once, just as they end a search.
A decided move that no later slot has made is then dropped.

A slot costs 100 pC of supply charge at tt on top of the current asleep (run R63), which is 1 uA averaged
over a slot every 100 us. With 100 mV DC in, the output has moved by at most 0.032 mV at tt and 0.034 mV at
slow_hot when a slot ends, and by up to 0.23 mV and 0.08 mV inside a slot that makes a move (R63).
A code step changes f0 by about 1.1% at tt and 0.6% at the top codes. The threshold that a slot's trial
stores lies within 0.03% (tt) and 0.26% (slow_hot) of the settled one, against 0.03% and -0.08% in a
search's last trial (R40), so a slot at slow_hot reads at most 0.34% slow, under half a code there. Trial noise makes
the code step between neighbours from time to time without drift: in the model's record of 2000 slots
at tt, 60 moves in 1000 slots, with f0 within 1.3% after every slot. In a record of 600 slots over which
gm/C drifts by 10%, the code follows within 1.4% after every slot at tt and fast (run R40).

Range flag
----------

The codes span about 2:1 in f0 at each corner, and the target is the clock frequency over 64. When the
target lies outside what the codes reach, the search ends at an end code and limit rises with lock.
At code 63 limit means that even the fastest code is slower than the target, so f0 is low. The sequencer
raises it at every search that ends at 63, because such a search cannot tell a right answer from a target
above the range. When a search ends at code 0, the sequencer first runs one more trial at code 0 itself,
which makes that calibration 226 cycles long instead of 201. If that trial is still fast, limit rises,
and f0 is high. Background updates raise limit too when four trials in a row ask to go past code 0 or
code 63, and the code then stays where it is. limit falls when a later update's trial at that end code
calls toward the range or moves the code away from the end, as the next search starts, and when pd rises.
It holds with the code while en is low. Check your clock if you see it.

Electrical characteristics
--------------------------

Figures come from run R63, ``bash .ci/run`` (``make test``) in a clean clone on commit cd1b388, which runs
``signoff run`` on every configuration in ``signoff/``. "Extracted" means that the six drawn blocks (the
transconductor as gm_fb, the damping transconductor as gm_q, the gate-line driver, the integrator in its
three instances, the ladder and the comparator) are simulated as extracted from their layout and the other
blocks as schematics. Corners: tt is 1.8 V and 27 C, slow is ss at 1.62 V and -40 C with high passives,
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
     - 250.0
     - 248.3 (fast)
     - extracted
   * - f0, 8 mismatch samples at tt, kHz
     - 237.5 to 262.5
     - 247.1 to 251.1
     - 247.1
     - extracted
   * - Locked code
     - 4 to 59 at every corner and crossing
     - 24
     - 20 (slow), 55 (slow_hot)
     - extracted
   * - Output offset at zero input, untrimmed, mV
     - reported
     - 0 without mismatch
     - -3.5 to 2.7 (8 samples)
     - extracted
   * - Attenuation at 16 MHz, dB
     -
     - 61.8
     - 60.8 (fast)
     - extracted
   * - Gain at f0 against DC, dB
     - -4 to -2
     - -2.73
     - -2.80 (slow)
     - extracted
   * - Peaking, dB
     - 0.5 at most
     - 0
     - 0.002 (fast)
     - extracted
   * - Wake time from enable, 100 mV in, us
     - 15 at most
     - 12.6
     - 12.6 at every corner, and at -40 C with ff at 1.98 and 1.62 V and with tt at 1.62 V
     - extracted
   * - Output common-mode error after wake-up, mV
     - 50 at most
     - 1.9
     - 11.1 (slow_hot)
     - extracted
   * - THD at 100 mVpp and 50 kHz, dBc
     - -40 at most (tt)
     - -51.7
     -
     - extracted
   * - Input-referred noise, 1 Hz to 250 kHz, uVrms
     - 200 at most (tt)
     - 69.9
     -
     - extracted, .noise estimate
   * - Analog supply current during the search, uA
     - 150 at most (tt), the larger of the two
     - 116.3
     - 146.3 (slow_hot)
     - extracted
   * - Analog supply current after lock, calibrator asleep, uA
     - 80 at most (tt), own row
     - 74.8
     - 112.6 (slow_hot)
     - extracted
   * - Peak supply current during wake-up, uA
     -
     - 700
     - 1006 (fast)
     - extracted
   * - Analog power-down current, uA
     - 2 at most (fast)
     - 0.003
     - 0.52 (fast)
     - extracted
   * - Power-down current with iref left on, settled, uA
     - 2 at most (fast)
     -
     - 0.52 (fast)
     - extracted
   * - Background retune: code reached against a fresh calibration, LSB
     - 1 at most, own row
     - 1
     - 1 (slow_hot)
     - extracted
   * - Background retune: output change after a slot, 100 mV in, mV
     - 1 at most, own row
     - 0.032
     - 0.034 (slow_hot)
     - extracted
   * - gm at code 63 over code 0
     - 1.8 at least
     - 2.04
     - 1.94 (slow_hot, damping cell)
     - extracted transconductors
   * - Lowest phase margin of the feedback loops, deg
     - 45 at least
     - 62.0
     - 56.0 (fast)
     - extracted
   * - Gate-line driver's margin on the line's real load, deg
     - 45 at least
     - 63.3
     - 57.1 (fast)
     - extracted driver
   * - CMFB margin of the drawn integrator, deg
     - 45 at least
     - 83.1
     - 82.0 (slow)
     - extracted integrator
   * - Model code against the transistors, LSB
     - 1 at most
     - 0
     - 1 (slow_hot)
     - model
   * - Model f0 against the transistors, %
     - 2 at most
     - 0.05
     - 0.13 (fast)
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
     - 0, 44.6, 0.10
     - OpenROAD flow, slow and fast (R65)

The lowest of the 8 mismatch samples locks at code 23 and 247.1 kHz, 1.2% low. The largest random term left
is the mismatch between the replica's DAC and the filter's, about 0.8% of f0 in the first sample, while the
comparator's latch pair, four times larger in area than before, holds the trip point within about 0.15 mV in
that sample (run R51). At the four crossings of the ranges
(runs R45 and R55) the filter locks at codes 5 (ff, -40 C), 22 (ff, 85 C, 1.62 V), 33 (tt, high passives) and 16
(tt, low passives), within 2% of 250 kHz at each.

The noise figure comes from ``.noise`` at the held code with the clocked parts idle, since ngspice has no
periodic noise analysis. The output offset is read at zero input at the held code, and the calibration does
not touch it. Over the 30 samples of ``make mismatch`` (run R40) it has a mean of 0.44 mV and a sigma of
1.98 mV, from -4.1 to 5.1 mV. The response falls to -60.8 to -62.7 dB at the 16 MHz clock and flattens at
-64 to -67 dB towards 100 MHz.

Blocks
------

The drawn blocks are made by the Magic scripts in ``layout/`` and pass DRC and LVS (run R63). The rest of
the IP (the bias cell around the driver, the balance capacitors and dummy pairs, the calibrator's switches
and line, and the control cell) is still schematic.

.. list-table::
   :header-rows: 1
   :widths: 44 18 14 24

   * - Block
     - Size, um
     - Area, um2
     - In the IP
   * - Transconductor
     - 132.3 x 110.6
     - 14,642
     - gm_fb, and inside each integrator
   * - Damping transconductor, seven fingers
     - 132.3 x 124.2
     - 16,444
     - gm_q
   * - Integrator, transconductor and 4 pF a side
     - 133.1 x 163.6
     - 21,771
     - three: gm_in, gm_2 and the replica
   * - Gate-line driver
     - 125.1 x 32.0
     - 3,994
     - one
   * - Ladder
     - 160.7 x 111.6
     - 17,936
     - one
   * - Comparator
     - 89.6 x 231.6
     - 20,754
     - one

Main curves
-----------

The curves are made by ``scripts/datasheet_plots.py`` from run R63, and each plot names its run. The layout
picture is made by ``make layout_png``.

.. figure:: datasheet_response.png

   Response at the locked code at each corner, extracted.

.. figure:: datasheet_sweep.png

   f0 against code from the real-number model at each corner, on block figures of that corner.

.. figure:: datasheet_wake.png

   Wake-up at tt with pd, en and iref on one edge and 100 mV differential at the input. The output
   starts from the power-down clamps.

.. figure:: datasheet_thd.png

   Output spectrum at tt with 100 mVpp at 50 kHz, over two periods with a Hann window.

.. figure:: datasheet_retune.png

   Background retune at tt after a 7.2% step of iref: the output with 100 mV in and the held code over nine
   slots of 48 cycles. Each move is made as a slot starts, and the output has settled when it ends.

.. figure:: integrator_layout.png

   The drawn integrator, 133 x 164 um: the drawn transconductor at the top and its eight MIM units of
   22.4 um, cross-coupled, below.

.. figure:: transconductor_layout.png

   The drawn transconductor, 132 x 111 um: the input pair's rows with their CMFB copy and end dummies at
   the top, the tail DAC and its CMFB copy in one 13 x 13 array with each bit spread about its centre and
   every switch beside its unit, and the loads, followers, error amplifier and sense strings beside it.

.. figure:: damping_layout.png

   The drawn damping transconductor, 132 x 124 um, drawn by the same script with seven fingers.

.. figure:: bias_driver_layout.png

   The drawn gate-line driver, 125 x 32 um: the compensation MIM and resistor at the left, the reference
   diode's 31 fingers between dummies, the pair copy, the helper and its 100-finger sink.

.. figure:: ladder_layout.png

   The drawn ladder, 161 x 112 um: the 22 string units in one row in string order between two dummies,
   with the taps symmetric about the centre tap, the sink below and the servo buffer's pair side by side.

.. figure:: comparator_layout.png

   The drawn comparator, 90 x 232 um: the preamp's tails at the top, the StrongARM, the set-reset latch
   and the folded load resistors in the middle, the interdigitated preamp pairs, the switches and the two
   1 pF input capacitors, with the storage and first-stage load capacitors between them, at the bottom.
