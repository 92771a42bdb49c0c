Design review
=============

Before any design work the plan was read and its cases worked by hand calculation, and a second reading of
the plan against the specification added cases SR1 to SR5. Rows F1 to F5 are faults found while the first
transistor cut was simulated. Rows DR10 to DR15 come from the reading of the plan for the drawn integrator
and the model, rows C1 to C3 from the runs that opened the corner work, and rows F6 to F10 are faults found
during that work. Each row gives the failing case, its severity, the fix, and the run that covers it with
the result of the latest run.

Rows DR16 to DR22 come from the review of the plan for the calibration path and the modes, rows
DR23 to DR27 from the review of the sixth and seventh steps, rows DR28 to DR31 from the review
of the seventh and eighth steps, DR30 still open, and rows DR32 to DR36 from the review of the output
driver mode and the SAR sampling bench, which are not built. The rows name their runs, which are these:

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Run
     - Commit
     - What ran
   * - R4
     - 773f610
     - ``bash .ci/run`` (``make test``) in a clean clone, with the extracted integrator in every whole-circuit bench: ``signoff run`` on ``signoff/cobtune.toml`` and ``signoff/integrator.toml``
   * - R5
     - 1514647
     - ``make crossings``
   * - R6
     - e4a459c
     - ``make mismatch``, 30 samples at tt
   * - R7
     - 773f610
     - ``make offset`` and the design bench ``input_cm``
   * - R8
     - 89f6fcd
     - ``signoff run signoff/cobtune.toml``, with the model, logic and flow benches
   * - R9
     - f63a70a
     - ``bash .ci/run`` in a clean clone, where both configurations pass
   * - R10
     - 3db5a68
     - a calibration at tt with the comparator's nodes saved
   * - R11
     - 6c2f078
     - the design benches ``comparator_trial`` (schematic comparator, with the auto-zero ending on the short's edge and a cycle before it), ``trial_noise`` and ``noise_record``
   * - R12
     - 6be5346
     - ``calibrated`` at the four corners with the drawn ladder and the schematic comparator
   * - R13
     - 561fc6f
     - ``comparator_trial`` of ``signoff/comparator.toml`` on the drawn comparator
   * - R14
     - 561fc6f
     - ``bash .ci/run`` in a clean clone, every whole-circuit bench on the three drawn blocks, stopped after the whole-circuit configuration failed at slow
   * - R15
     - 54d1a25
     - ``bash .ci/run`` in a clean clone, with the drawn integrator and ladder and the schematic comparator
   * - R16
     - 561fc6f
     - the ``calibrated`` bench of ``make crossings`` at its four crossings, with the three drawn blocks
   * - R17
     - 54d1a25
     - R15's ``wake`` deck at slow with the comparator's nodes saved
   * - R18
     - 87ce71c
     - ``comparator_trial`` on the schematic comparator at tt, slow and fast, ``wake`` at slow and ``calibrated`` at the four corners
   * - R19
     - c39bd46
     - ``agreement`` at tt and slow_hot
   * - R20
     - 87ce71c
     - the ``calibrated`` bench of ``make crossings`` at tt with low passives
   * - R21
     - 9473713
     - ``comparator_trial`` of ``signoff/comparator.toml`` on the drawn comparator, ``nodes`` at tt and ``calibrated`` at the four corners with all three blocks drawn
   * - R22
     - 628d7cc
     - ``calibrated`` at slow and slow_hot, ``wake`` and ``comparator_trial`` at slow and ``comparator`` at slow and slow_hot, with the short opening two cycles after the auto-zero
   * - R23
     - 628d7cc
     - ``bash .ci/run`` in a clean clone
   * - R24
     - a2b8e2b
     - ``bash .ci/run`` in a clean clone
   * - R25
     - 5dff769
     - ``calibrated`` at the four corners and the four crossings, ``comparator_trial`` at tt, slow and fast, ``wake`` at slow_hot, ``agreement`` at the four corners, ``noise_record`` and the block benches of ``make crossings``, with the four-cycle auto-zero and the model's charge deck
   * - R26
     - 22a8617
     - ``calibrated`` at the four corners and the four crossings, ``make mismatch``, ``noise_record``, ``signoff run signoff/ladder.toml``, ``stability`` at tt and two crossings, and ``make calibrated CORNER=tt`` in a fresh clone with an empty HOME, with the ladder's larger Miller capacitor
   * - R27
     - 00f3393
     - ``bash .ci/run`` in a clean clone, SIGNOFF PASS for all four configurations in 1777 s
   * - R28
     - aba4110
     - ``flow/run.sh`` alone
   * - R29
     - 932da91
     - ``bash .ci/run`` in a clean clone, SIGNOFF PASS for all four configurations
   * - R30
     - f0041fb
     - ``logic``, ``calibrated``, ``range_low`` and ``range_high`` at tt and the design benches ``control`` and ``control_sequences``, with the range flag
   * - R32
     - 4162497
     - ``wake`` at tt and slow_hot and ``calibrated`` at slow, with the calibrator asleep after lock
   * - R33
     - 4162497
     - ``bash .ci/run`` in a clean clone, where the model's rows failed because its step was read at a ladder on the filter's line
   * - R34
     - c596a2e
     - ``bash .ci/run`` in a clean clone
   * - R35
     - 3d6182f
     - ``make mismatch``: 247.2 to 253.1 kHz in 30 samples, sigma 1.53 kHz
   * - R36
     - c8ed334
     - ``agreement`` at the four corners and ``wake`` at tt, fast and slow_hot, with the calibrator line's sleep switch in the mirror's drain
   * - R37
     - c6a592a
     - ``bash .ci/run`` in a clean clone, SIGNOFF PASS for all four configurations in 957 s
   * - R38
     - 3fde73d
     - design runs on the schematic blocks before that commit: one-slot retune probes at tt, slow and slow_hot with the old and the scaled preamp, ``comparator_trial`` at tt, slow and fast, ``trial_noise`` at tt and fast
   * - R39
     - 3fde73d
     - ``signoff run signoff/comparator.toml`` on the redrawn comparator, ``nodes`` at tt, ``calibrated`` at the four corners (the iref switch's PMOS still lvt), ``wake`` at tt and fast, ``bias`` at slow, an operating point of the powered-down circuit at fast with the reference left on, ``trial_noise`` at the four corners, ``noise_record`` at the four corners and ff at -40 C, the same record on the comparator and trial timing of commit c6a592a, and ``retune`` at the four corners with the move made at the decision
   * - R40
     - dd57466
     - ``retune`` at tt and slow_hot, ``make retune_corners``, ``make records``, ``agreement`` at tt and slow_hot, ``logic``, and ``make mismatch`` (30 samples at tt) on commit 03fe6b0, which changes no circuit
   * - R41
     - e650318
     - ``bash .ci/run`` in a clean clone with an empty HOME
   * - R42
     - 2dbb323
     - ``bash .ci/run`` in a clean clone with an empty HOME, the configurations run side by side
   * - R43
     - 61b600d
     - ``make calibrated CORNER=tt`` in a fresh clone with an empty HOME
   * - R44
     - 4536362
     - ``signoff run`` on ``signoff/transconductor.toml``, ``signoff/damping.toml``,
       ``signoff/integrator.toml`` and ``signoff/bias_driver.toml``, ``nodes`` at tt, ``calibrated`` at the
       four corners, and ``thd`` and ``retune`` at tt, on the drawn transconductors, driver and compact
       integrator
   * - R45
     - 80ac3df
     - the ``calibrated`` bench of ``benches/crossings.toml`` at its four crossings
   * - R56
     - 92c8391
     - ``make calibrated CORNER=tt`` in a fresh clone with an empty HOME
   * - R57
     - 175de88
     - the model's tables deck at tt in one session with and without freeing each code's plots, then
       ``bash .ci/run`` in a clean clone with an empty HOME on the retune rig and the freed plots
   * - R46
     - 53f59cb
     - ``bash .ci/run`` in a clean clone with an empty HOME
   * - R47
     - 3755325
     - ``bash .ci/run`` in a clean clone with an empty HOME, the retune step at slow_hot set again and the
       comparator's configuration started with the whole circuit's retune runs
   * - R48
     - e566881
     - ``make calibrated CORNER=tt`` in a fresh clone with an empty HOME
   * - R49
     - b92c736
     - the ``transconductor``, ``bias``, ``stability`` and ``ladder`` benches of ``benches/crossings.toml``
       at its four crossings, the ladder at ff and -40 C stopped after 10 minutes without a result
   * - R50
     - 20fd1d1
     - ``retune`` and ``thd`` at tt run alone, each as one deck on commit 87b5e75 and in the form of
       commit 20fd1d1 (the retune pair of decks, THD over two periods), the retune deck with a 10 ns
       maximum step, the fresh calibration's deck with and without KLU, ``calibrated`` at tt with KLU,
       the ladder bench of ``benches/crossings.toml`` at ff and -40 C and at tt with low passives by the
       trapezoidal rule and by Gear, ``scripts/check.sh`` twice while other runs shared the machine, and
       ``sweep`` at tt and slow with the tables deck in four shares (the form of commit e4e09ba)
   * - R51
     - aa9d441
     - the first mismatch sample's calibration at tt with device groups returned to their nominal
       threshold by ``alter``, the replica and filter at forced codes, the comparator with an offset
       source in series, the 8 samples at tt on the comparator with the larger latch pair, and
       ``signoff run signoff/comparator.toml`` on it
   * - R52
     - 20fd1d1
     - ``bash .ci/run`` in a clean clone with an empty HOME, where the sequencer's flow failed under the
       jobs flag that ``make test`` passed down
   * - R53
     - 3e30a98
     - ``bash .ci/run`` in a clean clone with an empty HOME
   * - R54
     - e4e09ba
     - ``bash .ci/run`` in a clean clone with an empty HOME, the model's tables deck shared out over four
       copies run side by side
   * - R55
     - e4e09ba
     - the ``calibrated`` bench of ``benches/crossings.toml`` at its four crossings
   * - R56
     - 92c8391
     - ``make calibrated CORNER=tt`` in a fresh clone with an empty HOME
   * - R57
     - 175de88
     - the model's tables deck at tt in one session with and without freeing each code's plots, then
       ``bash .ci/run`` in a clean clone with an empty HOME on the retune rig and the freed plots
   * - R58
     - 8595ba1
     - ``wake`` of ``signoff/cold.toml`` at its three corners, with the filter at code 32 until lock
   * - R59
     - 53685c7
     - ``wake`` and ``calibrated`` at the four corners and the three cold corners, with 8 mismatch samples
       at each of the four corners, on the sequencer whose filter follows the trial code
   * - R60
     - 8595ba1
     - ``wake`` and ``calibrated`` at the same seven corners with the filter taking each trial's code as
       the replica's hold starts, a form that was not kept
   * - R61
     - 8595ba1
     - ``calibrated`` at the seven corners with the 8 samples at tt, on the sequencer that holds the filter
       at code 32, and the design bench ``noise_record`` at fast on both sequencers
   * - R62
     - 53685c7
     - the design bench ``noise_record`` at tt, slow and slow_hot, and that of ``benches/crossings.toml``
       at ff and -40 C, then ``signoff run signoff/retune.toml``
   * - R63
     - cd1b388
     - ``bash .ci/run`` in a clean clone with an empty HOME, with ``signoff/cold.toml``
   * - R64
     - fd2050e
     - ``make calibrated CORNER=tt`` in a fresh clone with an empty HOME
   * - R65
     - 7177695
     - ``bash .ci/run`` in a clean clone with an empty HOME

Bench names refer to ``signoff/cobtune.toml`` and ``benches/design.toml``. Figures are given as
tt / slow / fast / slow_hot unless a corner is named.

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
     - Step of 14 ladder units (40 / 46 / 35 / 46 mV), threshold 22 units.
     - ``transconductor`` (R4): ``compression40_pct`` 0.94 / 1.28 / 0.80 / 0.72, ``compression100_pct``
       5.9 / 8.0 / 5.0 / 4.5 (worst of codes 0, 32, 63). ``calibrated`` without mismatch (R4): 247.1 /
       250.6 / 248.0 / 247.4 kHz. Met.
   * - DR2
     - Pair and load mismatch give about 3% of f0 at 3 sigma, so most 8-sample seeds fail.
     - high
     - Replica chopped at mid-window, comparator preamp auto-zeroed.
     - ``calibrated`` (R4), row f0_mismatch, 8 samples at tt: 246.5 to 249.0 kHz. ``make mismatch`` (R6),
       30 samples: 245.8 to 251.9 kHz, mean 247.7, sigma 1.34 kHz. ``make offset`` (R7), 2 mV in series
       with the replica's input: code 25 and 247.06 kHz for 0, +2 and -2 mV, the replica's own f0 moving
       by 0.06%. Met.
   * - DR3
     - Node 2 drives 12 input fingers and node 1 only 5, so f0 falls about 2% and Q rises.
     - high
     - 7 biased dummy fingers on node 1 and 12 on the replica. The comparator sees the replica through its
       switched input capacitors.
     - ``nodes`` (``make nodes``, tt, code 32, extracted integrator, R7's commit): 7.87 pF on node 1,
       7.50 pF on node 2 and 7.80 pF on the replica a side, so the replica carries 1.6% more than the
       filter's geometric mean (7.68 pF). Balancing it with 11 replica dummy fingers was run once at tt
       and moved f0 from 247.1 to 244.4 kHz, further from 250 kHz, because another term (F10) already
       pulls f0 low. The dummy stays at 12 fingers until F10 is fixed. f0 met at every corner (R4).
   * - DR4
     - Threshold and replica on input pairs at different common modes scale the threshold with the
       replica's CM error.
     - high
     - Single auto-zeroed preamp with the threshold stored on its input capacitors.
     - ``comparator``, in the sign-off run with the own rows comparator_cm and comparator_decides:
       the replica at vcm and vcm +/- 10 mV, systematic
       ``offset_mv`` -0.023 / -0.039 / -0.102 / -0.008 (R4), own rows comparator_cm and
       comparator_decides: ``trip_cm_spread_pct`` 0.025 / 0.023 / 0.028 / 0.021. Met (0.3%). The
       comparator bench does not cover the charge of F10.
   * - DR5
     - 2 uA of iref takes 2 to 5 us to charge the gate line, so the first trial runs on starved tails.
     - high
     - Beta-helper driver, 48-cycle wake phase.
     - ``bias`` (R7's commit): ``settle_us`` 1.24 / 1.35 / 1.25 at tt, slow and fast. At slow_hot the
       unit current is within 0.2% of its final value 1.5 us after pd falls. ``wake`` (R4):
       ``itail_first_ua`` 3.42 / 3.40 / 3.43 / 3.40 at code 32, locked code 26 / 22 / 24 / 59, equal to
       ``wake_early``'s (``make wake_early``, pd falling 20 us before en) at tt (26). Met.
   * - DR6
     - Integrating nodes float to a rail in power-down and slew at wake-up.
     - high
     - pd clamps every integrating node, the replica's too, to vcm.
     - ``wake`` (R4), nodes started at 0 V and vdda: ``clamp_sum_mv``, the summed distance of six nodes
       from vcm as pd falls, 0.86 / 1.79 / 0.43 / 1.62 (own row, 5 mV). Met.
   * - DR7
     - At the slow corner the tail has 0.1 to 0.2 V, units leave saturation and gm follows the input
       common mode.
     - medium
     - None in the tail. Only the input transconductor sees the input common mode, and f0 rests on gm_2,
       gm_fb and the replica, whose inputs sit at vcm, so the movement is bounded by its effect on f0.
     - ``transconductor`` (R4): ``tail_cm_pct`` 4.1 / 5.7 / 2.9 / 8.1 over 0.85 to 0.95 V, above the
       plan's 0.3%. ``input_cm`` (R7), whole circuit at the locked code: f0 247.05 / 247.06 / 247.08 kHz
       at tt and 247.66 / 247.44 / 247.33 kHz at slow_hot for 0.85 / 0.90 / 0.95 V, the gain at f0 within
       0.03 dB. Bounded: f0 moves by 0.13% at most.
   * - DR8
     - A 1 kOhm reset short carries gm Vs and leaves 0.6% of the threshold at the release.
     - medium
     - The step is applied with the release, the inputs parked during reset. The short is four unit gates wide.
     - ``calibrated`` (R4): ``release_mv``, worst of six releases, -0.004 / -0.004 / -0.003 / -0.001 mV
       (own row reset_residue). Met.
   * - DR9
     - One instance per DAC unit adds 450 devices and pushes the THD run past 10 minutes.
     - medium
     - Each bit is one device of k fingers.
     - ``make test`` prints the whole run time and the longest run. R4: 442 s in all, 27.8 CPU minutes,
       the longest run THD at 266 s. R24, with three drawn blocks and four configurations: 1029 s,
       73.3 CPU minutes, THD the longest at 335 s. R29: 992 s, 67.5 CPU minutes, THD the longest at 309 s. R34: 919 s, 68.8 CPU minutes, THD the
       longest at 318 s.
       Met.
   * - SR1
     - pd cycled with en high leaves lock high with a stale code, and en before pd runs the trials unpowered.
     - high
     - pd high counts as en low: the sequencer is cleared and a full wake and calibration follow pd.
     - ``logic`` (pd cycled, pd pulsed during a calibration, in the bench around the model), ``control_sequences``. Fixed.
   * - SR2
     - A clock stopped as en falls keeps lock high, and the next wake-up skips calibration.
     - high
     - State and lock cleared asynchronously by en low or pd high, released through two flip-flops.
     - ``logic`` (clock stopped across en low), ``control_sequences``. Fixed.
   * - SR3
     - Only the CMFB moves the loads 4:1 with the code, beyond its error amplifier's range.
     - high
     - The error amplifier's tail is a DAC copy, and the loads mirror its diode, so the loads follow the
       code and the loop trims only the residue.
     - ``transconductor`` (R4): ``cm_mv_code0`` 1.7 / -3.5 / 9.3 / 0.9 and ``cm_mv_code63`` -5.1 /
       -14.6 / 2.9 / -11.5 mV on a node with two transconductors. Fixed (own rows, 50 mV).
   * - SR4
     - The chop loses step integral in the ladder's RC and in the swapped output capacitance.
     - high
     - Ladder at 10 uA (286 Ohm units), and the inputs parked for one cycle at the chop (F3).
     - ``ladder`` (R5, crossings): ``swap_loss_pct`` 0.36 to 0.42 a swap. Fixed. The ladder now carries
       11.4 uA, because the reference works at the units' drain voltage (C2).
   * - SR5
     - With vcm off in power-down the clamps hold the nodes at 0 V and the first trials run mid-slew.
     - medium
     - vcm must be valid throughout power-down, as the port table says.
     - No run: the benches hold vcm throughout. The requirement is in the README's port table.
   * - F1
     - The gate-line driver rang after pd fell (-6 degrees of margin).
     - high
     - Helper bias of 100 units and a series RC at the reference node.
     - ``stability`` (R4): ``driver_pm_deg`` 64.1 / 71.4 / 56.1 / 66.6. Fixed.
   * - F2
     - The output chopper's phases overlapped and shorted the replica capacitors at the chop.
     - high
     - Break-before-make phases from kit cells.
     - ``calibrated`` at tt (see F3). Fixed.
   * - F3
     - The long replica pair's channel charge left through its drains at the chop, 4% of the threshold.
     - high
     - One parked cycle between the halves, outputs swapped as it ends.
     - ``calibrated`` on the first schematic cut: 258.5 kHz before, 248.1 kHz after at tt. R4: 247.1 kHz. Fixed.
   * - F4
     - The reset short left 6 to 8 mV at the slow corner, so the replica read 8% fast.
     - high
     - Short four unit gates wide.
     - ``calibrated`` at slow on the first schematic cut: code 32 and 243.6 kHz before, 250.3 kHz after. R4: 250.6 kHz. Fixed.
   * - F5
     - The CMFB's tail copy had 0.17 V at slow, and the output common mode fell 54 mV at code 63.
     - medium
     - lvt PMOS mirror for the error amplifier's tail.
     - ``transconductor`` at slow (R4): ``cm_mv_code63`` -14.6 mV, after F7. Fixed.
   * - DR10
     - With the integrator's layout key set, benches that probe devices inside it by schematic name fail
       on the flat, renumbered extraction.
     - high
     - The mismatch draws compared between the two calibration decks are gm_fb's and gm_q's devices, and
       the wake bench reads the tail at code 32 from gm_fb's pair, all of which stay schematic.
     - ``calibrated`` and ``wake`` on the extracted integrator at every corner (R4). Met.
   * - DR11
     - The planted CMFB fault makes the loop positive feedback, and ``measure/loopgain.py`` exited with
       no margin, which counts as no catch.
     - high
     - A wrong-sign loop prints 180 degrees plus its phase at the crossing, a latched one -180. Exit 1
       stays for a missing or garbled record.
     - ``tests/test_measure.py`` (positive-feedback and latched records). Fault run in R4: the swapped
       error amplifier latches the loop and prints -180 degrees at every corner. Caught.
   * - DR12
     - The integrator's CMFB sense was tied to its outputs inside the cell, so no bench could open the
       drawn cell's loop.
     - high
     - Sense ports on the drawn cell, tied to its outputs in biquad and to the replica's transconductor
       outputs ahead of the chopper in calibrator.
     - ``integrator_loop`` on the extracted cell (R4), lowest of codes 0, 32 and 63: 81.2 / 79.6 / 84.1
       degrees at tt, slow and fast (locked row, 45). Met.
   * - DR13
     - A DAC fault in the schematic alone does not reach a drawn cell, and a layout fault does not reach a
       GDS built before the patch.
     - high
     - Every fault that touches the drawn cell patches the layout script and rebuilds what it feeds
       (``make layout``, ``make layout extracted``).
     - Fault run in R4: the open MIM top plate fails LVS (3 MIMs on topp in the layout, 2 in the
       schematic). Caught. Fault run in R8: the DAC's 32-unit bit built with 16 units, patched into the
       schematic and the layout script, gives one f0 reversal at code 32 in ``sweep``. Caught.
   * - DR14
     - Magic extracts every finger as a device, about 500 in one integrator against 56.
     - medium
     - ``scripts/merge_fingers.py`` merges each bit's fingers and keeps every extracted capacitor, and the
       whole-circuit configuration simulates that netlist through its ``extracted`` key.
     - One ``calibrated`` run at tt took 4 min 31 s on Magic's netlist and 70 s on the merged one. R4:
       442 s in all, 27.8 CPU minutes, THD the longest at 266 s. Met.
   * - DR15
     - The MIM generator draws at most 30 um a side, and the integrator's 31.6 um units would be clamped.
     - medium
     - Units of 22.4 um everywhere: four a side in the integrator, two in each balance and ADC capacitor.
     - ``lvs`` of ``signoff/integrator.toml`` (R4). Met.
   * - C1
     - At ss, 1.62 V, 85 C and high passives the replica locked at code 63 and f0 came out 6.3% low.
     - high
     - The DAC unit and the reference were rescaled so that the range is centred on the corners' needs
       (F6, F9), and the crossing is the fourth corner, slow_hot, of the sign-off configuration.
     - R4: slow_hot locks at code 58 and lands at 247.4 kHz. R5: ff at -40 C locks at 6 (250.5 kHz), ff at
       85 C and 1.62 V at 24 (247.3), tt with high passives at 35 (248.5), tt with low passives at 15
       (239.9 kHz, see F10). Every corner and crossing locks five codes or more from either end. Met.
   * - C2
     - The reference diode worked at 1.2 V of drain while the DAC units sat at 0.1 to 0.3 V, so the units
       carried 1 to 14% less than the reference's share.
     - high
     - An lvt device at the pair's current density, gate at vcm, holds the reference's drain at the units'
       drain voltage.
     - ``bias`` (R7's commit): a 20-unit copy of the fixed part reads +1.4 / +1.7 / +1.3 / +1.7% of the
       share at 0.25 V and -0.4 / -0.3 / -0.6 / -0.2% at 0.15 V. R5 crossings: -0.9 to +1.5%. Met (2%).
   * - C3
     - A reference left on while pd is high drew 2.31 uA through the iref clamp at the fast corner.
     - medium
     - The iref pin passes through a transmission gate that opens with pd, with the clamp behind it.
     - ``wake`` (R4), own row powerdown_iref_on: 0.91 uA at fast. Met (2 uA).
   * - F6
     - With the range centred on the schematic, the drawn cell's extra node capacitance put slow_hot back
       at code 63 (241.2 kHz).
     - high
     - DAC unit of 1.3 um on a 31-finger reference.
     - See C1. Fixed.
   * - F7
     - With the larger unit current, code 63 drove the standard-Vt loads into triode at the slow corner, and
       the output common mode fell 53 mV.
     - medium
     - Loads of W/L 1 instead of 1/2.
     - See F5. Fixed.
   * - F8
     - A long reference cascode (W/L 6/20) added a slow pole to the gate-line driver: 43.6 / 49.5 / 36.5
       degrees, and a 0.6% creep of the unit current.
     - high
     - A short cascode at the same W/L (1.5/5).
     - ``stability`` (R4): ``driver_pm_deg`` as in F1. Fixed.
   * - F9
     - An iref pin left floating in power-down lifted the beta helper's gate, and the gate line overshot to
       three times its current at wake-up.
     - medium
     - The transmission gate of C3 with the clamp on the node behind it.
     - ``bias`` (R7's commit): ``settle_us`` as in DR5. Fixed.
   * - F10
     - At tt with low passives the comparator called a trial fast with the replica 3.8% below the
       threshold, and f0 came out at 239.9 kHz. One cause found by reading the timing: the far plates of the
       preamp's input capacitors move from the threshold to the replica after the reset short has opened,
       and their charge lands on the integrating nodes (estimated 1.3% of the threshold).
     - medium
     - The sequencer's output az ends the auto-zero one clock cycle before the short opens (DR16).
     - R5: 239.9 kHz at tt with low passives, within the 5% limit. The early call was traced to the step
       taps' dip (DR16), but R16 and R20 still give 239.9 kHz there (code 15, the replica's own f0
       237.8 kHz). In R20 the second trial read 49.9 mV against 51.4 mV and was called fast, with the
       threshold taps at 48.9 mV when the auto-zero ended. The taps' common mode fell 12 mV as the
       auto-zero started and the centre-tap servo rang as it recovered. The kick's source is not traced.
       Open, within the 5% limit (``signoff/pending``).
   * - M1
     - The model read f0 from gm at 1 kHz and came out 3.6% above the extracted biquad at tt.
     - medium
     - Each gm carries a delay from its phase at 250 kHz, f0 is found at the 90-degree point by
       bisection, and the node capacitances are solved from the driven filter's node voltages at 250 kHz.
     - ``agreement`` in R8, with the delays alone: 2.9 / 1.8 / 1.8 / 2.6%. In R9, with the node
       capacitances at 250 kHz: 1.04 / 0.02 / 0.09 / 1.04%, codes within 1 LSB. Met (2%).
   * - M3
     - In R15 the model locked 4 LSB under the transistors at slow_hot (56 against 60), and 1 LSB under
       them at tt and fast.
     - high
     - The ``nodes`` bench measures the replica transconductor's own output node with the output
       chopper open, and the model scales the replica's difference by (c_rep - 2 c_swap) / c_rep at the
       swap (``doc/design_notes.rst``, "Model replica ahead of the transistors at slow_hot").
     - R19: code 26 against 26 at tt (f0 0.02% apart) and 59 against 60 at slow_hot (0.04%), with
       c_swap 0.104 pF at slow_hot. R23, with the drawn comparator and 23-cycle trials: 0 / 1 / 1 / 2 LSB.
       In R24 the model's replica ramped 0.63 to 0.83% above the transistors' at the six trials at
       slow_hot. A charge deck now gives the model the gates' drive over a phase and the nodes'
       capacitance over a trial's range (``doc/design_notes.rst``, same note). R25: 0 / 1 / 1 / 1 LSB,
       and 0.09 to 0.15% at each trial at slow_hot. Met.
   * - M2
     - A DAC fault patched into the schematic alone made the merged extraction mismatch, and the sweep gave
       no figure.
     - high
     - The patch covers the schematic and the layout script, and its entry rebuilds both netlists.
     - Fault run in R8. Caught.

   * - DR16
     - At tt the comparator called a trial fast with the replica 0.93 mV under a 59.95 mV threshold, and
       the lock ended at code 25 where 27 was right.
     - high
     - Cause found in R10 (``doc/design_notes.rst``, "Comparator stored the step taps' dip"). The
       sequencer's own output az ends the auto-zero a cycle before the short opens, with the inputs parked.
       The row bench ``comparator_trial`` runs the ladder, the input chopper and the replica's pair gates
       at the sequencer's edges through the kit's buffers, after a trial 15% over and one 15% under.
     - R11, schematic comparator, trip point before / after the fix: -1.15 / -0.13% at tt, -1.54 /
       -0.36% at slow, -1.15 / -0.27% at fast (locked row comparator_trip, 0.5%). Drawn comparator in
       R13: -0.40 / -1.00 / -0.30%, missed at slow. R12: code 26 and 249.7 kHz at tt. R15 then locked at
       code 11 in the ``wake`` bench at slow (15.1 us). R17 traced it to the far-plate PMOS, about
       800 kOhm at the slow corner when cold, which left the far plates 17 to 22 mV short of the taps
       (``doc/design_notes.rst``, "Far plates short of the threshold when cold"). With lvt PMOS of w=2
       and l=0.35, R18 gives -0.18 / +0.12 / -0.44% on the schematic, code 22 and 13.5 us in ``wake`` at
       slow, and 249.7 / 250.6 / 248.0 / 249.9 kHz (codes 26 / 22 / 24 / 60). With the clock chain at four
       times the inverter, R21 gives +0.15 / -0.45 / -0.20% on the drawn comparator, and R22 -0.34% at
       slow. R27, with the four-cycle auto-zero (F12) and the larger Miller capacitor (F13): -0.07 /
       +0.12 / -0.22%. Fixed, drawn.
   * - F11
     - With the drawn comparator in the whole circuit the replica held 0.22 mV as the short opened at slow
       (limit 0.1 mV), because the far plates moved onto it on the same edge.
     - high
     - The short opens two cycles after the auto-zero ends, and a trial grows to 23 cycles (lock in 189
       cycles, 11.81 us).
     - R21: 0.22 mV at slow. R22: 0.004 mV at slow and -0.001 mV at slow_hot, codes 23 and 60 (253.5 and
       249.9 kHz), wake time at slow 12.7 us. Fixed.
   * - F12
     - At tt with low passives the lock ended at code 15 and 239.85 kHz, because a two-cycle auto-zero
       stored the threshold 2.6 mV low while the ladder's centre-tap servo still rang from the kick as
       the auto-zero started.
     - high
     - The auto-zero lasts four cycles, the short opens two cycles after it, and a trial grows to 25
       cycles (lock in 201 cycles, 12.58 us) (``doc/design_notes.rst``, "Threshold taps ringing at the
       end of the auto-zero").
     - R20: code 15, 239.85 kHz. R25: code 18 and 249.86 kHz at that crossing, 250.45 / 250.02 /
       250.56 kHz at the other three (codes 6 / 25 / 36), ``comparator_trial`` -0.07 / -0.06 / -0.13%
       at tt / slow / fast, ``wake`` at slow_hot 13.8 us. Fixed.
   * - F13
     - The ladder's centre-tap servo had 43.6 degrees of phase margin at ff and -40 C and 44.1 at tt with
       low passives, with the comparator's 1 pF on each threshold tap.
     - medium
     - The servo's Miller capacitor grows from 15 to 21 um a side (0.45 to 0.9 pF) in the schematic and
       the layout script (``doc/design_notes.rst``, "Ladder servo short of phase margin at the crossings").
     - R25: 43.6 / 44.1 / 45.3 degrees at ff and -40 C / tt with low passives / tt. R26 on the drawn
       ladder: 61.1 / 61.4 / 62.0 degrees. Fixed, drawn.
   * - F14
     - The sequencer's flow took 900 s in R27, over the 10 minutes allowed a run, because the detailed
       router spent 30 iterations on four violations in a core filled to 41%.
     - medium
     - The flow runs at 20% core utilisation (``doc/design_notes.rst``, "Sequencer's detailed routing
       took 14 minutes").
     - R28: routed in 24 s, no violations, slack 47.4 ns for setup and 0.10 ns for hold. R29: the whole
       ``make test`` in 992 s. Fixed.
   * - F15
     - Cold with ff or tt transistors, the code step from 32 at lock dips the output 4%.
     - high
     - The filter follows each trial's code.
     - ``signoff/cold.toml``, R58: 16.1 us. R59: 12.58 us. Met.
   * - DR17
     - Sleep of the calibrator switches mirror units on the filter's gate line.
     - high
     - The ladder, the comparator and the dummy pair take a line of their own, a 124-unit diode fed at
       four times the filter's reference by a PMOS mirror from a 16-unit copy of the filter's line. The
       copy runs at all times, and a switch cuts only the mirror's output while the sequencer's output
       sleep is high (after lock, with en low and in power-down), so the filter's line carries the same
       load throughout. Asleep, the line is clamped, the ladder's supply is cut, the centre tap is clamped
       to vcm, and the replica stays biased on the filter's line with its code parked and its nodes
       shorted (``doc/design_notes.rst``, "Calibrator's line in sleep"). After lock the replica is parked at
       the held code, so a retune slot switches at most the bits between two neighbouring codes on the
       filter's line.
     - R32: ``wake`` after lock 78.1 uA at tt, code 60 at slow_hot; ``calibrated`` code 23 at slow. R34:
       78.1 / 74.6 / 77.0 / 108.5 uA after lock (own row active_current_asleep, 80 uA at tt), under
       1 nA at the vcm pin, the model's code 0 / 1 / 0 / 1 LSB. ``logic``: the calibrator never sleeps
       in a trial or within 48 cycles of its wake. R41: 77.0 / 71.4 / 75.6 / 114.3 uA after lock, the
       replica parked at the held code; ``logic`` (R40) checks the park after lock. Fixed.
   * - DR18
     - A retune slot cannot hold two trials and the calibrator's wake.
     - high
     - One trial a slot, alternately at the held code and the next code up, and a move after four calls
       in a row agree. The calibrator wakes for 19 cycles before the trial, and retune must stay high for
       45 cycles, until the decision. The move is made 4 cycles after the next rise, so the filter settles
       from it inside an idle slot. A fall before the decision ends the update without a move and keeps
       the calls counted so far. At 16 cycles the comparator's
       inputs were still settling from the supply, and the preamp's first stage was scaled by four
       (``doc/design_notes.rst``, "Calibrator's wake in a retune slot").
     - ``logic`` (R40): 2148 checks, no failures, with retune in a calibration, with lock low, en
       and pd in a slot, short slots, both ends and a drift; shortest slot 45 cycles, code moved 4 cycles after the next rise.
       ``retune`` (R40): the threshold that a slot stores lies within 0.03 / 0.17 / 0.04 / 0.26% of
       the one at its strobe, against 0.03 / 0.01 / 0.00 / -0.08% in the search's last trial. Fixed.
   * - DR19
     - Trials are noisy and the simulations are not.
     - high
     - ``trial_noise`` estimates one trial's noise from kT/C and ``.noise``, and the model carries it as a
       seeded offset per trial (``noise_record``). Input capacitors grown from 0.1 to 1 pF.
     - R11 at tt, an estimate: 0.55 mV rms in all (sampled on the input capacitors 0.19, preamp at the
       decision 0.50, replica window 0.10, replica reset 0.03). With 0.1 pF capacitors the total was 0.66 mV.
       ``noise_record`` (200 wake-ups, seed 1): f0 mean 249.7 kHz, sigma 2.27 kHz, 3 sigma 2.85% from
       250 kHz, the code moved in 52.5% of wake-ups. R39: 0.31 mV rms with the scaled preamp (DR27),
       judged by the share of wake-ups outside 2% (DR26), which is open at fast and at ff and -40 C.
   * - DR20
     - A retune run with a 3% step cannot tell a broken update.
     - medium
     - ``retune`` steps iref after lock by 7% at tt and by 3.5% at slow_hot, so a fresh calibration moves
       by three codes, and runs nine slots. The fresh calibration at the stepped current runs in a deck
       of its own beside the slots' deck, on the same mismatch draw. Own rows: the codes within one LSB, a fresh move of three or more, one LSB a move, and the
       output's change within 1 mV, 100 mV in, in the microsecond after each slot ends. CI runs it at tt
       and slow_hot, and ``make retune_corners`` at slow (8%) and fast (7%).
     - R40 at tt / slow / fast / slow_hot: the fresh calibration moved three codes at each, the slots
       reached it within one LSB, one LSB a move. The output moved by 0.066 / 0.068 / 0.28 / 0.036 mV from
       a slot's end to the next slot, and by up to 0.71 / 0.98 / 3.36 / 0.34 mV inside a slot that made a
       move. With the move at the decision (R39) it moved 0.72 mV at tt and 3.3 mV at fast as the slot
       ended (``doc/design_notes.rst``, "Code step at the end of a retune slot"). Fixed.
   * - DR21
     - ``make calibrated CORNER=tt`` failed on a fresh clone, because the bench targets built only the
       sequencer.
     - high
     - Every bench target builds the layouts and their merged extractions.
     - R15 runs ``make test`` on a fresh clone with an empty HOME, which builds them first. R26 runs
       ``make calibrated CORNER=tt`` alone in a fresh clone with an empty HOME: it builds the sequencer,
       the three layouts and their merged extractions, and ends with every row of the bench met. Fixed.
   * - DR22
     - A range flag raised on every end code says nothing at 63 and misses the case at 0.
     - medium
     - The sequencer's output limit rises when a search ends at code 63, and at code 0 only after a
       seventh trial at code 0 itself is still fast (226 cycles in that case). It holds with the code
       while en is low, falls as the next search starts, and pd clears it. Four agreeing calls past an
       end in background retune raise it too, and a later trial at the end code that calls toward the
       range clears it.
     - ``logic`` (R30): 1395 checks, no failures, limit checked at every code, below code 0 and above
       code 63, held with en low, cleared by the next search and by pd. R30 at tt: ``range_low`` (8 MHz
       clock) code 0, limit high, lock after 28.27 us; ``range_high`` (24 MHz) code 63, limit high,
       lock after 8.40 us; ``calibrated`` code 26, limit low. ``logic`` (R39) checks the flag at both
       ends in background retune. Fixed.
   * - DR23
     - Made the larger of the calibration and after-lock averages, ``wake.iactive_ua`` (about 113 uA)
       fails the own 80 uA row, which reads the same figure.
     - high
     - ``wake`` prints ``ical_ua`` (from the end of the wake phase to lock), ``iasleep_ua`` (after lock)
       and ``ipeak_ua``. The locked row reads ``iactive_ua``, the larger of the first two, and the own
       row reads ``iasleep_ua``.
     - R41: ``ical_ua`` 121.6 / 118.7 / 124.7 / 126.0 uA, ``iasleep_ua`` 77.0 / 71.4 / 75.6 / 114.3 uA,
       ``ipeak_ua`` 789 / 515 / 1207 / 611 uA. The locked row reads 121.6 uA at tt (150 at most), the own
       row 77.0 uA (80 at most). Fixed.
   * - DR24
     - One drawn transconductor cell under one layout key cannot serve gm_fb (5 fingers) and gm_q
       (7 fingers).
     - high
     - Two parameterless cells, ``transconductor`` and ``damping``, drawn by one script
       (``layout/damping.tcl`` sets seven fingers and sources ``layout/transconductor.tcl``), each with its
       configuration of kind analog and its gm-ratio row.
     - R44: both cells DRC clean and matched by LVS, ``transconductor_range`` 2.04 / 2.10 / 1.98 / 1.97
       and ``damping_range`` 2.03 / 2.08 / 1.98 / 1.94. R46: gain at f0 -2.73 / -2.80 / -2.63 / -2.78 dB,
       peaking 0.0015 dB at most, ``loop_stability`` 62.0 / 61.8 / 56.0 / 63.2 degrees with both cells
       extracted. Fixed.
   * - DR25
     - Benches probe devices inside gm_fb, gm_q and the transconductor by schematic name, which a flat
       extraction renames.
     - high
     - The calibration and response decks tie their draw to three schematic devices (the dummy pairs of
       the filter and the replica, the bias cell's cascode sink). ``itail_first_ua`` reads the filter's
       dummy tail, scaled to code 32's units. The ``transconductor`` bench reads its tail as the cell's
       ground current less its current with the pair cut off.
     - R46: every whole-circuit row measured at every corner and sample, ``cm_code0`` 1.8 / -3.5 / 9.4 /
       0.9 mV and ``cm_code63`` -5.3 / -15.4 / 2.7 / -11.8 mV. Fixed.
   * - DR26
     - A sigma of f0 at one operating point says more about where the point sits against a code
       boundary than about the noise.
     - high
     - ``noise_record`` steps the model's gm/C across one code in 16 positions, 400 wake-ups a position
       on two seeds, and prints the share of wake-ups outside 2% and the worst one beside the old figure.
     - R39, share of wake-ups outside 2% on the comparator and trial timing of commit c6a592a, then on
       the scaled comparator: tt 2.73 to 0.031%, slow 1.47 to 0.016%, fast 4.72 to 0.273%, slow_hot 0.64
       to 0%, ff at -40 C 12.74 to 4.41%. Worst wake-up after: 2.2 / 2.0 / 3.0 / 1.8% and 3.3% at ff and
       -40 C. The old figure at mid-code: 1.74 / 1.64 / 2.18 / 1.36%. Open at fast and ff at -40 C
       (``signoff/pending``).
   * - DR27
     - Scaling the preamp's first stage without its pair drops the preamp's gain to about 25.
     - medium
     - The tail (40 fingers four units wide), the pair (six fingers a side), the loads (75 kOhm) and a
       55 fF load capacitor at each output scale together, and the comparator is drawn again with the
       same matching. Its far plates now load the replica by about 70 fF more, and the replica's balance
       unit is trimmed from 19.2 to 17.6 um.
     - R39: ``trial_noise`` at tt 0.31 mV rms (sampled 0.146, decision 0.254, replica window 0.101, reset
       0.033 mV), preamp gain 43.0 at tt and 29.4 at fast. ``comparator_trip`` on the redrawn comparator
       -0.02 / +0.08 / -0.17% at tt, slow and fast. ``nodes`` at tt: 7.680 pF on the replica against a
       geometric mean of 7.682 pF. R41: f0 249.7 / 250.6 / 250.7 / 249.9 kHz, 8 mismatch samples 248.3
       to 253.7 kHz, ``comparator_trip`` -0.02 / +0.08 / -0.17%. Fixed.
   * - DR28
     - A fault patch to ``cells/transconductor.spice`` alone reaches no extracted cell once the
       transconductors are drawn, so the CMFB and DAC faults are not caught.
     - high
     - Both patches change ``layout/transconductor.tcl``, ``cells/transconductor.spice`` and
       ``cells/damping.spice`` alike and rebuild with ``make layout extracted``. The MIM fault stays on the
       integrator's script.
     - R46: all three whole-circuit faults caught (CMFB swap on ``loop_stability``, bit 5 at half weight
       on ``model_monotonic``, bisection polarity on ``logic_bench``), and the MIM fault on the
       integrator's LVS. Fixed.
   * - DR29
     - After the range change a fixed reference step moves a fresh calibration by a different number of
       codes at each corner, so the retune rows can pass with the update broken or fail with it working.
     - medium
     - Each corner's step is set from its lock code: 7.2% at tt (code 24, 3.02 codes by the count of
       units), 3.4% at slow_hot (code 55), where the count of units asks for 4.15% but that step moved the
       fresh calibration four codes. ``make retune_corners`` takes 8% at slow (code 20) and 7.6% at fast
       (code 22), by the count of units.
     - R46: tt moved 3 codes and the slots reached it within 1 LSB. At slow_hot 4.15% moved 4 codes and
       the slots reached 53 against 51. ``retune`` at slow_hot on commit 53f59cb with 3.1% and 3.4%: both
       moved 3 codes (55 to 52), the slots reached 53, one LSB a slot. R47: tt and slow_hot each moved 3
       codes, the slots reached within 1 LSB, one LSB a slot, 0.043 and 0.026 mV after a slot. Fixed.
   * - DR30
     - At ff and -40 C a code is 2.1% of f0, 1.3 mV at the comparator, against 0.31 mV rms of trial noise,
       so even a centred span puts about 0.5% of wake-ups outside 2%, and a quarter code off centre about
       2.6%.
     - medium
     - Not built yet. The plan centres the lock code's span within 0.2% of 250 kHz at every CI corner and
       crossing, and holds the share outside 2% to 0.27% at the CI corners.
     - R39: 4.41% outside 2% at ff and -40 C. On the drawn blocks 1.41% there (R62) and 2.61% at fast
       (R61), open in ``signoff/pending`` as ``trial_noise_f0``.
   * - DR31
     - The seventh step adds three configurations and two more extracted cells to every whole-circuit run,
       and the two retune runs start last in the queue.
     - medium
     - The CMFB sense strings, drawn as 20 segments of the kit's voltage-dependent resistor, are joined in
       the finger merge, which brought a calibration's transient from 197 to 207 s to 106 to 126 s with
       the four corners run side by side (R44). The
       retune rows come first among the project's own rows, and the comparator's trial runs start once
       the whole circuit has queued its retune runs.
       The retune runs then moved to a configuration of their own, started first, with the fresh
       calibration in a deck beside the slots' deck. THD is read over two periods from 24 us, the
       transient decks solve by KLU, the model's tables deck frees each code's plots, and
       ``scripts/check.sh`` shares the cores out between the configurations.
     - R46: 1999 s and 211.5 CPU minutes, longest run ``comparator_trial`` at slow 840 s, with the
       retune runs started 996 s into the spec check. R47: 1708 s and 153.7 CPU minutes, the retune runs
       started at 498 s and took 758 and 743 s beside the comparator's trials (``thd`` 640 s). R53:
       1499 s, longest run 496 s (retune at slow_hot). R54: 1277 s and 150.7 CPU minutes, longest run
       ``comparator_trial`` at fast 576 s, the faults 135 s after the spec check. R57: 1162 s and
       127.7 CPU minutes, longest run 513 s (retune at slow_hot). R63, with the cold corners' wake runs:
       1214 s and 162.8 CPU minutes, longest run 546 s. Fixed for the 25 minutes aimed at in this step.
   * - DR32
     - With the output driver on, its lag at 250 kHz moves the 90-degree point at the pins 3.5 to 4.5% low,
       failing the 2% stretch and the model's agreement.
     - high
     - Not built. The IP has no driver mode, and f0 is read at the filter's output with the 2 pF connected.
     - No run.
   * - DR33
     - A source-follower driver shifts the output common mode by 0.45 to 0.75 V, failing the 50 mV row.
     - high
     - Not built, as DR32.
     - No run.
   * - DR34
     - A settled-error row read before sampling starts measures against a reference that is still
       settling, at a tolerance near the error it reads.
     - high
     - Not built. No sampling row is written.
     - No run.
   * - DR35
     - A drawn inner 2 pF MIM, the driver's input and the mode switches change node 2's capacitance
       across modes and move f0 by 0.3 to 1.4%.
     - medium
     - Not built, as DR32.
     - No run.
   * - DR36
     - A sampling bench with one reset scheme misses the kick of an array that keeps its last sample,
       and of one reset to the ADC's mid-supply.
     - medium
     - Not built. The datasheet states that the figures hold with the 2 pF connected at all times, and
       that f0 runs well above 250 kHz while a sampling capacitor is disconnected.
     - No run.
   * - DR3b
     - With the comparator's early call gone, the replica's 1.5% of extra node capacitance put f0 0.9% high
       at tt (252.3 kHz).
     - high
     - The replica's second balance unit is trimmed from 22.4 to 19.8 um.
     - ``nodes`` at tt with the drawn ladder: 7.871 pF on node 1, 7.498 pF on node 2 and 7.678 pF on the
       replica, against a geometric mean of 7.682 pF. R12: 249.7 / 247.6 / 248.0 / 249.9 kHz, 8 samples
       at tt 246.2 to 252.3 kHz. With the drawn comparator the replica carried 7.724 pF, and a unit of
       18.9 um balanced it (7.683 pF). R21, with the comparator's clock drivers and lvt far plates drawn:
       7.710 pF at 19.8 um and 7.683 pF at 19.2 um, which is kept. R16, with all
       three drawn: 250.5 kHz at ff and -40 C, 247.3 at ff, 85 C and 1.62 V, 248.5 at tt with high
       passives, and 239.9 kHz (4.1% low, code 15) at tt with low passives, which missed the 2% band
       (F12). R26, with the four-cycle auto-zero and the larger Miller capacitor: 250.45 / 250.02 / 248.46
       / 249.86 kHz at the four crossings (codes 6 / 25 / 35 / 18), ``make mismatch`` 246.0 to 253.4 kHz
       in 30 samples (mean 250.6, sigma 1.72 kHz). R27: 249.7 / 253.5 / 250.7 / 249.9 kHz at the four
       corners, 247.6 to 253.3 kHz in 8 samples at tt. Met at every corner, crossing and sample.
