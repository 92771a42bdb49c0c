comparator bench

.include ../cells/ladder.spice
.include ../cells/comparator.spice

* Supplies and gate line
vdd vdda 0 {vdd}
vlogic vccd 0 {vccd}
iref vdda vgate 2u
rref vdda vgate 50meg
XD vgate vgate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2

* Ladder from a 1 kohm common-mode source
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
XL sp sn sc thp thn vcm vgate vdda 0 ladder
csp sp 0 0.5p
csn sn 0 0.5p

* Trial timing, 20 cycles of 62.5 ns
vaz azsrc 0 pulse({vccd} 0 124.5n 1n 1n 1124n 1250n)
vazb azbsrc 0 pulse(0 {vccd} 124.5n 1n 1n 1124n 1250n)
vstrobe strobesrc 0 pulse(0 {vccd} 1187n 1n 1n 61.5n 1250n)
raz azsrc az 1k
razb azbsrc azb 1k
rstrobe strobesrc strobe 1k

* Force short time steps while the latch regenerates
* Steps of a few ns let the trapezoidal rule freeze the StrongARM at its balance point.
vfine1 fine1 0 pulse(0 1 1187n 20p 20p 20p 80p 100)
vfine2 fine2 0 pulse(0 1 2437n 20p 20p 20p 80p 100)
vfine3 fine3 0 pulse(0 1 3687n 20p 20p 20p 80p 100)
rfine1 fine1 0 1k
rfine2 fine2 0 1k
rfine3 fine3 0 1k

* Replica output, a 1 us ramp onto 6 pF
vramp ramp 0 pwl(0 0 125n 0 1125n 1 1250n 1 1251n 0 1375n 0 2375n 1 2500n 1 2501n 0 2625n 0 3625n 1)
vdiff diff 0 dc 0.0628
vcmrep cmrep 0 dc 0.9
venable enable 0 dc 0
vextra extra 0 pwl(0 -0.02 1250n -0.02 1251n 0.0002 2500n 0.0002 2501n -0.0002)
brp repsrcp 0 v = v(cmrep) + v(ramp)*(v(diff) + v(enable)*v(extra))/2
brn repsrcn 0 v = v(cmrep) - v(ramp)*(v(diff) + v(enable)*v(extra))/2
rrp repsrcp rep_p 1k
rrn repsrcn rep_n 1k
crp rep_p 0 6p
crn rep_n 0 6p

XC rep_p rep_n thp thn az azb strobe cmp vgate vdda 0 comparator
ccmp cmp 0 5f

* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu

.control
* Declare the search state before the first analysis
let half = 0.9
let thr = 0
let low = 0
let high = 0
let mid = 0
let n = 0
let trip0 = 0
let trip1 = 0
let trip2 = 0
let decide_ok = 0

* Read the threshold at the end of the reset
echo "comparator bench: threshold"
tran 2n 130n
let dthr = v(thp)-v(thn)
meas tran vthr find dthr at=124n
let thr = vthr
let half = 0.5*v(vdda)[0]

* Bisect the trip point at the nominal common mode
let low = thr - 0.002
let high = thr + 0.002
let n = 0
while n < 8
  let mid = (low + high)/2
  alter vdiff dc = $&mid
  tran 2n 1250n
  meas tran vout find v(cmp) at=1249n
  if vout > half
    let high = mid
  else
    let low = mid
  end
  let n = n + 1
end
let trip0 = (low + high)/2
echo "comparator bench: trip at 0.90 V is $&trip0"

* Bisect again 10 mV below
alter vcmrep dc = 0.89
let low = trip0 - 0.0005
let high = trip0 + 0.0005
let n = 0
while n < 5
  let mid = (low + high)/2
  alter vdiff dc = $&mid
  tran 2n 1250n
  meas tran vout find v(cmp) at=1249n
  if vout > half
    let high = mid
  else
    let low = mid
  end
  let n = n + 1
end
let trip1 = (low + high)/2
echo "comparator bench: trip at 0.89 V is $&trip1"

* Bisect again 10 mV above
alter vcmrep dc = 0.91
let low = trip0 - 0.0005
let high = trip0 + 0.0005
let n = 0
while n < 5
  let mid = (low + high)/2
  alter vdiff dc = $&mid
  tran 2n 1250n
  meas tran vout find v(cmp) at=1249n
  if vout > half
    let high = mid
  else
    let low = mid
  end
  let n = n + 1
end
let trip2 = (low + high)/2
echo "comparator bench: trip at 0.91 V is $&trip2"
alter vcmrep dc = 0.9

* Decide 0.2 mV either side of the threshold
echo "comparator bench: decision time"
alter vdiff dc = $&thr
alter venable dc = 1
tran 2n 3750n
meas tran vfirst find v(cmp) at=1249n
meas tran vsecond find v(cmp) at=2499n
meas tran vthird find v(cmp) at=3749n
meas tran tstrobe2 when v(strobe)=$&half rise=2
meas tran trise when v(cmp)=$&half rise=1 from=1250n
meas tran tstrobe3 when v(strobe)=$&half rise=3
meas tran tfall when v(cmp)=$&half fall=1 from=2500n
let decision_rise = trise - tstrobe2
let decision_fall = tfall - tstrobe3
let decision_ns = 1e9*decision_rise
if decision_fall > decision_rise
  let decision_ns = 1e9*decision_fall
end
if vfirst < half
  if vsecond > half
    if vthird < half
      let decide_ok = 1
    end
  end
end

* Report the trip point
let offset_mv = 1e3*(trip0 - thr)
let threshold_mv = 1e3*thr
let tripmax = max(max(trip0, trip1), trip2)
let tripmin = min(min(trip0, trip1), trip2)
let trip_cm_spread_pct = 100*(tripmax - tripmin)/thr
echo "threshold_mv = $&threshold_mv"
echo "offset_mv = $&offset_mv"
echo "trip_cm_spread_pct = $&trip_cm_spread_pct"
echo "decision_ns = $&decision_ns"
echo "decide_ok = $&decide_ok"

.endc
.end
