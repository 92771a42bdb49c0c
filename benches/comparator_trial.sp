cobtune comparator trial
.include trial_rig.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* Same trial after one 15% over and one 15% under the threshold
xover vdda vccd 0 trial_rig first=1.15 second={second_over} vth={vth}
xunder vdda vccd 0 trial_rig first=0.85 second={second_under} vth={vth}

* Times for the control script
.csparam tend={tend}
.csparam tfirst={tfirst}
.csparam tdecide={tdecide}

* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu

.control
save v(xover.cp) v(xover.cn) v(xover.thp) v(xover.thn) v(xover.strobe) v(xover.cmp)
save v(xunder.cp) v(xunder.cn) v(xunder.thp) v(xunder.thn) v(xunder.strobe) v(xunder.cmp)
save v(vccd)
tran 0.1n $&tend 0 2n

* Replica and threshold at each rig's strobes, and its calls
let half = v(vccd)[0]/2

let replica = (v(xover.cp) - v(xover.cn))*1e3
let threshold = (v(xover.thp) - v(xover.thn))*1e3
meas tran tstrobe when v(xover.strobe)=$&half rise=2
meas tran replica_mv find replica at=tstrobe
meas tran threshold_mv find threshold at=tstrobe
meas tran first_call find v(xover.cmp) at=$&tfirst
meas tran second_call find v(xover.cmp) at=$&tdecide
let first_fast = first_call gt half
let second_fast = second_call gt half
echo "over_replica_mv = $&replica_mv"
echo "over_threshold_mv = $&threshold_mv"
echo "over_first_fast = $&first_fast"
echo "over_second_fast = $&second_fast"

let replica = (v(xunder.cp) - v(xunder.cn))*1e3
let threshold = (v(xunder.thp) - v(xunder.thn))*1e3
meas tran tstrobe when v(xunder.strobe)=$&half rise=2
meas tran replica_mv find replica at=tstrobe
meas tran threshold_mv find threshold at=tstrobe
meas tran first_call find v(xunder.cmp) at=$&tfirst
meas tran second_call find v(xunder.cmp) at=$&tdecide
let first_fast = first_call gt half
let second_fast = second_call gt half
echo "under_replica_mv = $&replica_mv"
echo "under_threshold_mv = $&threshold_mv"
echo "under_first_fast = $&first_fast"
echo "under_second_fast = $&second_fast"
.endc
.end
