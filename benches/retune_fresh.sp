cobtune fresh calibration at the stepped reference current
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

* The same wake-up as the first calibration of benches/retune.sp, with iref already stepped
.param step=1.072
.param ten=0.5u tend=13.5u

* supplies and references
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdda iref pwl(0 0 {ten} 0 {ten+2n} {2u*step})
riref vdda iref 50meg

* clock, enable and power-down, real edges through 1 kOhm
vclk clksrc 0 pulse(0 {vccd} 20n 1n 1n 30.25n 62.5n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vccd})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd} {ten} {vccd} {ten+1n} 0)
rpd pdsrc pd 1k

* 100 mV differential DC through 1 kOhm a side
vinp sp 0 0.95
vinn sn 0 0.85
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

.tran 1n {tend} 0 4n

.control
save v(lock) v(limit) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd)
run

* code and range flag at the end
let half = mean(v(vccd))/2
let held = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
let tread = time[length(time) - 1] - 0.1u
meas tran code_fresh find held at=$&tread
meas tran lockv find v(lock) at=$&tread
meas tran limitv find v(limit) at=$&tread
let fresh_locked = lockv gt half
let limit = limitv gt half
echo "fresh_locked = $&fresh_locked"
echo "code_fresh = $&code_fresh"
echo "limit = $&limit"

* mismatch draw of schematic devices, compared with the slots' deck
print @m.xdut.xfilter.xdummy.xpair1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xcalibrator.xdummy.xpair2.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xbias.xloop.xcassink.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
