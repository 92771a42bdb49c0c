* cobtune integrator
.include transconductor.spice

.subckt integrator inp inn outp outn topp topn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa

* transconductor
* CMFB sense on its own ports, so a bench can open the loop of the drawn cell
Xgm inp inn outp outn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa transconductor

* integrating capacitors, 4 pF a side
* 22.4 um units, under the 30 um that the kit's generator draws, cross-coupled in the layout
Xcapp1 topp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapp2 topp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapp3 topp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapp4 topp vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapn1 topn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapn2 topn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapn3 topn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcapn4 topn vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends integrator
