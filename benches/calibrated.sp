cobtune calibration transient
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

.param ten=0.5u

* supplies and references
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
* iref starts with pd falling
iref vdda iref pwl(0 0 {ten} 0 {ten+2n} 2u)
riref vdda iref 50meg

* clock, enable and power-down, real edges through 1 kOhm
vclk clksrc 0 pulse(0 {vccd} 20n 1n 1n 30.25n 62.5n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vccd})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd} {ten} {vccd} {ten+1n} 0)
rpd pdsrc pd 1k

* differential input through 1 kOhm a side
vdiff vd 0 0
vic ic 0 0.9
einp sp ic vd 0 0.5
einn sn ic vd 0 -0.5
rinp sp inp 1k
rinn sn inn 1k

* device under test, ADC sampling capacitors as load
xdut inp inn outp outn vcm iref clk en pd 0 code0 code1 code2 code3 code4 code5 lock limit vdda 0 vccd 0 cobtune
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu

.control
save v(lock) v(limit) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.rst) v(xdut.xcalibrator.cp) v(xdut.xcalibrator.cn) v(vccd)
save v(xdut.xcalibrator.thp) v(xdut.xcalibrator.thn)
save v(xdut.strobe) v(xdut.xcalibrator.sp) v(xdut.xcalibrator.sn) v(xdut.rep0) v(xdut.rep1) v(xdut.rep2) v(xdut.rep3) v(xdut.rep4) v(xdut.rep5)
tran 1n 13.5u 0 4n

* lock and code
meas tran tlock when v(lock)=0.9 rise=1
let lock_us = (tlock - 0.5u)*1e6
echo "lock_us = $&lock_us"
let half = v(vccd)/2
let code = 0
let weight = 1
foreach k 0 1 2 3 4 5
meas tran bitv find v(code$k) at=13.4u
if bitv gt half[0]
let code = code + weight
end
let weight = 2*weight
end
echo "code = $&code"
meas tran limitv find v(limit) at=13.4u
let limit = limitv gt half[0]
echo "limit = $&limit"

* largest replica difference left by the reset short at a release
let rdiff = (v(xdut.xcalibrator.cp) - v(xdut.xcalibrator.cn))*1e3
let release_mv = 0
foreach k 1 2 3 4 5 6
meas tran trelease when v(xdut.rst)=0.9 fall=$k
meas tran left find rdiff at=trelease
if abs(left) gt abs(release_mv)
let release_mv = left
end
end
echo "release_mv = $&release_mv"

* replica and threshold at each strobe, for the log
let thdiff = (v(xdut.xcalibrator.thp) - v(xdut.xcalibrator.thn))*1e3
foreach k 1 2 3 4 5 6
meas tran tstrobe when v(xdut.strobe)=0.9 rise=$k
meas tran strobe_rep_mv find rdiff at=tstrobe
meas tran strobe_th_mv find thdiff at=tstrobe
echo "trial $k: replica $&strobe_rep_mv mV, threshold $&strobe_th_mv mV"
end

* replica's own f0 in the last trial, from its ramp against the step
meas tran tlast when v(xdut.strobe)=0.9 rise=6
meas tran ramp find rdiff at=tlast
let stepv = (v(xdut.xcalibrator.sp) - v(xdut.xcalibrator.sn))*1e3
meas tran stepmv find stepv at=tlast
let replica_f0_khz = ramp/stepmv/(2*pi*1u)/1e3
echo "replica_f0_khz = $&replica_f0_khz"
let trial = (v(xdut.rep0) gt half) + 2*(v(xdut.rep1) gt half) + 4*(v(xdut.rep2) gt half) + 8*(v(xdut.rep3) gt half) + 16*(v(xdut.rep4) gt half) + 32*(v(xdut.rep5) gt half)
meas tran replica_code find trial at=tlast

* mismatch draw of schematic devices, compared with the response deck
print @m.xdut.xfilter.xdummy.xpair1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xcalibrator.xdummy.xpair2.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xbias.xloop.xcassink.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
