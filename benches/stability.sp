cobtune feedback loops opened for AC
.include ../cells/bias.spice
.include ../cells/transconductor.spice
.include ../cells/damping.spice
.include ../cells/dummy_pair.spice
.include ../cells/comparator.spice
.include ../cells/ladder.spice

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

* CMFB loop, two transconductors on one loaded output node
* the loop opens between the node and both sense inputs, and the AC drive is common mode
xgm2 vcm vcm np nn sp sn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 transconductor
xgmq nn np np nn sp sn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 damping
xdumfb np nn vgate vdda 0 dummy_pair fingers=5
xcp1 np 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcp2 np 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcp3 np 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcn1 nn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcn2 nn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcn3 nn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
lbrkp np sp 1t
lbrkn nn sn 1t
cinjp cminj sp 1t
cinjn cminj sn 1t
vcminj cminj 0 dc 0 ac 1

* gate-line driver loop, opened between the line and the reference diode's gate
idrv vdda drvref 2u
rdrv vdda drvref 50meg
xdriver drvref line mirror vcm vdda 0 bias_driver
xlineload lineload line 0 0 sky130_fd_pr__nfet_01v8 w=1700 l=4 nf=1700 ad=493 as=493 pd=4386 ps=4386
vlineload lineload 0 0.3
cw_line line 0 2p
lbrkd line mirror 1t
cinjd drvinj mirror 1t
vdrvinj drvinj 0 dc 0 ac 1

* auto-zero loop, the first preamp stage in unity feedback through its own reset switches, held closed
xpre prep pren azp azn pre2p pre2n vdda 0 vgate vdda 0 comparator_autozero
xcinp prep prefar sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcinn pren prefar sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vprefar prefar 0 0.9
xcstp pre2p prelat sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcstn pre2n prelat sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vprelat prelat 0 0.9
lbrkap azp prep 1t
lbrkan azn pren 1t
cinjap prep preinjp 1t
cinjan pren preinjn 1t
vpreinjp preinjp 0 dc 0 ac 0.5
vpreinjn preinjn 0 dc 0 ac -0.5

* ladder centre servo, opened between the centre tap and the buffer's feedback input
xstring lsp lsn lsc lthp lthn vgate 0 ladder_string
xservo vcm lfb lthp vgate vdda 0 ladder_buffer
xlthp lthp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xlthn lthn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xlsp lsp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xlsn lsn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
lbrkl lsc lfb 1t
cinjl lfb linj 1t
vlinj linj 0 dc 0 ac 1

.control
set wr_singlescale
save v(np) v(nn) v(sp) v(sn) v(line) v(mirror) v(azp) v(azn) v(prep) v(pren) v(lsc) v(lfb)

* CMFB loop at the ends and middle of the code range
foreach step 0 32 63
alterparam code=$step
reset
ac dec 20 10 10g
let cmfb = -(v(np) + v(nn))/(v(sp) + v(sn))
wrdata loop_cmfb_c{$step}.txt cmfb
end

* other loops at code 32
alterparam code=32
reset
ac dec 20 10 10g
let driver = -v(line)/v(mirror)
wrdata loop_driver.txt driver
let preamp = -(v(azp) - v(azn))/(v(prep) - v(pren))
wrdata loop_preamp.txt preamp
let ladder = -v(lsc)/v(lfb)
wrdata loop_ladder.txt ladder
.endc
.end
