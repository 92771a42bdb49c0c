cobtune drawn integrator CMFB loop opened at its sense inputs
.include ../cells/bias.spice
.include ../cells/integrator.spice
.include ../cells/dummy_pair.spice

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

* drawn integrator, inputs at the common mode and outputs on its own capacitors
xdut vcm vcm outp outn outp outn sp sn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 integrator

* balance capacitors, 2 pF a side
xbalp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xbalp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xbaln1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xbaln2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* next stage's input and its dummy pair
* the next stage's outputs sit on a held common-mode node, so only its input loads the loop
* its transconductor comes in through the integrator's include
xnext outp outn ahead ahead ahead ahead vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 transconductor
vahead ahead 0 0.9
xdummy outp outn vgate vdda 0 dummy_pair fingers=7

* loop break at the sense inputs, common-mode drive
lbrkp outp sp 1t
lbrkn outn sn 1t
cinjp cminj sp 1t
cinjn cminj sn 1t
vcminj cminj 0 dc 0 ac 1

.control
set wr_singlescale
save outp outn sp sn
foreach setting 0 32 63
  alterparam code=$setting
  reset
  ac dec 20 10 10g
  let loop = -(v(outp) + v(outn))/(v(sp) + v(sn))
  wrdata loop_c{$setting}.txt loop
end
.endc
.end
