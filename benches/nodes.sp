cobtune capacitance of the integrating nodes
.include ../cells/biquad.spice
.include ../cells/calibrator.spice
.include ../cells/bias.spice

.param code=32
vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* filter with its inputs at vcm and the ADC capacitors at the output
xfilter vcm vcm outp outn vcm vgate vcasp pd pdb b0 b1 b2 b3 b4 b5 vdda 0 biquad
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* replica held in its phase-A integrate state, inputs parked so that its operating point is defined
vlow low 0 0
vhigh high 0 {vdd}
xcal vcm vgate vcasp b0 b1 b2 b3 b4 b5 low high low high high low low high low high high low low high low cmp pd pdb pd pdb vdda 0 calibrator

* differential current injection into each pair of nodes in turn
i1 xfilter.n1n xfilter.n1p dc 0 ac 0
i2 outn outp dc 0 ac 0
i3 xcal.cn xcal.cp dc 0 ac 0

.control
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
let cside = 2e12*imag(1n/vd)/(2*pi*5meg)
set c$k = "$&cside"
end
let c_node1_pf = $c1
let c_node2_pf = $c2
let c_replica_pf = $c3
echo "c_node1_pf = $&c_node1_pf"
echo "c_node2_pf = $&c_node2_pf"
echo "c_replica_pf = $&c_replica_pf"
.endc
.end
