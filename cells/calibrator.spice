* cobtune calibrator
.include integrator.spice
.include dummy_pair.spice
.include ladder.spice
.include comparator.spice
.include tgate.spice

.subckt calibrator vcm vgate vcasp r0 r1 r2 r3 r4 r5 az azb rst rstb hold holdb ina inab inb inbb choa choab chob chobb strobe cmp pda pdab sleep sleepb vdda vssa

* own gate line for the ladder, the comparator and the dummy pair
Xbias vgate vcal sleep vdda vssa calibrator_bias

* step and threshold taps
Xladder sp sn sc thp thn vcm vcal vddl vssa ladder

* cut the ladder's supply while it sleeps
* Its servo's gate node floats once the line is down, and the string's top source would go on feeding the
* centre tap's clamp, and vcm behind it. A standard-threshold switch, because an lvt one leaks about
* 0.3 uA in power-down at the fast corner.
Xladderon vddl sleep vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=73.28 ps=73.28

* hold the centre tap at vcm while the ladder sleeps, so that the parked inputs stay defined
Xparksc sc vcm sleep sleepb vdda vssa tgate

* input chopper
Xinap sp rip ina inab vdda vssa tgate
Xinan sn rin ina inab vdda vssa tgate
Xinbp sp rin inb inbb vdda vssa tgate
Xinbn sn rip inb inbb vdda vssa tgate
* park both inputs on the centre tap outside the window
Xholdp sc rip hold holdb vdda vssa tgate
Xholdn sc rin hold holdb vdda vssa tgate

* replica integrator
* full low leaves half a unit out of the fixed part, so the bisection floor is the nearest code of the filter
Xreplica rip rin rop ron cp cn rop ron vcm vgate vcasp r0 r1 r2 r3 r4 r5 vssa vdda vssa integrator

* output chopper
Xoutap rop cp choa choab vdda vssa tgate
Xoutan ron cn choa choab vdda vssa tgate
Xoutbp rop cn chob chobb vdda vssa tgate
Xoutbn ron cp chob chobb vdda vssa tgate

* balance to the filter's nodes, 1.8 pF and 12 dummy fingers
* The second unit is trimmed to 17.6 um, which puts the replica on the geometric mean of the filter's two
* nodes. The comparator's first-stage pair loads the replica through the input capacitors by about 70 fF.
Xbalp1 cp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbalp2 cp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=17.6
Xbaln1 cn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbaln2 cn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=17.6
Xdummy cp cn vcal vdda vssa dummy_pair fingers=12

* reset short
* four times the unit switch, so two reset cycles are ten time constants at the slow corner
Xshort cp cn rst rstb vdda vssa tgate size=4

* power-down clamps to vcm
* Only in power-down, because while the replica is biased its own CMFB holds the shorted nodes near vcm,
* and a clamp would trade its residue for current through the vcm pin.
Xclampp cp vcm pda pdab vdda vssa tgate
Xclampn cn vcm pda pdab vdda vssa tgate

* comparator against the threshold taps
Xcomparator cp cn thp thn az azb strobe cmp vcal vdda vssa comparator

* wire estimates
Cw_cp cp vssa 30f
Cw_cn cn vssa 30f
Cw_rip rip vssa 10f
Cw_rin rin vssa 10f

.ends calibrator
