* cobtune transmission gate
.subckt tgate a b on onb vdda vssa

* lvt pair conducts at mid-rail down to the slow corner, about 1 kOhm at 0.9 V
Xn a on b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp a onb b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tgate
