cobtune node responses and step for the real-number model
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

* filter driven at its input, and the replica, at code 32
vfinp finp 0 dc 0.9 ac 0
vfinn finn 0 dc 0.9 ac 0
xfilter finp finn outp outn vcm vgate vcasp pd pdb b0 b1 b2 b3 b4 b5 vdda 0 biquad
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vlow low 0 0
vhigh high 0 {vdd}
xcal vcm vgate vcasp b0 b1 b2 b3 b4 b5 low high low high high low low high low high choa choab low high low cmp pd pdb pd pdb vdda 0 calibrator
i3 xcal.cn xcal.cp dc 0 ac 0
i4 xcal.ron xcal.rop dc 0 ac 0
vchoa choa 0 {vdd}
vchoab choab 0 0

.control
* Measure the step at the calibrator's own ladder, which runs on the calibrator's line
op
let step = v(xcal.sp) - v(xcal.sn)
set v_step = "$&step"
echo "figure v_step 0 $v_step"
let supply = v(high)
set supply = "$&supply"

* Print both filter nodes against the input at 250 kHz
* The model solves each node's current balance for its capacitance at the filter's own frequency.
alter vfinp acmag = 0.5
alter vfinn acmag = -0.5
ac lin 1 250k 250k
let v1 = v(xfilter.n1p) - v(xfilter.n1n)
let v2 = v(outp) - v(outn)
let part = real(v1)
echo "figure v1_re 0 $&part"
let part = imag(v1)
echo "figure v1_im 0 $&part"
let part = real(v2)
echo "figure v2_re 0 $&part"
let part = imag(v2)
echo "figure v2_im 0 $&part"
alter vfinp acmag = 0
alter vfinn acmag = 0

* Measure the replica's capacitance at 250 kHz, where its transconductor adds only its output conductance
alter i3 acmag = 1n
ac lin 1 250k 250k
let vd = v(xcal.cp) - v(xcal.cn)
let cside = 2*imag(1n/vd)/(2*pi*250k)
echo "figure c_rep 0 $&cside"
alter i3 acmag = 0

* Measure the replica's own output nodes with the output chopper open, for the charge they swap
alter vchoa dc = 0
alter vchoab dc = $supply
alter i4 acmag = 1n
ac lin 1 250k 250k
let vd = v(xcal.rop) - v(xcal.ron)
let cside = 2*imag(1n/vd)/(2*pi*250k)
echo "figure c_swap 0 $&cside"
.endc
.end
