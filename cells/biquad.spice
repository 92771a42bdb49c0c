* cobtune biquad
.include integrator.spice
.include damping.spice
.include dummy_pair.spice
.include tgate.spice

.subckt biquad inp inn outp outn vcm vgate vcasp pda pdab b0 b1 b2 b3 b4 b5 vdda vssa

* input integrator and its feedback
XintA inp inn n1p n1n n1p n1n n1p n1n vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda vssa integrator
Xgmfb outn outp n1p n1n n1p n1n vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda vssa transconductor

* node 1 balance, 1.8 pF MIM and 7 dummy fingers
* The second unit is trimmed to 18.5 um, which puts node 1 on node 2's extracted capacitance.
Xbalp1 n1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbalp2 n1p vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=18.5
Xbaln1 n1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xbaln2 n1n vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=18.5
Xdummy n1p n1n vgate vdda vssa dummy_pair fingers=7

* output integrator and damping
XintB n1p n1n outp outn outp outn outp outn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda vssa integrator
* 7 fingers against 5 gives Q = 5/7
Xgmq outn outp outp outn outp outn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda vssa damping

* power-down clamps to vcm
Xclamp1p n1p vcm pda pdab vdda vssa tgate
Xclamp1n n1n vcm pda pdab vdda vssa tgate
Xclamp2p outp vcm pda pdab vdda vssa tgate
Xclamp2n outn vcm pda pdab vdda vssa tgate

* wire estimates, node 1 crosses the cell
Cw_n1p n1p vssa 30f
Cw_n1n n1n vssa 30f

.ends biquad
