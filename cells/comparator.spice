* Auto-zeroed comparator

* Two-stage preamp
.subckt comparator_preamp in1p in1n out1p out1n out2p out2n vgate vdda vssa
* first stage at about four times the current of the second
* Tail, pair width, load conductance and load capacitance all scale together, so the gain and the
* bandwidth stay and the noise at the decision falls. The lower load also lets the inputs' common mode
* settle within a retune slot's wake.
* tail, 40 fingers four units wide, which carry 4.7 times the second stage's 40 narrow fingers
XT1 tail1 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=160 l=4 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2
* pair, six fingers, still small against the 1 pF input capacitors
XM1A out1n in1p tail1 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
XM1B out1p in1n tail1 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
* about 75 kohm, gain near 7
XR1A vdda out1n vssa sky130_fd_pr__res_high_po w=0.35 l=75
XR1B vdda out1p vssa sky130_fd_pr__res_high_po w=0.35 l=75
* about 55 fF, which with the pair's drains keeps the output pole near 25 MHz
XC1A out1n vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1B out1p vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second stage, 40 unit tail
XT2 tail2 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2
XM2A out2n out1p tail2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B out2p out1n tail2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2A vdda out2n vssa sky130_fd_pr__res_high_po w=0.35 l=300
XR2B vdda out2p vssa sky130_fd_pr__res_high_po w=0.35 l=300
.ends comparator_preamp

* Preamp with its auto-zero switches
* The switches return the first stage's outputs on fbp and fbn, which the comparator joins to the inputs,
* so that a bench can open the same loop for AC.
.subckt comparator_autozero in1p in1n fbp fbn out2p out2n az azb vgate vdda vssa
* minimum size for low charge
XZPN fbp az out1n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZPP fbp azb out1n vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZNN fbn az out1p vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZNP fbn azb out1p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRE in1p in1n out1p out1n out2p out2n vgate vdda vssa comparator_preamp
.ends comparator_autozero

* StrongARM latch
.subckt comparator_latch inp inn outa outb strobe vdda vssa
XTAIL tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair of four fingers at l=1, four times the area of w=4 l=0.5
* Its offset, divided by the preamp gain of about 29, was the largest random term of the trip point, about
* 0.19 mV rms. The larger area halves it, and the gate adds little to the storage capacitors' load while
* the latch precharges.
XIA xa inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XIB xb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* cross-coupled pairs
XNA outa outb xa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB outb outa xb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA outa outb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB outb outa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while strobe is low
XRA outa strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB outb strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXA xa strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXB xb strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_latch

* NOR gate
.subckt comparator_nor a b y vdda vssa
XPA mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPB y b mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNA y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator_nor

* Inverter
.subckt comparator_inv a y vdda vssa
XP y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends comparator_inv

* Clock driver
* Four times the inverter, because each stage of the store and sample chain drives 70 to 90 fF of wiring
* in the layout, and a slow sample edge leaves the far plates short of the taps.
.subckt comparator_driver a y vdda vssa
XP y a vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.974 as=0.974 pd=7.88 ps=7.88
XN y a vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.487 as=0.487 pd=4.52 ps=4.52
.ends comparator_driver

* Comparator
.subckt comparator rep_p rep_n thp thn az azb strobe cmp vgate vdda vssa
* Delay the release of the output storage
* The preamp needs about 30 ns to carry the first-stage switch charge to its output, so the
* falling edge is slowed by an RC while the rising edge stays fast. A resistor sets the delay
* because a mirror from vgate would kick the gate line.
XDP late azb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN slow azb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 200 kohm
XDR late slow vssa sky130_fd_pr__res_high_po w=0.35 l=200
* gate as delay capacitor, about 0.2 pF
XDC vssa late vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI1 late storeb vdda vssa comparator_driver
XI2 storeb store vdda vssa comparator_driver
XI3 store sampleb vdda vssa comparator_driver
XI4 sampleb sample vdda vssa comparator_driver

* Far plates, threshold while sampling, replica after
* The threshold must settle on the 1 pF input capacitors within the auto-zero's four cycles. The PMOS are lvt
* because the standard PMOS at mid-supply is about 800 kohm at the slow corner when cold, which is an 800 ns
* time constant. The lvt pair at w=2 is about 12 kohm there.
XFTPN fpp sample thp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFTPP fpp sampleb thp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFTNN fpn sample thn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFTNP fpn sampleb thn vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFRPN fpp sampleb rep_p vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFRPP fpp sample rep_p vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFRNN fpn sampleb rep_n vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFRNP fpn sample rep_n vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Input capacitors, bottom plate on the far side
XCIP in1p fpp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCIN in1n fpn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Auto-zeroed preamp, its loop closed here
XAZ in1p in1n in1p in1n out2p out2n az azb vgate vdda vssa comparator_autozero

* Output storage capacitors
XCOP out2p lap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCON out2n lan sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Latch inputs held at thn until the late release
* lvt NMOS, since the PMOS barely conducts at 0.87 V when cold
XOPN lap store thn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP lap storeb thn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONN lan store thn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP lan storeb thn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

XSA lap lan outa outb strobe vdda vssa comparator_latch

* Buffer the latch outputs
* Inverters keep the state of the set-reset latch from loading outa and outb unevenly,
* which would give the StrongARM a hysteresis.
XIA outa seta vdda vssa comparator_inv
XIB outb setb vdda vssa comparator_inv

* Set-reset latch, seta high sets
XNQ setb qb q vdda vssa comparator_nor
XNQB seta q qb vdda vssa comparator_nor
* dummy load matching the output inverter
XIQ q qdummy vdda vssa comparator_inv
XIO qb cmp vdda vssa comparator_inv
.ends comparator
