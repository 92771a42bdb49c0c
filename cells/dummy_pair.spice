* cobtune dummy input pair
.subckt dummy_pair inp inn vgate vdda vssa fingers=7

* pair matched to a transconductor's input fingers
Xpair1 vdda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w={fingers} l=20 nf={fingers} ad={0.29*fingers} as={0.29*fingers} pd={2.58*fingers} ps={2.58*fingers}
Xpair2 vdda inn tail vssa sky130_fd_pr__nfet_01v8_lvt w={fingers} l=20 nf={fingers} ad={0.29*fingers} as={0.29*fingers} pd={2.58*fingers} ps={2.58*fingers}

* tail at the mid-code current density
* 8.4 units a finger is code 21, near the lock point at every corner
Xtail tail vgate vssa vssa sky130_fd_pr__nfet_01v8 w={8.4*fingers} l=4 nf={floor(8.4*fingers+0.5)} ad={2.44*fingers} as={2.44*fingers} pd={21.7*fingers} ps={21.7*fingers}

.ends dummy_pair
