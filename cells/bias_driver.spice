* cobtune gate-line driver
.subckt bias_driver iref line mirror vcm vdda vssa

* reference diode, 31 fingers of w=1.3 l=4 against the DAC units' 1.325
Xref refd mirror vssa vssa sky130_fd_pr__nfet_01v8 w=40.3 l=4 nf=31 ad=11.69 as=11.69 pd=98.58 ps=98.58

* pair copy on the reference drain
* an lvt device at the pair's current density and W/L, gate at vcm, puts the reference at the DAC units' drain voltage
* it is short, so its gate adds no slow pole to the driver loop
Xrefcas iref vcm refd vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* beta helper onto the gate line
* 100 units of helper bias keep the line's pole near 1 MHz under 40 pF of unit gates
Xhelper vdda iref line vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xhelpsink line line vssa vssa sky130_fd_pr__nfet_01v8 w=100 l=4 nf=100 ad=29 as=29 pd=258 ps=258

* series RC on the reference node, for a zero
* without it the two poles leave the loop below zero degrees of margin
Xlag iref lag sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xzero lag vssa vssa sky130_fd_pr__res_high_po w=0.35 l=86

.ends bias_driver
