cobtune background retune after a reference step
.include retune_rig.spice

* First calibration from 0.5 us, iref stepped after lock, then slots of the minimum length. The step
* moves a fresh calibration's code by three (benches/retune_fresh.sp, run beside this deck), and nine
* slots make two moves, the second as the ninth starts. The slots start 4 us after the step, when the
* output has settled from the lock's code change and the step.
.param step=1.072 slots=9
.param ten=0.5u tstep=13.2u tslots=17.5u slot_period=3.125u slot_high=3u
.param tend={tslots+slots*slot_period+0.1u}
.csparam step={step}
.csparam slots={slots}
.csparam tstep={tstep}
.csparam tslots={tslots}
.csparam slot_period={slot_period}
.csparam slot_high={slot_high}

* reference stepped after lock
iref vdda iref pwl(0 0 {ten} 0 {ten+2n} 2u {tstep} 2u {tstep+100n} {2u*step})

* Drive retune between clock edges, as an ADC's slot signal from another clock would
vslots slotsrc 0 pulse(0 {vccd} {tslots} 1n 1n {slot_high-1n} {slot_period})
rretune slotsrc retune 1k

.control
save v(lock) v(limit) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd) v(outp) v(outn) i(vdda)
save v(xdut.strobe) v(xdut.cmp) v(xdut.rep0) v(xdut.rep1) v(xdut.rep2) v(xdut.rep3) v(xdut.rep4) v(xdut.rep5)
save v(xdut.xcalibrator.cp) v(xdut.xcalibrator.cn) v(xdut.xcalibrator.thp) v(xdut.xcalibrator.thn)
run

* held and trial codes as numbers
let half = mean(v(vccd))/2
let held = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
let trial = (v(xdut.rep0) gt half) + 2*(v(xdut.rep1) gt half) + 4*(v(xdut.rep2) gt half) + 8*(v(xdut.rep3) gt half) + 16*(v(xdut.rep4) gt half) + 32*(v(xdut.rep5) gt half)
let vout = (v(outp) - v(outn))*1e3
let rdiff = (v(xdut.xcalibrator.cp) - v(xdut.xcalibrator.cn))*1e3
let thdiff = (v(xdut.xcalibrator.thp) - v(xdut.xcalibrator.thn))*1e3

* code of the first calibration, and the output settled after the step
let tlocked = tstep - 0.1u
let tsettled = tslots - 0.5u
meas tran code_lock find held at=$&tlocked
meas tran vref avg vout from=$&tsettled to=$&tslots
echo "code_lock = $&code_lock"

* threshold settling in the search's last trial, after its 48-cycle wake, for comparison with the slots'
* The auto-zero ends 20 cycles before the strobe, and the taps are read 5 ns before that.
let az_lead = 20*62.5n + 5n
meas tran tsearch when v(xdut.strobe)=$&half rise=6
let tsearch_az = tsearch - az_lead
meas tran search_stored_mv find thdiff at=$&tsearch_az
meas tran search_th_mv find thdiff at=tsearch
let search_wake_error_pct = 100*(search_stored_mv/search_th_mv - 1)
echo "search_wake_error_pct = $&search_wake_error_pct"

* supply charge that one slot adds to the current asleep
let tidle = tslots - 1u
let tfirst_end = tslots + slot_period
meas tran iidle avg i(vdda) from=$&tidle to=$&tslots
meas tran islot avg i(vdda) from=$&tslots to=$&tfirst_end
let slot_charge_pc = (iidle - islot)*slot_period*1e12
echo "slot_charge_pc = $&slot_charge_pc"

* each slot: its trial, the held code after it, and the output's largest change from before the slots
* The output is read from the slot's end, when the ADC samples again, to 1 us after it or to the next slot,
* and over the whole slot for the log. The held code moves as a slot starts, so its step settles within the
* slot. The taps' difference just before the auto-zero ends, against the one at the strobe, shows whether
* the wake has settled.
let code_before = code_lock
let largest_move_lsb = 0
let slot_moves = 0
let disturb_mv = 0
let disturb_in_slot_mv = 0
let wake_error_pct = 0
let k = 0
while k < slots
let tstart = tslots + k*slot_period
let tend_slot = tstart + slot_high
let tstop = tend_slot + 1u
let tnext = tstart + slot_period
if tstop gt tnext
let tstop = tnext
end
let tafter = tstart + slot_period - 0.05u
meas tran vlow min vout from=$&tend_slot to=$&tstop
meas tran vhigh max vout from=$&tend_slot to=$&tstop
let change = max(abs(vhigh - vref), abs(vlow - vref))
if change gt disturb_mv
let disturb_mv = change
end
meas tran vlow min vout from=$&tstart to=$&tstop
meas tran vhigh max vout from=$&tstart to=$&tstop
let change_in_slot = max(abs(vhigh - vref), abs(vlow - vref))
if change_in_slot gt disturb_in_slot_mv
let disturb_in_slot_mv = change_in_slot
end
meas tran tstrobe when v(xdut.strobe)=$&half rise=1 from=$&tstart
meas tran trial_code find trial at=tstrobe
meas tran trial_mv find rdiff at=tstrobe
meas tran strobe_th_mv find thdiff at=tstrobe
let taz = tstrobe - az_lead
meas tran stored_th_mv find thdiff at=$&taz
let wake_error = 100*(stored_th_mv/strobe_th_mv - 1)
if abs(wake_error) gt abs(wake_error_pct)
let wake_error_pct = wake_error
end
let tcall = tstrobe + 40n
meas tran callv find v(xdut.cmp) at=$&tcall
let fast = callv gt half
meas tran code_after find held at=$&tafter
let number = k + 1
echo "slot $&number: trial code $&trial_code, replica $&trial_mv mV against $&strobe_th_mv mV, threshold at the auto-zero's end $&wake_error % off, fast $&fast, held code $&code_after, output moved $&change_in_slot mV in the slot and $&change mV after it"
let move = abs(code_after - code_before)
if move gt largest_move_lsb
let largest_move_lsb = move
end
if move gt 0
let slot_moves = slot_moves + 1
end
let code_before = code_after
let k = k + 1
end
let code_slots = code_before
echo "code_slots = $&code_slots"
echo "slot_moves = $&slot_moves"
echo "largest_move_lsb = $&largest_move_lsb"
echo "disturb_mv = $&disturb_mv"
echo "disturb_in_slot_mv = $&disturb_in_slot_mv"
echo "wake_error_pct = $&wake_error_pct"

* output and held code over the slots, for the datasheet
set wr_singlescale
wrdata retune_out.txt vout held

* mismatch draw of schematic devices, compared with the fresh calibration's deck
print @m.xdut.xfilter.xdummy.xpair1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xcalibrator.xdummy.xpair2.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xbias.xloop.xcassink.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
