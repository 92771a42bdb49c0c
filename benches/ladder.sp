ladder bench

.include ../cells/ladder.spice

* Supplies and gate line
vdd vdd 0 {vdd}
vladder vdda 0 {vdd}
iref vdd vgate 2u
rref vdd vgate 50meg
XD vgate vgate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2

* Common-mode reference
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k

* Ladder under test
XL sp sn sc thp thn vcm vgate vdda 0 ladder

* Comparator input capacitors on the threshold taps
cthp thp 0 100f
cthn thn 0 100f

* Replica gates behind the chopper, swapped at 100 ns
vchop chop 0 pulse(0 1 100n 1n 1n 1u 2u)
vchopb chopb 0 pulse(1 0 100n 1n 1n 1u 2u)
sap sp loada chopb 0 swon
san sn loada chop 0 swon
sbp sp loadb chop 0 swon
sbn sn loadb chopb 0 swon
.model swon sw vt=0.5 vh=0 ron=1k roff=1e12
cloada loada 0 0.5p
cloadb loadb 0 0.5p

* Loop opened for AC at the buffer input
XS2 sp2 sn2 sc2 thp2 thn2 vgate 0 ladder_string
XB2 vcm fb2 thp2 vgate vdd 0 ladder_buffer
lbreak sc2 fb2 1k
cbreak fb2 inject 1
vinject inject 0 dc 0 ac 1
cthp2 thp2 0 100f
cthn2 thn2 0 100f
cloadp2 sp2 0 0.5p
cloadn2 sn2 0 0.5p

* Integrate by Gear, because the trapezoidal rule rings on the loop break's 1 kH choke at ff and -40 C
* and the transient stalls at its first steps
.options method=gear

.control
set wr_singlescale
echo "ladder bench: transient"
tran 0.05n 400n
let dstep = v(sp)-v(sn)
let dthr = v(thp)-v(thn)
let dcen = v(sc)-v(vcm)
let dload = v(loada)-v(loadb)
meas tran vstep find dstep at=95n
meas tran vthr find dthr at=95n
meas tran vcen find dcen at=95n
meas tran iavg avg i(vladder) from=20n to=95n
let final = -vstep
let tol = 0.01*vstep
let settle_error = abs(dload - final)
meas tran tlast when settle_error=$&tol cross=last
meas tran loss integ dload from=100n to=400n
let step_mv = vstep*1e3
let threshold_mv = vthr*1e3
let ratio = vthr/vstep
let center_error_mv = vcen*1e3
let settle_ns = (tlast-101n)*1e9
let swap_loss_pct = 100*(loss+vstep*300n)/(vstep*1u)
let iladder_ua = -iavg*1e6
echo "step_mv = $&step_mv"
echo "threshold_mv = $&threshold_mv"
echo "ratio = $&ratio"
echo "center_error_mv = $&center_error_mv"
echo "settle_ns = $&settle_ns"
echo "swap_loss_pct = $&swap_loss_pct"
echo "iladder_ua = $&iladder_ua"

echo "ladder bench: buffer loop gain"
ac dec 20 1k 1g
let gain = -v(sc2)/v(fb2)
let gmag = abs(gain)
let gph = 180/pi*cph(gain)
meas ac funity when gmag=1 fall=1
meas ac phunity find gph at=funity
let buffer_pm_deg = 180 + phunity
let buffer_dc_db = db(gmag[0])
echo "buffer_dc_db = $&buffer_dc_db"
echo "buffer_pm_deg = $&buffer_pm_deg"
.endc
.end
