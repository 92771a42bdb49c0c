* cobtune damping transconductor
.subckt damping inp inn outp outn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa

* input pair
* long L puts the pair near 0.2 V overdrive
Xpair1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=20 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06
Xpair2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=20 nf=7 ad=2.03 as=2.03 pd=18.06 ps=18.06

* tail DAC, fixed part and half unit
* Every device but the switches and the CMFB's pair is 7/5 of the transconductor's, so that the tail keeps
* the pair's current density and gm_q over gm_fb sets Q at 7/5.
Xfix tail vdda fixd vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=20 ad=4.06 as=4.06 pd=36.12 ps=36.12
Xfixu fixd vgate vssa vssa sky130_fd_pr__nfet_01v8 w=37.1 l=4 nf=20 ad=10.759 as=10.759 pd=85.8 ps=85.8
Xhalf1 tail vdda half1d vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhalf1u half1d vgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.925 l=4 nf=1 ad=0.269 as=0.269 pd=2.435 ps=2.435
* full high gives the filter's 21 units, low the replica's 20.5
Xhalf2 tail full half2d vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhalf2u half2d vgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.925 l=4 nf=1 ad=0.269 as=0.269 pd=2.435 ps=2.435

* tail DAC, switched bits
* switch width follows the bit weight, so every unit sees the same drop
Xs0 tail b0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu0 d0 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.855 l=4 nf=1 ad=0.538 as=0.538 pd=4.29 ps=4.29
Xs1 tail b1 d1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xu1 d1 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=3.71 l=4 nf=2 ad=1.0759 as=1.0759 pd=8.58 ps=8.58
Xs2 tail b2 d2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
Xu2 d2 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=7.42 l=4 nf=4 ad=2.1518 as=2.1518 pd=17.16 ps=17.16
Xs3 tail b3 d3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
Xu3 d3 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=14.84 l=4 nf=8 ad=4.3036 as=4.3036 pd=34.32 ps=34.32
Xs4 tail b4 d4 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
Xu4 d4 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=29.68 l=4 nf=16 ad=8.6072 as=8.6072 pd=68.64 ps=68.64
Xs5 tail b5 d5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56
Xu5 d5 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=59.36 l=4 nf=32 ad=17.2144 as=17.2144 pd=137.28 ps=137.28

* cascoded PMOS loads
* W/L of 1 keeps the loads out of triode at code 63 and the slow corner, gm still below the pair's
Xload1 loadn vpl vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=8 nf=2 ad=3.248 as=3.248 pd=25.648 ps=25.648
Xload2 loadp vpl vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=8 nf=2 ad=3.248 as=3.248 pd=25.648 ps=25.648
Xcas1 outn vcasp loadn vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.624 as=1.624 pd=14.448 ps=14.448
Xcas2 outp vcasp loadp vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.624 as=1.624 pd=14.448 ps=14.448

* common-mode sense followers
* the sense resistors hang from followers, so the integrating node sees no 1/R
Xfol1 vdda sensep folp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfol2 vdda sensen foln vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfol3 vdda vcm folr vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink1 folp vgate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
Xsink2 foln vgate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
Xsink3 folr vgate vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
* 400 kOhm each, so the differential swing draws under a quarter of the follower bias
Xsense1 folp cms vssa sky130_fd_pr__res_high_po w=0.35 l=420
Xsense2 foln cms vssa sky130_fd_pr__res_high_po w=0.35 l=420

* error amplifier
* lvt pair in its own well, so it works from the followers' low level at the slow corner
Xerr1 errn cms errs errs sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xerr2 errr folr errs errs sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
* lvt mirror, so the copy leg below its diode keeps its headroom at 1.62 V and -40 C
Xerrtail errs vpe vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=4 nf=2 ad=1.624 as=1.624 pd=14.448 ps=14.448
Xdiode1 errn errn vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=2 ad=0.812 as=0.812 pd=7.224 ps=7.224
Xdiode2 errr errr vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=2 ad=0.812 as=0.812 pd=7.224 ps=7.224

* load gate from the sensed side
* the error amplifier steers a copy of the tail, so the loads follow the code and the loop only trims the residue
Xmirror vpl errn vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=2 ad=0.812 as=0.812 pd=7.224 ps=7.224
* cascoded like the loads, so the reference sees their Vsd
Xcasref vpl vcasp loadr vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1 nf=2 ad=1.624 as=1.624 pd=14.448 ps=14.448
Xloadref loadr vpl vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=8 nf=2 ad=3.248 as=3.248 pd=25.648 ps=25.648

* error amplifier tail, a DAC copy of the tail
Xtailref vpe vpe vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.6 l=4 nf=2 ad=1.624 as=1.624 pd=14.448 ps=14.448
* a copy of the pair at vcm holds the copy's units at the tail's Vds
Xpaircopy vpe vcm ctail vssa sky130_fd_pr__nfet_01v8_lvt w=14 l=20 nf=14 ad=4.06 as=4.06 pd=36.12 ps=36.12
Xcfix ctail vdda cfixd vssa sky130_fd_pr__nfet_01v8 w=14.7 l=0.15 nf=21 ad=4.263 as=4.263 pd=37.926 ps=37.926
Xcfixu cfixd vgate vssa vssa sky130_fd_pr__nfet_01v8 w=38.955 l=4 nf=21 ad=11.297 as=11.297 pd=90.09 ps=90.09
Xcs0 ctail b0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcu0 c0 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.855 l=4 nf=1 ad=0.538 as=0.538 pd=4.29 ps=4.29
Xcs1 ctail b1 c1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xcu1 c1 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=3.71 l=4 nf=2 ad=1.0759 as=1.0759 pd=8.58 ps=8.58
Xcs2 ctail b2 c2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
Xcu2 c2 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=7.42 l=4 nf=4 ad=2.1518 as=2.1518 pd=17.16 ps=17.16
Xcs3 ctail b3 c3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
Xcu3 c3 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=14.84 l=4 nf=8 ad=4.3036 as=4.3036 pd=34.32 ps=34.32
Xcs4 ctail b4 c4 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
Xcu4 c4 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=29.68 l=4 nf=16 ad=8.6072 as=8.6072 pd=68.64 ps=68.64
Xcs5 ctail b5 c5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56
Xcu5 c5 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=59.36 l=4 nf=32 ad=17.2144 as=17.2144 pd=137.28 ps=137.28

.ends damping
