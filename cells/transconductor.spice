* cobtune transconductor
.subckt transconductor inp inn outp outn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa

* input pair
* long L puts the pair near 0.2 V overdrive, so gm is 9 to 10 uS at 1 to 1.2 uA a side
Xpair1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
Xpair2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=20 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9

* tail DAC, fixed part and half unit
* A unit is w=1.325 l=4, 1.9% above the reference diode's finger of w=1.3, so that every corner and crossing
* locks at least four codes from either end.
Xfix tail vdda fixd vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=20 ad=2.9 as=2.9 pd=25.8 ps=25.8
Xfixu fixd vgate vssa vssa sky130_fd_pr__nfet_01v8 w=26.5 l=4 nf=20 ad=7.685 as=7.685 pd=64.6 ps=64.6
Xhalf1 tail vdda half1d vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhalf1u half1d vgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=4 nf=1 ad=0.1921 as=0.1921 pd=1.905 ps=1.905
* full high gives the filter's 21 units, low the replica's 20.5
Xhalf2 tail full half2d vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhalf2u half2d vgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=4 nf=1 ad=0.1921 as=0.1921 pd=1.905 ps=1.905

* tail DAC, switched bits
* switch width follows the bit weight, so every unit sees the same drop
Xs0 tail b0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xu0 d0 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.325 l=4 nf=1 ad=0.3842 as=0.3842 pd=3.23 ps=3.23
Xs1 tail b1 d1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xu1 d1 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=2.65 l=4 nf=2 ad=0.7685 as=0.7685 pd=6.46 ps=6.46
Xs2 tail b2 d2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
Xu2 d2 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=5.3 l=4 nf=4 ad=1.537 as=1.537 pd=12.92 ps=12.92
Xs3 tail b3 d3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
Xu3 d3 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=10.6 l=4 nf=8 ad=3.074 as=3.074 pd=25.84 ps=25.84
Xs4 tail b4 d4 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
Xu4 d4 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=21.2 l=4 nf=16 ad=6.148 as=6.148 pd=51.68 ps=51.68
Xs5 tail b5 d5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56
Xu5 d5 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=42.4 l=4 nf=32 ad=12.296 as=12.296 pd=103.36 ps=103.36

* cascoded PMOS loads
* W/L of 1 keeps the loads out of triode at code 63 and the slow corner, gm still below the pair's
Xload1 loadn vpl vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xload2 loadp vpl vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
Xcas1 outn vcasp loadn vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xcas2 outp vcasp loadp vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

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
Xerrtail errs vpe vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xdiode1 errn errn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xdiode2 errr errr vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* load gate from the sensed side
* the error amplifier steers a copy of the tail, so the loads follow the code and the loop only trims the residue
Xmirror vpl errn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* cascoded like the loads, so the reference sees their Vsd
Xcasref vpl vcasp loadr vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
Xloadref loadr vpl vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32

* error amplifier tail, a DAC copy of the tail
Xtailref vpe vpe vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
* a copy of the pair at vcm holds the copy's units at the tail's Vds
Xpaircopy vpe vcm ctail vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=20 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
Xcfix ctail vdda cfixd vssa sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=21 ad=3.045 as=3.045 pd=27.09 ps=27.09
Xcfixu cfixd vgate vssa vssa sky130_fd_pr__nfet_01v8 w=27.825 l=4 nf=21 ad=8.0693 as=8.0693 pd=67.83 ps=67.83
Xcs0 ctail b0 c0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcu0 c0 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=1.325 l=4 nf=1 ad=0.3842 as=0.3842 pd=3.23 ps=3.23
Xcs1 ctail b1 c1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xcu1 c1 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=2.65 l=4 nf=2 ad=0.7685 as=0.7685 pd=6.46 ps=6.46
Xcs2 ctail b2 c2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
Xcu2 c2 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=5.3 l=4 nf=4 ad=1.537 as=1.537 pd=12.92 ps=12.92
Xcs3 ctail b3 c3 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=12.64 ps=12.64
Xcu3 c3 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=10.6 l=4 nf=8 ad=3.074 as=3.074 pd=25.84 ps=25.84
Xcs4 ctail b4 c4 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
Xcu4 c4 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=21.2 l=4 nf=16 ad=6.148 as=6.148 pd=51.68 ps=51.68
Xcs5 ctail b5 c5 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=32 ad=4.64 as=4.64 pd=50.56 ps=50.56
Xcu5 c5 vgate vssa vssa sky130_fd_pr__nfet_01v8 w=42.4 l=4 nf=32 ad=12.296 as=12.296 pd=103.36 ps=103.36

.ends transconductor
