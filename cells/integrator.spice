* cobtune integrator
.include transconductor.spice

.subckt integrator inp inn outp outn topp topn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vssa trim=1

* transconductor, sensing its own outputs
Xgm inp inn outp outn outp outn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vssa transconductor fingers=5 trim={trim}

* integrating capacitors, 4 pF a side
Xcapp1 topp vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xcapp2 topp vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xcapn1 topn vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xcapn2 topn vssa sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* wire estimates
Cw_outp outp vssa 10f
Cw_outn outn vssa 10f
Cw_topp topp vssa 15f
Cw_topn topn vssa 15f

.ends integrator
