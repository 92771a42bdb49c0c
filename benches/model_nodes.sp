cobtune node capacitances and step for the real-number model
.include ../cells/biquad.spice
.include ../cells/calibrator.spice
.include ../cells/bias.spice

vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias

* code 32
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}

* ladder for the step
xladder sp sn sc thp thn vcm vgate vdda 0 ladder
xspload sp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsnload sn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* filter and replica for the node capacitances, at code 32
xfilter vcm vcm outp outn vcm vgate vcasp pd pdb b0 b1 b2 b3 b4 b5 vdda 0 biquad
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vlow low 0 0
vhigh high 0 {vdd}
xcal vcm vgate vcasp b0 b1 b2 b3 b4 b5 low high high low low high low high high low low high low cmp pd pdb vdda 0 calibrator
i1 xfilter.n1n xfilter.n1p dc 0 ac 0
i2 outn outp dc 0 ac 0
i3 xcal.cn xcal.cp dc 0 ac 0

.control
* Measure the step
op
let step = v(sp) - v(sn)
set v_step = "$&step"
echo "figure v_step 0 $v_step"

* Measure the node capacitances at code 32
foreach k 1 2 3
alter i1 acmag = 0
alter i2 acmag = 0
alter i3 acmag = 0
alter i$k acmag = 1n
ac lin 1 5meg 5meg
if $k eq 1
let vd = v(xfilter.n1p) - v(xfilter.n1n)
end
if $k eq 2
let vd = v(outp) - v(outn)
end
if $k eq 3
let vd = v(xcal.cp) - v(xcal.cn)
end
let cside = 2*imag(1n/vd)/(2*pi*5meg)
set c$k = "$&cside"
end
alter i3 acmag = 0
echo "figure c_node1 0 $c1"
echo "figure c_node2 0 $c2"
echo "figure c_rep 0 $c3"

.endc
.end
