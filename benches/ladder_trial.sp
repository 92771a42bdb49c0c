cobtune ladder trial at the drawn ladder's taps
.include ../cells/ladder.spice
.include ../cells/tgate.spice

.param cycle=62.5n
.param trial={22*cycle}
.param edge=1n

* Supplies and gate line
vdd vdd 0 {vdd}
iref vdd vgate 2u
rref vdd vgate 50meg
XD vgate vgate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2

* Common-mode reference
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k

* Ladder under test
XL sp sn sc thp thn vcm vgate vdd 0 ladder

* Sequencer's controls, one trial repeated
* ina on cycles 3 to 10, inb on 12 to 19, hold whenever neither is, strobe on cycle 21
vina ina 0 pwl(0 0 {3*cycle} 0 {3*cycle+edge} {vdd} {11*cycle} {vdd} {11*cycle+edge} 0 {trial} 0) r=0
vinab inab 0 pwl(0 {vdd} {3*cycle} {vdd} {3*cycle+edge} 0 {11*cycle} 0 {11*cycle+edge} {vdd} {trial} {vdd}) r=0
vinb inb 0 pwl(0 0 {12*cycle} 0 {12*cycle+edge} {vdd} {20*cycle} {vdd} {20*cycle+edge} 0 {trial} 0) r=0
vinbb inbb 0 pwl(0 {vdd} {12*cycle} {vdd} {12*cycle+edge} 0 {20*cycle} 0 {20*cycle+edge} {vdd} {trial} {vdd}) r=0
vhold hold 0 pwl(0 {vdd} {3*cycle} {vdd} {3*cycle+edge} 0 {11*cycle} 0 {11*cycle+edge} {vdd}
+ {12*cycle} {vdd} {12*cycle+edge} 0 {20*cycle} 0 {20*cycle+edge} {vdd} {trial} {vdd}) r=0
vholdb holdb 0 pwl(0 0 {3*cycle} 0 {3*cycle+edge} {vdd} {11*cycle} {vdd} {11*cycle+edge} 0
+ {12*cycle} 0 {12*cycle+edge} {vdd} {20*cycle} {vdd} {20*cycle+edge} 0 {trial} 0) r=0
vstrobe strobe 0 pwl(0 0 {21*cycle} 0 {21*cycle+edge} {vdd} {trial-edge} {vdd} {trial} 0) r=0

* Input chopper and hold switches, as in the calibrator
Xinap sp rip ina inab vdd 0 tgate
Xinan sn rin ina inab vdd 0 tgate
Xinbp sp rin inb inbb vdd 0 tgate
Xinbn sn rip inb inbb vdd 0 tgate
Xholdp sc rip hold holdb vdd 0 tgate
Xholdn sc rin hold holdb vdd 0 tgate
Cw_rip rip 0 10f
Cw_rin rin 0 10f

* Replica's input pair, about 1.2 uA a side, drains on the held outputs
Xpair1 vcmsrc rip tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
Xpair2 vcmsrc rin tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
itail tail 0 2.4u

* Comparator input capacitors, preamp side held at its auto-zero level
XCIP prep thp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCIN pren thn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
rprep prep vcmsrc 100meg
rpren pren vcmsrc 100meg

.control
save sp sn thp thn strobe
echo "ladder trial: running three trials"
tran 0.05n 4125n 0 0.5n

* Read the last trial
echo "ladder trial: reading the last trial"
let cycle = 62.5e-9
let start = 2*22*cycle
let a_from = start + 3*cycle
let a_to = start + 11*cycle
let b_from = start + 12*cycle
let b_to = start + 20*cycle
let dstep = v(sp) - v(sn)
let dthreshold = v(thp) - v(thn)
meas tran step_a avg dstep from=$&a_from to=$&a_to
meas tran step_b avg dstep from=$&b_from to=$&b_to
meas tran tstrobe when v(strobe)=0.5 rise=last
meas tran threshold find dthreshold at=$&tstrobe

* Ratio against pi/2
let step = (step_a + step_b)/2
let ratio = threshold/step
let ratio_error_pct = 100*(ratio/(pi/2) - 1)
let step_mv = step*1e3
let threshold_mv = threshold*1e3
echo "step_mv = $&step_mv"
echo "threshold_mv = $&threshold_mv"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
