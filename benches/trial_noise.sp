cobtune noise of one calibration trial
.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/comparator.spice
.include ../cells/transconductor.spice

.param code=27 creplica=7.8p
vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias
vhigh high 0 {vdd}
vlow low 0 0

* Comparator auto-zeroing on the ladder's threshold taps
xladder sp sn sc thp thn vcm vgate vdda 0 ladder
xsample rep_p rep_n thp thn high low strobe cmp vgate vdda 0 comparator
vstrobe strobe 0 0
vrep rep_p 0 0.9 ac 1
vren rep_n 0 0.9
bcap capd 0 v = v(xsample.in1p) - v(xsample.fpp) - v(xsample.in1n) + v(xsample.fpn)

* Preamp deciding, its inputs and the latch's held at their auto-zero level by noiseless resistors
* 1 GOhm on 1 pF puts the hold below 200 Hz, far under the decision's bandwidth.
xdecide in1p in1n fbp fbn out2p out2n low high vgate vdda 0 comparator_autozero
rholdp fbp in1p 1g noisy=0
rholdn fbn in1n 1g noisy=0
xcip in1p farp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcin in1n farn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vfarp farp 0 0.9 ac 1
vfarn farn 0 0.9
xcop out2p lap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcon out2n lan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rholdlp lap latchref 1g noisy=0
rholdln lan latchref 1g noisy=0
vlatchref latchref 0 0.87
xlatch lap lan outa outb low vdda 0 comparator_latch

* Replica transconductor at the trial code, outputs held at vcm
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vinp gin 0 0.9 ac 1
vinn ginn 0 0.9
xgm gin ginn gop gon gop gon vcm vgate vcasp b0 b1 b2 b3 b4 b5 low vdda 0 transconductor
vop gop 0 0.9
von gon 0 0.9
bdiff idiff 0 v = (i(vop) - i(von))*1e6

* kT/C of both replica nodes, left by the reset short
breset resetkt 0 v = sqrt(2*1.380649e-23*(temper + 273.15)/{creplica})*1e6
.csparam creplica={creplica}

.control
op
let reset = v(resetkt)
set reset_uv = "$&reset"

* Threshold sampled when the auto-zero opens
* The charge left on the input capacitors is set by the voltage across them.
noise v(capd) vrep dec 20 1k 10g
setplot noise2
let sampled = onoise_total*1e6
set sampled_uv = "$&sampled"

* Preamp at the decision, referred to its input
* The output storage takes the preamp's noise when it is released, about 30 ns after the auto-zero ends
* at cycle 4, and the latch compares it with the noise at the strobe on cycle 24, so only the difference
* of the two samples counts.
noise v(out2p, out2n) vfarp dec 20 1k 10g
setplot noise3
let gap = 20*62.5n - 30n
let twice = 4*sin(pi*real(frequency)*gap)^2
let out_variance = integ(onoise_spectrum^2*twice)
let out_total = sqrt(out_variance[length(out_variance) - 1])
set out_total = "$&out_total"
ac dec 1 100k 100k
let gain = abs(v(out2p) - v(out2n))
let decision = $out_total/gain*1e6
set preamp_gain = "$&gain"
set decision_uv = "$&decision"

* Replica's output current noise through its window
* The replica integrates its own noise from the short's release on cycle 6 to the strobe on cycle 24, straight
* until the outputs swap as cycle 15 starts, then swapped. The parked cycles 14 and 23 count too.
noise v(idiff) vinp dec 20 1k 100meg
setplot noise5
let straight = 9*62.5n
let whole = 18*62.5n
let omega = 2*pi*real(frequency)
let real_part = 1 - 2*cos(omega*straight) + cos(omega*whole)
let imag_part = 2*sin(omega*straight) - sin(omega*whole)
let weight = (real_part^2 + imag_part^2)/omega^2
let density = (onoise_spectrum*1e-6)^2
let variance = integ(density*weight)
let replica = sqrt(variance[length(variance) - 1])/creplica*1e6
set replica_uv = "$&replica"

let reset_uv = $reset_uv
let sampled_uv = $sampled_uv
let decision_uv = $decision_uv
let preamp_gain = $preamp_gain
let replica_uv = $replica_uv
let total_uv = sqrt(sampled_uv^2 + decision_uv^2 + replica_uv^2 + reset_uv^2)
echo "sampled_uv = $&sampled_uv"
echo "decision_uv = $&decision_uv"
echo "preamp_gain = $&preamp_gain"
echo "replica_uv = $&replica_uv"
echo "reset_uv = $&reset_uv"
echo "total_uv = $&total_uv"
.endc
.end
