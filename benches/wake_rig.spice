* Wake-up rig, pd falling at tpd with iref and en rising at ten
* The deck that includes this file sets ten, tpd and trefoff, when the reference left on in power-down is
* turned off, and the record ends 20 us after en.
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
* reference on its own supply, left on for the first part of power-down
* Its 2 uA falls off within 0.1 V of its supply, as a real source's would, and the current into the pin is
* measured, so the IP's draw counts what it sinks from the reference.
vrefsup refsup 0 {vdd}
vrefon refon 0 pwl(0 1 {trefoff} 1 {trefoff+2n} 0 {tpd} 0 {tpd+2n} 1)
bref refsup irefout i = 2u*(1 - exp(-max(v(refsup) - v(irefout), 0)/0.02))*v(refon)
viref irefout iref 0
vclk clksrc 0 pulse(0 {vccd} 20n 1n 1n 30.25n 62.5n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vccd})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd} {tpd} {vccd} {tpd+1n} 0)
rpd pdsrc pd 1k

* 100 mV differential DC through 1 kOhm a side
vinp sp 0 0.95
vinn sn 0 0.85
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn outp outn vcm iref clk en pd 0 code0 code1 code2 code3 code4 code5 lock limit vdda 0 vccd 0 cobtune
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* integrating nodes start at the rails, so the clamps must bring them to vcm
.ic v(xdut.xfilter.n1p)=0 v(xdut.xfilter.n1n)={vdd} v(outp)=0 v(outn)={vdd}
.ic v(xdut.xcalibrator.cp)=0 v(xdut.xcalibrator.cn)={vdd}

.csparam trefoff={trefoff}
* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu

.tran 1n {ten+20u} 0 4n

.control
save v(lock) v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd) v(en) v(pd) v(xdut.strobe) i(vdda) i(viref)
save v(xdut.xfilter.n1p) v(xdut.xfilter.n1n) v(xdut.xcalibrator.cp) v(xdut.xcalibrator.cn) i(vcm)
save @m.xdut.xfilter.xdummy.xtail.msky130_fd_pr__nfet_01v8[id]
run

* edges and end of the record
meas tran tpd when v(pd)=0.9 fall=1
meas tran ten when v(en)=0.9 rise=1
let tend = time[length(time) - 1]
let tclamp = tpd - 10n
let tpd_end = tpd - 0.1u
let tlate = tend - 2u
let tfinal = tend - 1u
let tread = tend - 0.1u

* integrating nodes held at vcm by the end of power-down, though they started at the rails
let clamp = abs(v(outp) - 0.9)
let clamp = clamp + abs(v(outn) - 0.9) + abs(v(xdut.xfilter.n1p) - 0.9) + abs(v(xdut.xfilter.n1n) - 0.9)
let clamp = clamp + abs(v(xdut.xcalibrator.cp) - 0.9) + abs(v(xdut.xcalibrator.cn) - 0.9)
let clamp_mv = clamp*1e3
meas tran clamp_sum_mv find clamp_mv at=tclamp

* power-down current with the reference left on, over the last microsecond before it turns off
* The microsecond before that shows whether the reading has settled.
let idraw = -i(vdda) + i(viref)
let tref_last = trefoff - 1u
let tref_before = trefoff - 2u
meas tran ipd_on avg idraw from=tref_last to=trefoff
meas tran ipd_on_before avg idraw from=tref_before to=tref_last
let ipd_iref_on_ua = ipd_on*1e6
let ipd_iref_on_drift_pct = 100*(ipd_on/ipd_on_before - 1)
echo "ipd_iref_on_ua = $&ipd_iref_on_ua"
echo "ipd_iref_on_drift_pct = $&ipd_iref_on_drift_pct"

* power-down current with the reference off
let tpd_start = trefoff + 0.5*(tpd - trefoff)
meas tran ipd_avg avg i(vdda) from=tpd_start to=tpd_end
let ipd_ua = -ipd_avg*1e6
echo "ipd_ua = $&ipd_ua"

* supply current during the search, from the end of the wake phase to lock, after lock, and its peak
* The search is six trials of 25 cycles and the lock cycle.
meas tran tlock when v(lock)=0.9 rise=1
let tsearch = tlock - 151*62.5n
meas tran ical_avg avg i(vdda) from=tsearch to=tlock
meas tran iact_avg avg i(vdda) from=tlate to=tend
meas tran ipeak min i(vdda) from=tpd to=tlock
let ical_ua = -ical_avg*1e6
let iasleep_ua = -iact_avg*1e6
let iactive_ua = max(ical_ua, iasleep_ua)
let ipeak_ua = -ipeak*1e6
echo "ical_ua = $&ical_ua"
echo "iasleep_ua = $&iasleep_ua"
echo "iactive_ua = $&iactive_ua"
echo "ipeak_ua = $&ipeak_ua"

* current drawn from the vcm pin after lock, with the calibrator asleep
meas tran ivcm_avg avg i(vcm) from=tlate to=tend
let ivcm_na = -ivcm_avg*1e9
echo "ivcm_na = $&ivcm_na"

* lock, code and settling of the output
let half = v(vccd)/2
let code = 0
let weight = 1
foreach k 0 1 2 3 4 5
meas tran bitv find v(code$k) at=tread
if bitv gt half[0]
let code = code + weight
end
let weight = 2*weight
end
echo "code = $&code"
let vout = v(outp) - v(outn)
meas tran vfinal avg vout from=tfinal to=tend
let miss = abs(vout/vfinal - 1)
meas tran tout when miss=0.01 fall=last
let settle = tout
if tlock gt tout
let settle = tlock
end
let settle_us = (settle - ten)*1e6
echo "settle_us = $&settle_us"
let cm = abs((v(outp) + v(outn))/2 - 0.9)*1e3
meas tran cm_error_mv find cm at=tread

* tail at code 32 at the first strobe
* Read from the filter's dummy pair, a schematic tail on the same line, and scaled from its 74.2 um to the
* 53 units of 1.325 um that code 32 carries, since the drawn tails have no device to probe.
meas tran tstrobe when v(xdut.strobe)=0.9 rise=1
let itail = @m.xdut.xfilter.xdummy.xtail.msky130_fd_pr__nfet_01v8[id]*53*1.325/74.2*1e6
meas tran itail_first_ua find itail at=tstrobe

* differential output for the datasheet
set wr_singlescale
wrdata wake_out.txt vout v(lock)
.endc
