cobtune wake-up with pd released 20 us before en
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

.param ten=22u tpd=2u
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdda iref pwl(0 0 {tpd} 0 {tpd+2n} 2u)
riref vdda iref 50meg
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

xdut inp inn outp outn vcm iref clk en pd code0 code1 code2 code3 code4 code5 lock vdda 0 vccd 0 cobtune
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6


.control
save v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd)
tran 1n 34u 0 4n

* code locked with the bias long settled
meas tran tlock when v(lock)=0.9 rise=1
let lock_us = (tlock - 22u)*1e6
echo "lock_us = $&lock_us"
let half = v(vccd)/2
let code_early = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
meas tran code_settled find code_early at=33.9u
.endc
.end
