control bench
.include ../cells/control_logic.spice
.include ../cells/control.spice

* Supplies
vccd vccd 0 {vccd}
vssd vssd 0 0

* Drive clk, en and pd
vclk clk_source 0 pulse(0 {vccd} 10n 1n 1n 30.25n 62.5n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 1u 0 1.002u {vccd} 14u {vccd} 14.002u 0 15u 0 15.002u {vccd})
ren en_source en 1k
vpd pd_source 0 pwl(0 {vccd} 0.5u {vccd} 0.502u 0)
rpd pd_source pd 1k

* Step the target code
vtarget target 0 pwl(0 19 14.5u 19 14.501u 44)

* Stand in for the comparator
* cmp is high, the replica too fast, while the trial code lies above the target.
bword word 0 v = (v(code_rep0) > 0.5*v(vccd)) + 2*(v(code_rep1) > 0.5*v(vccd)) + 4*(v(code_rep2) > 0.5*v(vccd))
+ + 8*(v(code_rep3) > 0.5*v(vccd)) + 16*(v(code_rep4) > 0.5*v(vccd)) + 32*(v(code_rep5) > 0.5*v(vccd))
bcmp cmp_source 0 v = v(word) > v(target) + 0.5 ? v(vccd) : 0
rcmp cmp_source cmp 1k
ccmp cmp 0 50f

* Device under test
xcontrol clk en pd 0 cmp
+ code_main0 code_main1 code_main2 code_main3 code_main4 code_main5
+ code_rep0 code_rep1 code_rep2 code_rep3 code_rep4 code_rep5
+ az azb rst rstb hold holdb ina inab inb inbb choa choab chob chobb strobe lock limit pda pdab sleep sleepb
+ vccd vssd control

* Load the outputs
cl0 code_main0 0 20f
cl1 code_main1 0 20f
cl2 code_main2 0 20f
cl3 code_main3 0 20f
cl4 code_main4 0 20f
cl5 code_main5 0 20f
claz az 0 50f
clazb azb 0 50f
clrst rst 0 50f
clrstb rstb 0 50f
clhold hold 0 50f
clholdb holdb 0 50f
clina ina 0 50f
clinab inab 0 50f
clinb inb 0 50f
clinbb inbb 0 50f
clchoa choa 0 50f
clchoab choab 0 50f
clchob chob 0 50f
clchobb chobb 0 50f
clstrobe strobe 0 20f
cllock lock 0 20f

.control
save v(en) v(pd) v(lock) v(vccd) v(xcontrol.a_lock) v(hold) v(rst) v(strobe) v(code_main0) v(code_main1) v(code_main2) v(code_main3) v(code_main4) v(code_main5)
tran 5n 30u

* Measure lock from en
let vth = 0.5*v(vccd)[0]
meas tran ten when v(en)=$&vth rise=1
meas tran tlock when v(lock)=$&vth rise=1
meas tran ten2 when v(en)=$&vth rise=2
meas tran tlock2 when v(lock)=$&vth rise=2

* Measure the first window
meas tran trelease when v(hold)=$&vth fall=1 td=1u
meas tran tpark when v(hold)=$&vth rise=1 td=1u
meas tran tresume when v(hold)=$&vth fall=2 td=1u
meas tran tclose when v(hold)=$&vth rise=2 td=1u
meas tran tstrobe when v(strobe)=$&vth rise=1 td=1u

* Check the bridge level against vccd
meas tran bridge_high max v(xcontrol.a_lock)

* Read the locked codes
meas tran m0 find v(code_main0) at=13.9u
meas tran m1 find v(code_main1) at=13.9u
meas tran m2 find v(code_main2) at=13.9u
meas tran m3 find v(code_main3) at=13.9u
meas tran m4 find v(code_main4) at=13.9u
meas tran m5 find v(code_main5) at=13.9u
meas tran n0 find v(code_main0) at=29.9u
meas tran n1 find v(code_main1) at=29.9u
meas tran n2 find v(code_main2) at=29.9u
meas tran n3 find v(code_main3) at=29.9u
meas tran n4 find v(code_main4) at=29.9u
meas tran n5 find v(code_main5) at=29.9u

let lock_us = (tlock - ten)*1e6
let relock_us = (tlock2 - ten2)*1e6
let window_ns = (tclose - trelease)*1e9
let park_ns = (tresume - tpark)*1e9
let strobe_ns = (tstrobe - trelease)*1e9
let code = (m0 gt vth) + 2*(m1 gt vth) + 4*(m2 gt vth) + 8*(m3 gt vth) + 16*(m4 gt vth) + 32*(m5 gt vth)
let code_second = (n0 gt vth) + 2*(n1 gt vth) + 4*(n2 gt vth) + 8*(n3 gt vth) + 16*(n4 gt vth) + 32*(n5 gt vth)
echo "lock_us = $&lock_us"
echo "code = $&code"
echo "code_expected = 19"
echo "relock_us = $&relock_us"
echo "code_second = $&code_second"
echo "code_second_expected = 44"
echo "window_ns = $&window_ns"
echo "park_ns = $&park_ns"
echo "strobe_ns = $&strobe_ns"
echo "bridge_high_v = $&bridge_high"
.endc
.end
