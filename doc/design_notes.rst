Design notes
============

Each failure met while the first transistor cut was brought up, with its cause and the fix now in the
cells. Figures name the bench and corner that showed them.

Gate-line driver rang for microseconds
--------------------------------------
The first beta-helper had a 10-unit bias sink and a 200 fF MIM from the reference node to the gate line.
After pd fell the line overshot to eight times its final unit current and then rang with a period of
several microseconds (``bias`` bench, tt). The opened loop showed -6 degrees of margin at 8.6 MHz,
because the reference node and the 40 pF line form two integrators. The helper now sinks 100 units, which
puts the line's pole near 1 MHz, and the reference node carries a 1 pF MIM in series with 80 kOhm, which
adds a zero below the crossover. The driver loop has 59 to 74 degrees, and the unit current settles to
0.5% in 1.2 to 1.3 us at every corner.

CMFB error amplifier out of headroom
------------------------------------
The error amplifier was first a standard PMOS pair. Its threshold is close to 1 V in this kit, so with its
gates at the followers' level its source sat at 1.55 V at tt and its tail had 0.25 V left. The output
common mode settled 21 mV low (``biquad`` bench, tt). The pair is now lvt PMOS (pfet_01v8_lvt)
in its own well, and the error is 3 mV at tt.

At the slow corner and code 63 the output common mode was still 54 mV low (``transconductor`` bench,
``cm_mv_code63``). The DAC copy that sets the error amplifier's tail feeds a PMOS diode, and a standard
PMOS there needs 1.45 V at -40 C, which left the copy's units about 0.17 V. The diode and its mirror are
lvt now, and the error is 16 mV.

Replica lost part of its ramp at the chop
-----------------------------------------
With the first sequencer the replica locked two to three codes high, and the filter came out at
258.5 kHz at tt. The replica ramped at the filter's rate within each half window but lost about 2.3 mV at
the chop. Two causes were found.

The output chopper's two phases came from one signal and its complement, so both switch pairs conducted
for a fraction of a nanosecond at each swap. The replica capacitors were shorted through two switches for
that time. The phases now come from a break-before-make generator of kit NOR and delay cells in the
control block.

The larger part remained. The replica pair is long (L = 20 um) and holds about 0.5 pF of gate
capacitance. When the chop swings its gates by the whole step, about 40% of the change in channel charge
leaves through the drains, and it lands on whichever capacitors the outputs face just after the swap. The
loss is 2 k Vs / C, about 4% of the threshold, and it does not show in the filter, whose inputs never
jump. The sequencer now parks the replica inputs on the ladder's centre tap for one clock cycle between
the two halves and swaps the outputs as that cycle ends. The charge then comes out half before and half
after the swap, and the charges at the release and at the hold cancel each other. The window spans
17 cycles and holds exactly 16 cycles of signal at every corner, so a trial takes 21 cycles and lock
comes at 177 cycles (11.08 us) in place of 171.

Reset short too weak at the slow corner
---------------------------------------
At the slow corner the replica locked at code 32 whatever the chop timing. Its first trial read low and
the later ones read 8% high. The unit transmission gate across the replica capacitors had a time constant
of about 50 ns at 1.62 V and -40 C, so two reset cycles left 6 to 8 mV of the previous trial at the next
release, while the first trial, after the long wake phase, started clean. The short is now four unit
gates wide, and ``release_mv`` reports the worst residue over all six releases rather than the first.

One logic run per ngspice session
---------------------------------
Icarus' simulation library cannot be started twice in one ngspice process, so an ``.ac`` after the
calibration transient fails with "This VVP simulation has already run". A netlist ``.if`` on a parameter
would swap the logic out after ``alterparam`` and ``reset``, but any ``.if`` makes ngspice evaluate every
``.param`` early, and the kit's library then fails on parameters it defines later. The ``calibrated``
bench is therefore a command bench (``measure/calibrated.py``). It runs the calibration transient, then a
second deck that holds the locked code at the sequencer's buffers (``cells/control_held.spice``), on
signoff's header and netlist with the same seed. Both decks print the mismatch draw of three devices, and
the script fails when they differ. ``tests/test_calibrated.py`` shows that two decks whose logic differs
draw alike on one seed.

Comparator and ladder
---------------------
A starved inverter that delayed the comparator's far-plate switches drew its bias from the gate line and
kicked it, which moved the ladder threshold by millivolts. The delay is now a poly resistor into a gate
capacitance. A NAND latch fed straight from the StrongARM loaded its outputs according to its stored state
and gave a few tenths of a millivolt of hysteresis, so the latch now sits behind inverters. Standard-Vt
switches near 0.87 V barely conducted at the slow corner and left memory from one trial to the next, and
they are lvt now. In the ladder, a centre-tap OTA that had to sink the difference between the top PMOS
copy and the bottom sink saturated, because the copy came out 10% short. The OTA now drives the gate of
the top source, so its output carries no DC current.

The comparator bench first took 3 to 10 minutes a corner. It carried a copy of the preamp with its
auto-zero loop opened by a 1 kH inductor and a 1 F capacitor for the phase-margin run, and that block was
simulated in every one of the bench's twenty transients as well. Once the preamp and its switches became
one subcircuit the stability bench could open, that copy moved there and out of the comparator bench,
which now takes 20 s a corner and runs in the sign-off run.


Tuning range ran out at the slow and hot crossing
-------------------------------------------------
At ss, 1.62 V, 85 C and high passives the replica locked at code 63 and the filter came out at 234.3 kHz,
6.3% low. Two causes added up. The DAC's own geometric centre, (21 + code) units, was code 21 while the
corners needed code 38 at tt, so most of the 4:1 range lay below what any corner used. The 40-unit
reference diode also worked at about 1.2 V of drain behind its beta helper, while the DAC units sat at the
tail's 0.1 to 0.3 V, so the units carried 1 to 14% less than the reference's share, most at the corner
that needed the most.

The reference's drain now sits below an lvt copy of the input pair's finger whose gate is at vcm, so it
works at the units' drain voltage. The reference is 35 fingers of the DAC unit (w = 1.15 um, l = 4 um), so
a unit carries 2 uA / 35. The unit was chosen from the crossings' needs, which span about 2.9:1 in tail
current, so that the lowest (ff, -40 C) and the highest (ss, 85 C) land six codes from either end. A
fixed-part copy in the ``bias`` bench follows the reference's share within 1% at tt.

Note that the kit shifts a device's threshold at the process corners by an amount that grows as its total
width falls (the ``delvto`` expression of nfet_01v8). A one-finger probe unit therefore reads 6% above the
share at ff and 6% below at ss against the 35-finger reference, while a 20-finger copy reads within 1 to
2%. The ``bias`` bench probes a copy of the tail's 20-unit fixed part for that reason.

Loads in triode at code 63 after the range moved
------------------------------------------------
With the larger unit, code 63 carries 4.8 uA in the tail. At the slow corner the standard-Vt PMOS loads
(W/L of 1/2) then needed 1.49 V of gate drive, their gate line sat at 0.13 V with the CMFB mirror in
triode, and the loop lost control. The output common mode settled 53 mV low (``transconductor`` bench,
``cm_mv_code63``). The loads are now W/L of 1, and the error is 12 mV. Noise at tt rose from 68 to
72 uVrms.

Reference current left on in power-down
---------------------------------------
When the MCU's reference stayed on while pd was high, the clamp on the iref pin sank its 2 uA to ground,
and the power-down current at the fast corner came to 2.31 uA. Removing the clamp alone let the pin and
the beta helper's gate float to the reference's supply, and at wake-up the gate line overshot to three
times its final current and took 2.4 us to settle (``bias`` bench, tt). The pin now passes through an lvt
transmission gate that opens with pd, and the node behind it keeps its clamp, so a reference left on
finds no path to ground and the driver starts from the same state as before. The ``wake`` bench models
the reference as a 2 uA source on its own supply that falls off within 0.1 V of it, left on for the first
part of power-down, and
``ipd_iref_on_ua`` counts both the analog supply current and the current sunk from the pin.

The cascode that holds the reference at the units' drain voltage was first an lvt finger of the pair's
own size (W/L = 6/20). Its gate capacitance put a slow pole on the reference drain, and the unit current
crept by 0.6% for 5 us after the start-up. A short device at the same W/L (1.5/5) settles in 1.2 us.

Range ran out again on the drawn integrator
-------------------------------------------
With the extracted integrator in the whole circuit every corner locked about six codes higher, and the
slow_hot corner locked at code 63 with f0 at 241.2 kHz. The drawn cell adds about 0.2 pF a side at the MIM
tops (their straps and fringe to the substrate) and 0.1 pF at the pair's inputs, so every integrating
node carries 5% more than the schematic's and the corners need about 10% more tail current. The DAC unit
is now 1.3 um wide on a 31-finger reference, which puts ff at -40 C on code 6 and slow_hot on code 58.

Replica charge at the output chopper
------------------------------------
An earlier draft of the layout tied the input pair's end dummies to the outputs, which left about 0.2 pF
of gate on each transconductor output. In the filter that is part of the node, but in the replica the
outputs sit on the near side of the output chopper, so that charge reverses at the chop and the replica
loses about 2 C / C_node of its midpoint voltage. The filter then came out at 253 kHz at tt. A schematic
run with 30 fF between the replica outputs and 15 fF from each to ground moved f0 from 249.1 to
254.4 kHz, which shows the size of the effect. The drawn cell ties its dummies to vssa, and its outputs
carry about 60 fF each, mostly their coupling to each other.

Fingers extracted one by one
----------------------------
Magic extracts every finger as its own device, 493 of them in one integrator against 56 in the schematic.
With three drawn integrators in the whole circuit, one ``calibrated`` run at tt took 4 min 31 s against
70 s. ``scripts/merge_fingers.py`` merges the parallel fingers of each bit into one device of nf fingers
and keeps every extracted capacitor, and the whole-circuit configuration takes that netlist through its
``extracted`` key, which signoff matches against the schematic.

Comparator decides early after the far plates switch
----------------------------------------------------
At tt with low passives (``make crossings``) the replica locked at code 15 and f0 came out at 239.9 kHz.
The trial at code 16 read 3.8% below the threshold, yet the comparator called it fast, after a first
trial that had read 15% above it. One cause was found by reading the timing. When the auto-zero ends, the
far plates of the preamp's input capacitors switch from the threshold taps to the replica about 30 ns
after the reset short has opened, so the charge that they carry lands on the integrating nodes. That
gives the replica a head start of about C_in / C_node of the threshold (0.1 pF against 7.8 pF, an
estimate of 1.3%), in the direction that pulls every corner's f0 low. It does not explain all of the
3.8%, and the rest, possibly memory of the first trial's large overdrive, has not been traced. The fix
planned for the charge is to end the auto-zero one clock cycle before the short opens, so that the far
plates move while the replica is still shorted. That needs its own sequencer output and buffer, and it
is not built yet. Every corner and crossing is within the 5% limit today, the worst being this one at
-4.1%.

Comparator stored the step taps' dip
------------------------------------
With the extracted integrator at tt the replica locked at code 25 where 27 was right. The fifth trial read
59.02 mV against a threshold of 59.95 mV and was called fast. A calibration at tt with the comparator's
nodes saved (run R10) showed the cause. The auto-zero ended on the same clock edge on which the replica's
inputs moved from the centre tap onto the step taps. Their gate charge pulled the threshold taps' difference
from 59.9 to 50.0 mV within 1 ns, and it was still 0.3 to 0.4 mV short 20 ns later. The input capacitors'
near plates float from that edge on, so the dip reached the preamp, and the output storage was released
28.6 ns after the edge with the latch inputs at -31 mV instead of their auto-zeroed level. At the fifth
strobe the preamp's input read -0.74 mV, yet the latch saw +2.4 mV, which is the stored error of about
0.8 mV at the input. Every trial carried it in the same direction. The time step near the strobes was at
most 1.2 ns, the latch inputs were at least 2.4 mV from balance at every strobe, and every call agreed with
their sign, so a StrongARM frozen by coarse steps was ruled out.

The sequencer now has its own output az, which falls one cycle before the reset short opens, while the
inputs are still parked on the centre tap. The output storage is released and the far plates move onto the
shorted replica in that cycle, and the step taps' dip comes after the comparator has stored its offset. A
trial is still 22 cycles. In the ``comparator_trial`` bench on the schematic comparator the trip point
moved from -1.15% to -0.13% of the threshold at tt (run R11), and the whole-circuit calibration at tt on
commit e001b58 then locked at code 27 (252.3 kHz), where the replica's own extra node capacitance took
over (DR3b).

Drawn comparator early after a slow call
----------------------------------------
On the drawn comparator the ``comparator_trial`` row reads -0.40% at tt and -0.30% at fast, but -1.00% at
slow after a trial that it called slow (run R13). The schematic reads -0.36% there. With the drawn
comparator in every whole-circuit bench (run R14), the ``comparator`` bench saw no falling decision at
slow and slow_hot, and f0 at slow fell to 241.3 kHz. An auto-zero of three cycles, with the trial grown to
23 cycles, gave -1.37 to -1.00% at slow in the row bench, no better. The extraction shows where the time
goes. The minimum-size inverters of the store and sample chain drive 70 to 90 fF of clock wiring each, so
sample rises about 8 ns after az where the schematic takes 3 ns, and the far plates have not settled back
onto the threshold taps when the auto-zero ends, on top of 60 fF at each preamp input and 66 fF at each
far plate. Reordering the clock tracks halved the memory in the comparator bench but did not remove it.
The far plates' PMOS was the larger part of it (see "Far plates short of the threshold when cold"). With
lvt far-plate PMOS the drawn comparator read -0.30% at tt, -0.50% at slow and -0.29% at fast. The store and
sample chain (XI1 to XI4) is now four times the inverter, in two fingers, so sample rises about 4 ns after
az on the drawn block, and the row reads +0.15% at tt, -0.45% at slow and -0.20% at fast on the extraction
(run R21). The whole circuit simulates the drawn comparator again, with the replica's second balance unit
trimmed to 19.2 um for the comparator's extracted load (7.683 pF against a geometric mean of 7.682 pF).

Far plates short of the threshold when cold
-------------------------------------------
The ``wake`` bench at slow on commit 54d1a25 (run R15) locked at code 11, where the ``calibrated`` bench
locked at 21, and the output settled 15.1 us after enable. A rerun of that deck with the comparator's nodes
saved (run R17) showed the second trial read 61.6 mV against a threshold of 67.1 mV and was called fast,
and so was the fourth at 57.5 mV. During the auto-zero the far plates stood 17 to 22 mV short of the
threshold taps and crept towards them with a time constant of about 650 ns. As soon as the auto-zero ended
the near plates floated and the far plates reached the taps within 10 ns, carrying that error onto the
preamp's inputs. A trial therefore compared the replica against wherever the far plates had got to, which
depends on the previous trial's end. A DC run of one far-plate switch at mid-supply gave the cause. The
standard PMOS beside the lvt NMOS gives about 800 kOhm at the slow corner when cold (23 kOhm at tt), and
the input capacitors had grown tenfold to 1 pF for trial noise.

The four far-plate PMOS are now lvt devices, w=2 and l=0.35, about 12 kOhm at the slow corner when cold.
On the schematic the ``comparator_trial`` row moved from -0.36% to +0.12% at slow (run R18), and the
``wake`` bench at slow locked at code 22 and settled in 13.5 us.

Replica residue with the drawn comparator
-----------------------------------------
With the drawn comparator in the whole circuit the ``calibrated`` bench at slow left 0.22 mV on the replica
when the short opened, against a limit of 0.1 mV (run R21). Its storage release waits on an RC delay that the
extraction lengthens at the slow corner, and sample follows the release, so the far plates moved onto the
replica about 60 ns after the auto-zero ended, at the edge on which the short opened. Their charge then
landed on the integrating nodes. The short now opens two cycles after the auto-zero ends, and a trial is 23
cycles, so the lock takes 189 cycles (11.81 us).

Threshold taps ringing at the end of the auto-zero
--------------------------------------------------
At the crossing tt with low passives the lock ended at code 15 and 239.85 kHz (run R20), inside the
specification's 5% but outside 2%. The second trial read 49.9 mV against 51.4 mV and was called fast,
because the threshold taps stood at 48.9 mV when the auto-zero ended. As the auto-zero starts, the taps'
common mode falls 12 mV within 5 ns, and the ladder's centre-tap servo rings as it recovers (45.3 degrees
of phase margin at tt with the comparator's 1 pF on each tap). The string current that it moves took the
taps' difference 2.6 mV low some 120 ns later, as a two-cycle auto-zero ended. The source of the kick was
not traced further. The auto-zero now lasts four cycles, the short still opens two cycles after it, and a
trial is 25 cycles, so the lock takes 201 cycles (12.58 us). The same crossing then locked at code 18 and
249.86 kHz with all six calls right, and ``comparator_trial`` gave -0.07 / -0.06 / -0.13% at tt / slow /
fast (run R25).

Ladder servo short of phase margin at the crossings
---------------------------------------------------
The ``stability`` bench of ``make crossings`` gave the ladder's centre-tap servo 43.6 degrees at ff and
-40 C and 44.1 degrees at tt with low passives, under the specification's 45, and 45.3 degrees at tt
(run R25). Its Miller capacitor was 15 um a side (0.45 pF) against the comparator's 1 pF on each threshold
tap. On the schematic, sides of 18, 21 and 24 um gave 53.6, 61.1 and 66.5 degrees at ff and -40 C. The
capacitor is now 21 um a side (0.9 pF), and the drawn ladder gives 61.1 / 61.4 / 62.0 degrees at ff and
-40 C / tt with low passives / tt, with unity gain at 2.5 / 2.0 / 1.8 MHz (run R26).

Sequencer's detailed routing took 14 minutes
--------------------------------------------
With the 25-cycle trial the ``flow`` bench took 14 min 10 s in run R27, over the 10 minutes that a single
run may take, although it ended with no violations. The detailed router spent 13 min 46 s on four
violations that stayed through 30 iterations, in a core that the repairs had filled to 41% from the 30%
that the configuration asked for. At 20% the router ends in 24 s with no violations, and the slack is
47.4 ns for setup and 0.10 ns for hold (run R28).

Calibrator's line in sleep
--------------------------
The first cut of the calibrator's sleep gave the ladder, the comparator and the dummy pair a copy of the
filter's driver, fed by a PMOS mirror from a four-unit copy of the filter's line. It clamped that line to
ground and the ladder's centre tap to vcm in sleep. The ``wake`` bench at tt still drew 83.2 uA after lock,
against 80 uA. With its line down, the ladder servo's gate node floated, and the string's top source went
on feeding about 6 uA through the string into the centre tap's clamp, so into the vcm pin. The drawn ladder
has no port on that node, so the calibrator now feeds the ladder's supply through an lvt PMOS switch that
opens in sleep, and the bench drew 77.3 uA.

The slow corner then locked at code 24 and 257.0 kHz, 2.8% high, because the comparator called a trial
1.3% over the threshold slow. The driver's reference node sits within 0.15 V of the supply at the slow
corner, which the PMOS mirror could not reach, so the new line ran short. A plain 31-unit diode took the
driver's place, and slow_hot then locked at code 31 (205.7 kHz). Its line took 2 us to start, because the
0.26 uA copy had to slew the mirror's gate down from the supply, and the ladder was still 80 mV short at
the first trial. The copy is now 16 units (1 uA) and runs through the mirror's diode at all times, a switch
cuts only the mirror's output, and the line is a 124-unit diode at four times the filter's reference. The
line settles within 2 us of the wake and the ladder within 4 us, slow_hot locks at code 60 in the ``wake``
bench, slow at 23 (253.5 kHz), and tt draws 78.1 uA after lock (run R32).

The replica's nodes were also clamped to vcm in sleep, as in power-down. Its own CMFB holds them some
6 mV from vcm, so the clamps passed 87 nA through the vcm pin at the fast corner and 76 nA at the slow
one. Asleep, the nodes now stay shorted on the CMFB, as between trials, and the clamps act only in
power-down. The ladder's supply switch was lvt at first, and leaked about 0.3 uA into the string at the
fast corner, so it is a standard-threshold PMOS. The power-down current with iref left on still reads
1.57 uA at the fast corner, against 0.96 uA before the sleep, under its own limit of 2 uA. It is measured
from 0.2 to 0.7 us into the record, and it decays (2.46 uA before 0.2 us, 0.54 uA after 1 us), so it
looks like the floating nodes of the sleeping calibrator settling from the record's first operating
point. Its source was not traced.

The sleep switch of the line's mirror first sat in the mirror's source. Its drop degenerated the mirror,
and the calibrator's ladder ran 11.4% under the filter's current at the slow corner (step 37.9 against
42.8 mV). It now sits in the drain, and the step lies within -0.5 to +6.6% of the filter's at the four
corners, with the same locked codes, the model's codes and 78.1 uA after lock at tt (run R36).

Preamp noise at the decision
----------------------------
The plan's noise estimate for a trial counted only kT/C of the input capacitors. The ``trial_noise`` bench
(run R11) shows that the preamp's own noise at the decision is larger. The first stage's 300 kOhm loads
see only some 20 fF, so its noise reaches about 50 MHz, and the latch compares the output against a copy
stored 1.2 us earlier, which doubles the white part. At tt this gives about 0.50 mV at the input, against
0.19 mV sampled on the 1 pF input capacitors, 0.10 mV from the replica's window and 0.03 mV from its reset.
Band-limiting the first stage with 50 fF across its outputs halved the decision term, but the preamp then
kept the memory of a fast call for more than 2.4% of the threshold, with two or three cycles of
auto-zero. Loads of 600 kOhm cut the decision term to 0.39 mV and kept the trip point at +0.16%, which
is too little to adopt on its own. The trial noise is open (``signoff/pending``).

Model replica ahead of the transistors at slow_hot
--------------------------------------------------
In run R15 the model locked at code 56 at slow_hot where the transistors locked at 60, 4 LSB against a limit
of 1. The window was not the cause. The integral of the replica's input difference over a trial, taken from
a ``calibrated`` run at slow_hot (run R19), was within 0.3% of the step times 1 us. The replica's ramp was
2.1% short of gm_rep v_step T / c_rep at the same code, and about 1 mV of it went at the output chopper's
swap, where the replica's difference fell from 34.5 to 33.2 mV within 5 ns. Each output node of the
replica's own transconductor is at one side's voltage before the swap and joins the other side after it.
The ``nodes`` bench now also measures that node with the chopper open (c_swap, 0.104 pF a side at slow_hot
against 8.418 pF for the whole replica node), and the model scales the replica's difference by
(c_rep - 2 c_swap) / c_rep at the swap. The ``agreement`` bench then gave code 59 against 60 at slow_hot and
26 against 26 at tt (run R19).

In run R24 the model still locked at 58 at slow_hot, against 60 for the transistors. The model's own
equation, integrated with its figures at each of the six trial codes, gave 0.63 to 0.83% more than the
transistors' replica read at the strobes, and two parts of that were found. The step taps sag each time the
input chopper moves the pair's gates onto them, so over a phase the gates see 0.29% less than the taps' DC
difference. A constant current into the replica's nodes over the trial's 70 mV also charges them about
0.25% more slowly than the small-signal capacitance says, although that capacitance is the same from
10 kHz to 1 MHz. That points to a charge on the nodes that is not linear over the range, such as the
gates of the dummy pair, but no device was singled out. A third
deck, ``benches/model_charge.sp``, runs one trial of the replica with ideal edges and a charge ramp into
its nodes, and the model now integrates the gates' drive (v_drive, 43.11 mV against a 43.24 mV step at
slow_hot) on the ramp's capacitance (c_ramp, 8.427 pF against 8.406 pF). The model then lies 0.09 to
0.15% above the transistors at each trial at slow_hot and locks at 59 against 60, and the code error is
0 / 1 / 1 / 1 LSB at tt / slow / fast / slow_hot (run R25).

Model f0 above the transistors'
-------------------------------
The first model took gm at 1 kHz from the block tables and the node capacitances from a 5 MHz injection,
and read f0 at the 90-degree point of the biquad's transfer function. At code 25 and tt it gave
256.0 kHz, where the extracted biquad gives 247.0 kHz. Each transconductor lags by 1.3 degrees at
250 kHz, and the numerator's lag of both integrators moves the 90-degree point down. The model now gives
each gm a delay taken from its phase at 250 kHz and finds the point by bisection, which brought it to
251.5 kHz, 1.8% high. A capacitance swept from 1 to 30 MHz settles at 7.90 pF on node 1 against the
7.87 pF used, which explains only 0.2%. Node by node, the driven filter at 250 kHz showed node 2 with
1.0% less gain and 0.9 degrees more lag than the model gave, which a node-2 capacitance 3.5% above the
5 MHz figure explains on both counts. The capacitance seen at the filter's own frequency is larger than
at 5 MHz, and the part that vanishes at higher frequencies was not traced to a device. The node deck now
drives the filter at 250 kHz and the model solves each node's current balance for its capacitance, with
the gm tables and their lags. The model then lies within 1.1% of the transistors at every corner, and
locks at most one code above them (F10).

DAC fault on the schematic alone
--------------------------------
The planted DAC fault first changed only the schematic transconductor. The whole-circuit configuration
then refused the merged extraction of the integrator, whose bit 5 no longer matched its schematic, and the
sweep gave no figure, which counts as no catch. The patch now builds bit 5 with 16 units in the schematic
and in the layout script alike, and its entry rebuilds the GDS and the merged netlist before the sweep
runs. The sweep's gm_fb and gm_q tables come from the schematic cell, so the fault shows as one reversal
at code 32.


Calibrator's wake in a retune slot
----------------------------------
The first slot sequence woke the calibrator 16 cycles before its trial's auto-zero ended at cycle 20. The
threshold that the comparator stored then was 0.64% above the settled one at tt and 1.2% above it at
slow_hot (run R38), worth one to two codes at slow_hot, although the ladder's line and string were up within
0.8 us. The cause was the comparator's preamp. Asleep, its tail is off, so its first-stage outputs and,
through the closed auto-zero switches, its inputs sit at the supply. On wake the inputs fall by about
0.39 V to their operating point through the 300 kOhm loads on the 1 pF input capacitors, a time constant
near 0.3 us, and during the auto-zero the capacitors' far plates sit on the threshold taps, so that current
flows in the lower half of the string. The taps' difference followed the inputs' common mode down.

Opening the auto-zero switches in sleep, so that the inputs keep their level, was dropped: the off PMOS
switch leaks about 4 nA at the fast corner and 85 C (one-device operating point), which moves the inputs by
some 4 mV a microsecond. The preamp's first stage now runs at about four times the current with a quarter
of the load resistance and an explicit load capacitor, the scaling that the quieter comparator needs as
well, so its inputs settle about four times faster. With 16 cycles of settling the stored threshold was
then within 0.03% at tt, 0.17% at slow and 0.25% at slow_hot on the schematic (R38). The sequencer waits
19 cycles, so a slot's decision falls 46 cycles after retune rises. On the drawn comparator the threshold
that a slot stores lies 0.03% (tt), 0.17% (slow) and 0.26% (slow_hot) from the one at the strobe, against
0.03%, 0.01% and -0.08% in the search's last trial (R40), so at slow_hot a slot reads up to 0.34% slow,
under half a code there. A longer wait would not fit the 48-cycle slot.

Reference left on in power-down, traced
---------------------------------------
The ``wake`` bench read the power-down current with iref left on over 0.2 to 0.7 us of its record, while
it still fell from the first operating point, and gave 1.57 uA at the fast corner. Read over the last of
6 us of power-down, the current had settled, and an operating point of the powered-down circuit at the
fast corner with the reference left on (run R39) put 0.64 uA of it in one device: the lvt PMOS of the iref
pin's switch. A reference left on pulls the pin to within 8 mV of its supply, which is the switch's gate
in power-down, and an lvt PMOS with no gate drive still conducts 0.64 uA into the clamp behind it. The
switch's PMOS is standard-threshold now, and leaks 0.1 pA there. The NMOS beside it leaks 0.5 nA. The
bench now holds power-down for 8 us with the reference on for the first 6, reads the current over the
last microsecond before the reference turns off, and prints how much it moved from the microsecond
before (``ipd_iref_on_drift_pct``). At the fast corner it reads 0.523 uA, the same as with the reference
off, and it moved by 0.05% (R39). The standard PMOS still passes 2 uA at the slow corner with 13 mV across
it, and the pin sits 0.14 V below the supply there (``bias`` bench, R39).

Code step at the end of a retune slot
-------------------------------------
The held code first moved as the slot's fourth agreeing trial was decided, 48 cycles after retune rose,
which is where the slot ends and the ADC resumes sampling. With 100 mV DC in, the filter's output moved by
0.6 mV at a one-bit step and by 3.3 mV at the fast corner at the step from code 24 to 23, where four bits
of every transconductor's DAC change together and not at the same instant (run R39). The slot's own
wake moved the output by 0.05 mV. The sequencer now keeps the decided move pending and makes it 4 cycles
after the next rise of retune, so the output settles from it for about 2.7 us inside that idle slot. A
move that no later slot makes is dropped when en falls or pd rises. The ``retune`` bench reads its row from
each slot's end to the next slot: 0.066 mV at tt and 0.036 mV at slow_hot, against 0.71 and 0.34 mV inside
the slot that makes the move (run R40).


Transconductor drawn on its own
-------------------------------
The first draw of the transconductor put the DAC's 13 x 13 array and the input pair's rows inside one ring
each, about 75 and 30 um across, and the kit's deck flagged n-diffusion more than 15 um from any p-tap
(LU.2). The script now adds an inner ring edge wherever a block's rows pass 26 um. The two sense strings
were first two resistor cells side by side, which put one string's guard ring within 0.48 um of the other's
poly (poly.9), so both are now one 40-segment cell with cms taken at the middle tie. Ring-tap via stacks
and short tracks beside their spine fell under met3's least area (m3.6), and a 0.7 um pad then broke met3
spacing, so the stacks carry a 0.5 um pad. In the seven-finger damping cell a via1 pad ended 5 nm short of
a via2 pad on a narrower strap and left a met2 notch (met2.2), so straps are now as wide as the via2 pad.

Gate-line driver drawn
----------------------
Rows of unequal length that shared a guard ring drew overlapping tap contacts on different grids
(licon.2, 442 errors), so only the helper's sink rows, which have the same extent, share rings, and the
reference diode has a ring of its own. The sink's gate-to-drain ties on the end strips left 0.05 um gaps to
the gate bar (m1.2), so the line runs on the odd, inner strips, where the ties merge with the bar. The vssa
track under the compensation MIM sat 0.53 um from its bottom plate, where 1.2 um is needed (capm.2b), and the
MIM was raised by 1 um.

The reference diode was first one 31-finger device with shared diffusion, which differs from the DAC's lone
fingers in diffusion length and stress. It is drawn as 31 lone fingers of w=1.3 at the DAC's gap now. Note
that the kit's model puts a w=40.3, nf=31 instance 7.6 mV (tt) to 9.7 mV (slow) lower in Vgs at 2 uA than
31 separate fingers of w=1.3. The merged netlists carry nf, as the schematics do, so simulation and
schematic agree, and the signed-off flat extraction of the driver puts the line about 3 mV above the
schematic at slow.

Node balance on the compact integrator
--------------------------------------
The compact integrator halved the wiring on its outputs (outp and outn 25.7 and 28.2 fF, against 54.4 and
64.3 fF), and with gm_fb and gm_q drawn the ``nodes`` bench at tt read 7.792 pF on node 1, 7.617 pF on
node 2 and 7.621 pF on the replica. The replica sat 1.1% under the filter's geometric mean, and the filter
came out at 247.2 kHz at code 24 (``calibrated``, tt). Node 1's second balance unit is trimmed from 22.4
to 18.5 um, which gives 7.616, 7.617 and 7.621 pF. The nodes are equal within 0.02%, the replica sits 0.06%
over their mean, and f0 at tt is 250.0 kHz.

Distortion record taken before lock
-----------------------------------
The ``thd`` bench stops its clock at 12 us, so that the sine record does not step through the clock's
edges. Since the four-cycle auto-zero, lock comes 12.58 us after en, 13.08 us into the record, so the clock
stopped during the last trial and the record ran at the code that the sequencer held mid-search (code 32,
where it should be 24). The clock now stops at 14 us, and a run whose lock output is low at the end writes
no record, so the distortion script fails it. THD at tt at the locked code is -51.7 dBc.

Whole-circuit runs slowed by resistor segments
----------------------------------------------
With gm_fb and gm_q drawn, a calibration's transient took 197 to 207 s at the four corners run side by
side, against 131 s at tt on the schematic cells with the same number of time points, and ``retune`` took
14.5 minutes. ngspice's own timing put two thirds of it in loading the matrix. Each sense string is drawn as 20 segments, and the kit's res_high_po_0p35 is two
voltage-dependent resistors a segment, so the five transconductors carried 400 of them. The finger merge
now joins each sense string of the transconductor, the damping cell and the integrator into one device
of its summed length and shares the inner nodes' capacitance between the string's ends. The joined string
has one pair of contact heads instead of twenty, about 2.4% less resistance, which only sets the
followers' load. The same four transients then took 106 to 126 s (R44), with the same codes and f0 within
0.01 kHz. The ladder and the comparator keep their segments, because their heads take part in the ratios
and gains.

Retune step at slow_hot
-----------------------
After the range change the retune rows' reference step was set from the count of units, so that a fresh
calibration would move 3.0 to 3.05 codes: 7.2% at tt from code 24 and 4.15% at slow_hot from code 55.
At tt the fresh calibration moved three codes. At slow_hot it moved four, from 55 to 51, and the nine
slots, which make two moves, stopped at 53, two codes from it (run R46). Runs at slow_hot with steps of
3.1% and 3.4% both moved the fresh calibration three codes, to 52, and the slots reached 53. The slow_hot
rows take 3.4%, the larger of the two. The count of units is no guide there, and the cause of the extra
code was not traced.

Queue of the sign-off runs
--------------------------
signoff queues a configuration's bench runs in the order of its rows, the locked rows first, so the two
retune runs of the whole circuit, about 9 minutes each, started 17 minutes into run R46 and ended the
spec check at 27 minutes, with the three planted faults after it. The comparator's trial runs, started
at the same time as the whole circuit, ran beside its first calibrations and took up to 14 minutes each.
The retune rows now come first among the project's own rows, and ``scripts/check.sh`` starts the
comparator's configuration once the whole circuit has queued its retune runs, so that its trials use the
cores that the whole circuit's queue leaves idle at its end.

First mismatch sample one code low
----------------------------------
Of the 8 mismatch samples at tt, sample 1 locked at code 22 and 244.14 kHz, 2.3% low, while the filter aims
at 2%. Its sixth trial, at code 23, put the replica 0.18 mV under the threshold and the comparator called it
fast. Runs on that sample's draw, with device threshold shifts returned to their nominal values in groups
by ``alter``, split the error into three terms (run R51).

The ladder ratio came out 0.27% under pi/2, against 0.03% over in the nominal draw. At code 23 the replica
ran 0.75% faster than in the nominal draw and the filter 0.10% slower, so the filter sat 0.85% under what
the replica read. The DAC units account for 0.80% of it. The replica's 16-unit bit drew 0.95 mV low, 2.6
sigma for its area, and its DAC alone moved the replica by 0.56%, while the DACs of gm_fb and the output
integrator moved the filter by 0.25%. The input pairs, the half units and the capacitors add less than 0.05%.
The comparator tripped between 0.28 and 0.33 mV under the threshold, against about 0.06 mV in the nominal
draw, and the StrongARM's input pair made 0.37 mV of it. The pair drew 10.9 mV apart, which the preamp's gain
of about 29 brings to the input. Without that offset the sample would have locked at code 23, 247.0 kHz.

The latch's input pair is now four fingers of w=2 and l=1 a side, four times the area, which halves its
share of the trip point. The same draw on the new pair trips between 0.08 and 0.15 mV under the threshold and
locks at code 23. On the redrawn comparator, whose
extraction orders its devices differently and so draws them anew, sample 1 locks at code 23 and 247.05 kHz,
1.2% low, the other seven at 245.97 to 251.11 kHz, and the nominal draw at code 24 and 250.03 kHz
(R51). Sample 3 is now the lowest, at code 23. Its trial at code 24 lay 0.32 mV under the
threshold and was called fast, this time through the latch's small cross-coupled and precharge devices with
the input pair 5.2 mV apart. The replica's DAC term stays as it was, and a larger unit would load the gate
line in proportion to its area.
The comparator's own sign-off passes on the redrawn cell at the same area (R51).
Its trip point in a trial is -0.02% at tt and 0.08% at slow as before, and -0.26% at fast against -0.17%.

Ladder bench stalled at ff and -40 C
------------------------------------
The ladder bench of ``make crossings`` never ended at ff, 1.98 V and -40 C, while it takes under a minute
at the other crossings. A 20 ns transient stalled as well, and the same deck without the copy of the
string and buffer whose loop is opened for the AC run ended in 0.4 s. The trapezoidal rule rang on that
copy's 1 kH loop-break choke and held the time step at its floor. The bench now integrates by Gear. At tt
with low passives the two methods give the same figures to five digits, and at ff and -40 C the bench
gives a ratio of 1.5714, 9.75 ns of settling and 69.9 degrees of buffer margin (run R50).

Run times of the retune and THD benches
---------------------------------------
Alone at tt, the one-deck retune run took 510 s and the THD run 481 s (run R50), while the test run aims
at 10 minutes a run on a loaded machine. A shorter maximum step was not the cause: 10 ns in place of 4 ns
saved 15 s. The fresh calibration that ended the retune deck now runs in a deck of its own beside the
slots' deck, on the same mismatch draw, and the pair took 457 s. THD is read over two periods from 24 us in
place of four from 32 us, which gave -51.685 dBc against -51.684 dBc and took 365 s. The transient decks
solve by KLU, which ran the fresh calibration in 97 s against 134 s side by side with the same trial
values to every printed digit. ngspice has no noise analysis with KLU, so the decks with ``.noise`` or
``.ac`` keep the default solver. The comparator's trip point in a trial at tt moved by one step of its
bisection under KLU, from -0.02% (run R51) to -0.11% (run R54), which is the bisection's resolution of
0.094%.

The first cut of the runner that starts the two retune decks together sent ngspice's stderr into the same
stream as its stdout, and a note of gmin stepping landed inside a printed value (``lag_fb 44``), which
failed the model's benches. Each stream now goes to a file of its own.

The retune rows moved to a configuration of their own, ``signoff/retune.toml``, because signoff queues a
configuration's own rows after its locked rows and the retune runs, the longest, started nearly ten
minutes into the whole circuit's run. ``scripts/check.sh`` now starts them first on two cores a run,
gives the rest of the whole circuit six cores and the drawn blocks' configurations one, one after
another, and starts the comparator's trials on three cores once the retune runs end. The range flag's two
calibrations, the longest of the whole circuit's own rows, now come first among them.

Jobs flag reaching the OpenROAD flow
------------------------------------
The Makefile set ``--jobs=6`` for all its targets, so that the six drawn blocks build side by side in the
test run and in each planted fault's copy. ``make test`` passes its flags to every process below it, and
the stock OpenROAD flow under the sequencer's ``flow`` bench ran with them and stopped at its floorplan
for want of a target that an earlier step had not yet written (run R52). The jobs flag is now given only
to the build in ``scripts/check.sh``, and ``flow/run.sh`` starts the flow's make clear of the flags of any
make above it.

Model tables at the end of the whole circuit's run
--------------------------------------------------
In run R53 the test run took 1499 s, and the whole circuit's run ended with the dac_bit5_half fault's
``sweep`` runs, 293 s after its spec check. The model's tables deck, which steps all 64 codes through
three AC points and two operating points each in one ngspice session, took 177 s of the 195 s of
``sweep`` at slow, and its codes ran slower the later they came. ngspice kept every analysis's plot, and
its work per analysis grew with their number. The deck now destroys each code's plots before the next,
and the same deck at tt took 26.6 s in place of more than 150 s, with every table value equal to R53's
(run R57). Run R54 shared the code list out over four copies of the deck instead, which hid the cause.

Code step at lock when cold
---------------------------
At -40 C with fast and typical transistors the output was still outside 1% of its final value 15 us after
enable: 16.10 us at ff and 1.98 V with low passives, 16.08 us at ff and 1.62 V, and 15.08 us at tt and
1.62 V (``signoff/cold.toml``, run R58). These corners lock at codes 5, 5 and 12. The filter ran at code 32
until lock, and the DC level that node 1 needs for the same output depends on the code, because gm_2
compresses more than gm_q at the low tail currents of the bottom codes. At ff, 1.98 V and -40 C with
100 mV in, node 1 sat at 147.9 mV at code 32 and needs 160.3 mV at code 5, so the step at lock dipped the
output by 4% and it took 3.5 us to come back within 1%. The four sign-off corners lock at codes 20 to 24
and 55, where the dip stayed near 1%, so the wake row held there.

The filter now runs at each trial's code during the search, switched on the same clock edge as the
replica, and takes the result with lock, at most one code below the last trial's. The filter's DAC then
kicks the gate line as each trial starts, on top of the replica's own step. The kick has not quite settled
when the threshold is stored and the window opens, and it moves a trial by up to about 0.03% per code of
the filter's step, against the direction of the step. At tt the trial after the 16-code step reads 0.35%
faster than with the filter held at code 32, the trial after the 8-code step 0.24% slower, and the last
two trials differ by 0.05% and 0.02% (``calibrated``, runs R59 and R61).
A code boundary that the third trial tests (a multiple of eight) so moves by about a fifth of a code,
within the comparator's share of the f0 budget. The four sign-off corners and both ff corners at -40 C
lock at the same codes as before. Four of the 8 mismatch samples at tt lock one code higher, each closer
to 250 kHz, and the lowest sample is now 247.1 kHz in place of 246.0 kHz. The replica runs about 1% faster
than the filter at the same code, and the kick at the third trial offsets part of that. At tt, 1.62 V and -40 C, where the trial at code 12 lay 0.2% under the
threshold, the lock moved from code 12 and 252.1 kHz to code 11 and 247.9 kHz. At slow_hot the wake bench
locks at code 56, one above the calibration bench, whose last trial at code 55 lay 0.05% under the
threshold, so the wake bench's current after lock and common-mode error there are read at code 56 (R63).
Every corner now settles as lock rises, 12.58 us after enable (R59).

The first form of the fix moved the filter to each trial's code as the replica's hold began, 62.5 ns
before the strobe, so that the kick would land after the threshold was stored and the inputs parked. The
kick moved the threshold taps by up to 1.3% at the strobe and the comparator's calls with them: fast
locked at code 24 and 253.6 kHz, and slow at code 19 and 246.8 kHz (run R60). It was dropped.

The model's noise record reads only the code at lock, which the change leaves as it was, and its output at
fast is the same to the last digit on both forms of the sequencer (R61).
