* cobtune bias
.include bias_driver.spice

.subckt bias iref vgate vcasp vcm pd pdb vdda vssa
Xloop iref vgate vgate vcasp vcm pd pdb vdda vssa bias_loop
.ends bias

* Bias with the driver's loop brought out
* The line and the reference diode's gate are apart here, so that a bench can open the loop with every
* other device of the bias cell in place.
.subckt bias_loop iref line mirror vcasp vcm pd pdb vdda vssa

* reference input switch
* it opens in power-down, so a reference left on finds no path to ground, while the node behind it is clamped
Xisolaten iref pdb irefi vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Standard threshold for the PMOS, because a reference left on pulls the pin to within a few mV of the
* gate, and an lvt device there leaks 0.64 uA into the clamp at the fast corner.
Xisolatep iref pd irefi vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate line driver
Xdriver irefi line mirror vcm vdda vssa bias_driver

* cascode bias
* long L diode sits about 0.25 V below the loads' gate drive
Xcasdiode vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcassink vcasp line vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6

* power-down clamps
Xclampg line pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclampr irefi pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclampc vcasp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_loop

* Calibrator's gate line
* A copy of the filter's line feeds it and runs at all times, so that sleep and wake never switch a unit
* on the filter's line, and so that the mirror's gate stays at its level and the line wakes at full current.
.subckt calibrator_bias vgate vcal sleep vdda vssa
* copy, 16 units of the filter's line, about 1 uA
Xcopy mirror vgate vssa vssa sky130_fd_pr__nfet_01v8 w=20.8 l=4 nf=16 ad=6.032 as=6.032 pd=54.08 ps=54.08

* mirror of eight, its output cut while asleep
* The switch sits in the drain, because in the source its drop degenerated the mirror and left the line
* 11% short at the slow corner.
Xdiode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xsource out mirror vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=4 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
Xawake vcal sleep out vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* line diode, 124 DAC units at four times the filter's reference, so the line charges within a microsecond
Xline vcal vcal vssa vssa sky130_fd_pr__nfet_01v8 w=161.2 l=4 nf=124 ad=46.75 as=46.75 pd=394.4 ps=394.4

* clamp the line while asleep
Xclampl vcal sleep vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate, the line runs to the ladder, the comparator and the dummy pair
Cw_cal vcal vssa 1p
.ends calibrator_bias
