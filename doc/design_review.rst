Design review
=============

Before any design work the plan was read and its cases worked by hand calculation, and a second reading of
the plan against the specification added cases SR1 to SR5. Rows F1 to F5 are faults found while the first
transistor cut was simulated. Each row gives the failing case, its severity, the fix, and the run that
covers it with the result of the latest run. Run R1 is ``signoff run signoff/cobtune.toml`` on the
schematic, as ``make test`` started it in a clean clone on commit e4a9fca. Repeated on commit 2db2890 it
gave the same figures. Bench names refer to
``signoff/cobtune.toml`` and ``benches/design.toml``. Figures are given as tt / slow / fast unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - A 100 mV step compresses the replica pair's large-signal gm by 3 to 11%, so the bisection balances
       a compressed gm and f0 reads high.
     - high
     - Step of 14 ladder units (37 / 44 / 35 mV), threshold 22 units.
     - ``transconductor``: ``compression40_pct`` 1.4 / 1.9 / 1.2, ``compression100_pct`` 8.5 / 11.5 / 7.3
       (worst of codes 0, 32, 63). ``calibrated`` without mismatch (R1): 248.1 / 250.5 / 246.9 kHz. Met.
   * - DR2
     - Pair and load mismatch give about 3% of f0 at 3 sigma, so most 8-sample seeds fail.
     - high
     - Replica chopped at mid-window, comparator preamp auto-zeroed.
     - ``calibrated`` (R1), row f0_mismatch, 8 samples at tt: 246.0 to 249.5 kHz. Met. The run with a
       deliberate 2 mV offset in series with the replica input belongs to the mismatch work that comes
       next and has not been run.
   * - DR3
     - Node 2 drives 12 input fingers and node 1 only 5, so f0 falls about 2% and Q rises.
     - high
     - 7 biased dummy fingers on node 1 and 12 on the replica. The comparator sees the replica through its
       switched input capacitors.
     - ``calibrated`` (R1): ``replica_f0_khz`` from the replica's ramp in its last trial 247.6 / 246.3 /
       244.9 kHz against ``f0_khz`` 248.1 / 250.5 / 246.9 kHz, the last trial being one code above or at
       the locked code. ``nodes`` (``make nodes``, tt, code 38): 7.33 pF on node 1, 7.07 pF on node 2 and
       7.36 pF on the replica a side, so the replica carries 2.2% more than the filter's geometric mean,
       which the bisection's rounding and DR1's compression partly offset. Met at every corner. Trimming
       the replica's balance capacitor is left to the corner work.
   * - DR4
     - Threshold and replica on input pairs at different common modes scale the threshold with the
       replica's CM error.
     - high
     - Single auto-zeroed preamp with the threshold stored on its input capacitors.
     - ``comparator``, in the sign-off run with the own rows comparator_cm and comparator_decides:
       ``trip_cm_spread_pct`` 0.025 / 0.023 / 0.028 for the replica at vcm and vcm +/- 10 mV, systematic
       ``offset_mv`` -0.023 / -0.039 / -0.102 (``make comparator`` at each corner, commit that added the
       rows). Met (0.3%).
   * - DR5
     - 2 uA of iref takes 2 to 5 us to charge the gate line, so the first trial runs on starved tails.
     - high
     - Beta-helper driver, 48-cycle wake phase.
     - ``bias``: ``settle_us`` 1.16 / 1.30 / 1.31. ``wake`` (R1): ``itail_first_ua`` 2.38 / 2.32 / 2.40,
       locked code 38 / 35 / 35, equal to ``wake_early``'s (``make wake_early``), where pd falls 20 us
       before en. Met.
   * - DR6
     - Integrating nodes float to a rail in power-down and slew at wake-up.
     - high
     - pd clamps every integrating node, the replica's too, to vcm.
     - ``wake`` (R1), nodes started at 0 V and vdda: ``clamp_sum_mv``, the summed distance of six nodes
       from vcm as pd falls, 0.21 / 0.63 / 0.14. Codes as in DR5. Met.
   * - DR7
     - At the slow corner the tail has 0.1 to 0.2 V, units leave saturation and gm follows the input
       common mode.
     - medium
     - Planned: units and switches that hold the tail within 0.3% at 0.1 V.
     - ``transconductor``: ``tail_cm_pct`` 1.9 / 2.6 / 1.5 over 0.85 to 0.95 V. Not met. It belongs to the
       corner work that comes next.
   * - DR8
     - A 1 kOhm reset short carries gm Vs and leaves 0.6% of the threshold at the release.
     - medium
     - The step is applied with the release, the inputs parked during reset. The short is four unit gates wide.
     - ``calibrated`` (R1): ``release_mv``, worst of six releases, -0.012 / -0.004 / -0.012 mV. Met.
   * - DR9
     - One instance per DAC unit adds 450 devices and pushes the THD run past 10 minutes.
     - medium
     - Each bit is one device of k fingers.
     - ``make test`` prints the whole run time and the longest run: 307 s and 238 s (THD) in R1. Met.
   * - SR1
     - pd cycled with en high leaves lock high with a stale code, and en before pd runs the trials unpowered.
     - high
     - pd high counts as en low: the sequencer is cleared and a full wake and calibration follow pd.
     - ``tests/test_fsm.sh`` (pd cycled, pd pulsed during a calibration), ``control_sequences``. Fixed.
   * - SR2
     - A clock stopped as en falls keeps lock high, and the next wake-up skips calibration.
     - high
     - State and lock cleared asynchronously by en low or pd high, released through two flip-flops.
     - ``tests/test_fsm.sh`` (clock stopped across en low), ``control_sequences``. Fixed.
   * - SR3
     - Only the CMFB moves the loads 4:1 with the code, beyond its error amplifier's range.
     - high
     - The error amplifier's tail is a DAC copy, and the loads mirror its diode, so the loads follow the
       code and the loop trims only the residue.
     - ``transconductor``: ``cm_mv_code0`` and ``cm_mv_code63`` on a node with two transconductors,
       1.7 and -4.7 mV at tt, -4.0 and -16.0 mV at slow, 9.5 and 3.1 mV at fast. Fixed (50 mV row).
   * - SR4
     - The chop loses step integral in the ladder's RC and in the swapped output capacitance.
     - high
     - Ladder at 10 uA (286 Ohm units), and the inputs parked for one cycle at the chop (F3).
     - ``ladder``: ``swap_loss_pct`` 0.39 / 0.41 / 0.37 a swap. ``calibrated``: f0 within 1% at tt. Fixed.
   * - SR5
     - With vcm off in power-down the clamps hold the nodes at 0 V and the first trials run mid-slew.
     - medium
     - vcm must be valid throughout power-down, as the port table says.
     - No run: the benches hold vcm throughout. The requirement is in the README's port table.
   * - F1
     - The gate-line driver rang after pd fell (-6 degrees of margin).
     - high
     - Helper bias of 100 units and a lead-lag at the reference node.
     - ``stability``: ``driver_pm_deg`` 67 / 74 / 59. Fixed.
   * - F2
     - The output chopper's phases overlapped and shorted the replica capacitors at the chop.
     - high
     - Break-before-make phases from kit cells.
     - ``calibrated`` at tt (see F3). Fixed.
   * - F3
     - The long replica pair's channel charge left through its drains at the chop, 4% of the threshold.
     - high
     - One parked cycle between the halves, outputs swapped as it ends.
     - ``calibrated``: 258.5 kHz before, 248.1 kHz after at tt. Fixed.
   * - F4
     - The reset short left 6 to 8 mV at the slow corner, so the replica read 8% fast.
     - high
     - Short four unit gates wide.
     - ``calibrated`` at slow: code 32 and 243.6 kHz before, 250.3 kHz after. Fixed.
   * - F5
     - The CMFB's tail copy had 0.17 V at slow, and the output common mode fell 54 mV at code 63.
     - medium
     - lvt PMOS mirror for the error amplifier's tail.
     - ``transconductor`` at slow: ``cm_mv_code63`` -16.0 mV. Fixed.
