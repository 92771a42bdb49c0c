* Comparator trial rig
* The deck that includes this file also gives control_logic, the sequencer's edges as PWL sources.
.include ../cells/control.spice
.include ../cells/tgate.spice

.subckt trial_rig vdda vccd vssa first=1 second=1 vth=0.06 creplica=7.8p

* Gate line and common mode
iref vdda vgate 2u
XD vgate vgate vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2
vvcm vcmsrc vssa 0.9
rvcm vcmsrc vcm 1k

* Sequencer edges through the kit's buffers
Xlogic vssa vccd vssa vssa cmp
+ main0 main1 main2 main3 main4 main5 rep0 rep1 rep2 rep3 rep4 rep5
+ a_az a_rst a_hold a_ina a_inb a_chop a_strobe a_lock a_limit a_sleep
+ vccd vssa control_logic
Xwindow a_az a_rst a_hold a_ina a_inb a_strobe az azb rst rstb hold holdb ina inab inb inbb strobe vccd vssa control_window

* Ladder and the replica's input chopper
Xladder sp sn sc thp thn vcm vgate vdda vssa ladder
Xinap sp rip ina inab vdda vssa tgate
Xinan sn rin ina inab vdda vssa tgate
Xinbp sp rin inb inbb vdda vssa tgate
Xinbn sn rip inb inbb vdda vssa tgate
Xholdp sc rip hold holdb vdda vssa tgate
Xholdn sc rin hold holdb vdda vssa tgate
Cwrip rip vssa 10f
Cwrin rin vssa 10f

* Replica pair gates
* An ideal sink stands in for the mid-code tail, so the gates see the pair's own operating point.
Xpair1 vdda rip tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
Xpair2 vdda rin tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
itail tail vssa 2.2u

* Replica nodes with their reset short
Crp cp vssa {creplica}
Crn cn vssa {creplica}
Xshort cp cn rst rstb vdda vssa tgate size=4

* Hold the nodes' common mode
* The same current goes into both nodes, so the difference is left alone.
bcmp vssa cp i = 20u*(0.9 - (v(cp) + v(cn))/2)
bcmn vssa cn i = 20u*(0.9 - (v(cp) + v(cn))/2)

* Ramp while an input phase is on
* The first trial ends at first times vth and the second at second times vth, over 16 cycles of 62.5 ns.
bramp vssa cp i = (time < {tsecond} ? {first} : {second})*{vth*creplica/(2*16*62.5n)}*(v(ina) + v(inb))/v(vccd)
bramn cn vssa i = (time < {tsecond} ? {first} : {second})*{vth*creplica/(2*16*62.5n)}*(v(ina) + v(inb))/v(vccd)

Xcomparator cp cn thp thn az azb strobe cmp vgate vdda vssa comparator
Cwcmp cmp vssa 5f

.ends trial_rig
