* cobtune transmission gate
.subckt tgate a b on onb vdda vssa size=1

* lvt pair conducts at mid-rail down to the slow corner, about 1 kOhm at 0.9 V and tt for size 1
Xn a on b vssa sky130_fd_pr__nfet_01v8_lvt w={size} l=0.15 nf=1 ad={0.29*size} as={0.29*size} pd={2*(size+0.29)} ps={2*(size+0.29)}
Xp a onb b vdda sky130_fd_pr__pfet_01v8_lvt w={2*size} l=0.35 nf=1 ad={0.58*size} as={0.58*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}

.ends tgate
