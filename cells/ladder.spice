* Reference ladder

* Centre tap servo
.subckt ladder_buffer vin fb out vgate vdda vssa
* tail, 20 units
XMT tail vgate vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6

* large pair for low offset at the centre tap
XMA mirror fb tail vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMB drive vin tail vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* mirror load
XPA mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB drive mirror vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top source of the string
* wide so that it stays in saturation at the slow corner
XPS out drive vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* Miller compensation
* 0.9 pF so that the phase margin stays near 60 degrees with the comparator's 1 pF on each threshold tap
XCC drive out sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends ladder_buffer

* Resistor string and its sink
.subckt ladder_string sp sn sc thp thn vgate vssa
* bottom sink, 200 units
XNS thn vgate vssa vssa sky130_fd_pr__nfet_01v8 w=200 l=4 nf=200 ad=58 as=58 pd=516 ps=516

* string units, thn at 0 to thp at 22
* wide units for ratio matching
XR01 thn t01 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR02 t01 t02 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR03 t02 t03 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR04 t03 sn vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR05 sn t05 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR06 t05 t06 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR07 t06 t07 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR08 t07 t08 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR09 t08 t09 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR10 t09 t10 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR11 t10 sc vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR12 sc t12 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR13 t12 t13 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR14 t13 t14 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR15 t14 t15 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR16 t15 t16 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR17 t16 t17 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR18 t17 sp vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR19 sp t19 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR20 t19 t20 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR21 t20 t21 vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
XR22 t21 thp vssa sky130_fd_pr__res_high_po w=5.73 l=3.55
.ends ladder_string

* Ladder
.subckt ladder sp sn sc thp thn vcm vgate vdda vssa
XS sp sn sc thp thn vgate vssa ladder_string
XB vcm sc thp vgate vdda vssa ladder_buffer
.ends ladder
