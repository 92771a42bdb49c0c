* cobtune dummy input pair
.subckt dummy_pair inp inn vgate vdda vssa fingers=7

* pair matched to a transconductor's input fingers
Xpair1 vdda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w={fingers} l=20 nf={fingers} ad={0.29*fingers} as={0.29*fingers} pd={2.58*fingers} ps={2.58*fingers}
Xpair2 vdda inn tail vssa sky130_fd_pr__nfet_01v8_lvt w={fingers} l=20 nf={fingers} ad={0.29*fingers} as={0.29*fingers} pd={2.58*fingers} ps={2.58*fingers}

* tail at the mid-code current density
* 10.6 units a finger, near the tt lock point (code 25 carries 12), since the gate capacitance hardly depends on it
Xtail tail vgate vssa vssa sky130_fd_pr__nfet_01v8 w={10.6*fingers} l=4 nf={floor(10.6*fingers+0.5)} ad={3.07*fingers} as={3.07*fingers} pd={27.4*fingers} ps={27.4*fingers}

.ends dummy_pair
