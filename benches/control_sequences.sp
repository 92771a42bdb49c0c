control sequences bench
.include ../cells/control_logic.spice
.include ../cells/control.spice

* Supplies
vccd vccd 0 {vccd}
vssd vssd 0 0

* Drive a clock that stops from 29.5 us to 36.5 us
* Gate the clock only while its source is low, so that no short pulse reaches the sequencer.
vclk clk_source 0 pulse(0 {vccd} 10n 1n 1n 30.25n 62.5n)
vgate clk_gate 0 pwl(0 1 29.5u 1 29.501u 0 36.5u 0 36.501u 1)
bclk clk_gated 0 v = v(clk_source)*v(clk_gate)
rclk clk_gated clk 1k

* Drive en and pd
ven en_source 0 pwl(0 0 1u 0 1.002u {vccd} 30.5u {vccd} 30.502u 0 33.5u 0 33.502u {vccd})
ren en_source en 1k
vpd pd_source 0 pwl(0 {vccd} 0.5u {vccd} 0.502u 0 14u 0 14.002u {vccd} 16u {vccd} 16.002u 0)
rpd pd_source pd 1k

* Step the target code
vtarget target 0 pwl(0 19 15u 19 15.001u 44 32.5u 44 32.501u 7)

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
clpda pda 0 50f
clpdab pdab 0 50f

.control
save v(en) v(pd) v(clk) v(lock) v(vccd) v(pda) v(pdab) v(code_main0) v(code_main1) v(code_main2) v(code_main3) v(code_main4) v(code_main5)
tran 5n 52u
let vth = 0.5*v(vccd)[0]

* Measure the first lock
meas tran ten when v(en)=$&vth rise=1
meas tran tlock when v(lock)=$&vth rise=1
meas tran a0 find v(code_main0) at=13.9u
meas tran a1 find v(code_main1) at=13.9u
meas tran a2 find v(code_main2) at=13.9u
meas tran a3 find v(code_main3) at=13.9u
meas tran a4 find v(code_main4) at=13.9u
meas tran a5 find v(code_main5) at=13.9u

* Measure pd cycled with en high
meas tran lock_pd max v(lock) from=14.1u to=16u
meas tran pda_high min v(pda) from=14.1u to=16u
meas tran pdab_low max v(pdab) from=14.1u to=16u
meas tran b0 find v(code_main0) at=15u
meas tran b1 find v(code_main1) at=15u
meas tran b2 find v(code_main2) at=15u
meas tran b3 find v(code_main3) at=15u
meas tran b4 find v(code_main4) at=15u
meas tran b5 find v(code_main5) at=15u
meas tran tpd when v(pd)=$&vth fall=2
meas tran tlock2 when v(lock)=$&vth rise=2
meas tran c0 find v(code_main0) at=29.2u
meas tran c1 find v(code_main1) at=29.2u
meas tran c2 find v(code_main2) at=29.2u
meas tran c3 find v(code_main3) at=29.2u
meas tran c4 find v(code_main4) at=29.2u
meas tran c5 find v(code_main5) at=29.2u

* Measure the stopped clock
meas tran clk_stopped max v(clk) from=29.6u to=36.4u
meas tran lock_stopped max v(lock) from=30.6u to=36.5u
meas tran tclk when v(clk)=$&vth rise=1 td=36u
meas tran tlock3 when v(lock)=$&vth rise=3
meas tran d0 find v(code_main0) at=51.5u
meas tran d1 find v(code_main1) at=51.5u
meas tran d2 find v(code_main2) at=51.5u
meas tran d3 find v(code_main3) at=51.5u
meas tran d4 find v(code_main4) at=51.5u
meas tran d5 find v(code_main5) at=51.5u

let lock_us = (tlock - ten)*1e6
let code = (a0 gt vth) + 2*(a1 gt vth) + 4*(a2 gt vth) + 8*(a3 gt vth) + 16*(a4 gt vth) + 32*(a5 gt vth)
let code_in_pd = (b0 gt vth) + 2*(b1 gt vth) + 4*(b2 gt vth) + 8*(b3 gt vth) + 16*(b4 gt vth) + 32*(b5 gt vth)
let relock_pd_us = (tlock2 - tpd)*1e6
let code_after_pd = (c0 gt vth) + 2*(c1 gt vth) + 4*(c2 gt vth) + 8*(c3 gt vth) + 16*(c4 gt vth) + 32*(c5 gt vth)
let relock_clock_us = (tlock3 - tclk)*1e6
let code_after_stop = (d0 gt vth) + 2*(d1 gt vth) + 4*(d2 gt vth) + 8*(d3 gt vth) + 16*(d4 gt vth) + 32*(d5 gt vth)
echo "lock_us = $&lock_us"
echo "code = $&code"
echo "code_expected = 19"
echo "lock_in_pd_v = $&lock_pd"
echo "pda_in_pd_v = $&pda_high"
echo "pdab_in_pd_v = $&pdab_low"
echo "code_in_pd = $&code_in_pd"
echo "relock_pd_us = $&relock_pd_us"
echo "code_after_pd = $&code_after_pd"
echo "code_after_pd_expected = 44"
echo "clk_stopped_v = $&clk_stopped"
echo "lock_stopped_v = $&lock_stopped"
echo "relock_clock_us = $&relock_clock_us"
echo "code_after_stop = $&code_after_stop"
echo "code_after_stop_expected = 7"
.endc
.end
