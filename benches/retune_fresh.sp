cobtune fresh calibration at the stepped reference current
.include retune_rig.spice

* The same wake-up as the first calibration of benches/retune.sp, with iref already stepped
.param step=1.072
.param ten=0.5u tend=13.5u

* reference at the stepped current from the start, and no slots
iref vdda iref pwl(0 0 {ten} 0 {ten+2n} {2u*step})
vretune retune 0 0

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
