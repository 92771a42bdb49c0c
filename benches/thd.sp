cobtune distortion at the locked code
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

.param rforce=1e12 force=32 ten=0.5u awake=0 amplitude=0
.param bit0={floor(force/1)-2*floor(force/2)} bit1={floor(force/2)-2*floor(force/4)} bit2={floor(force/4)-2*floor(force/8)}
.param bit3={floor(force/8)-2*floor(force/16)} bit4={floor(force/16)-2*floor(force/32)} bit5={floor(force/32)-2*floor(force/64)}
.option reltol=1e-4

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdda iref pwl(0 {2u*awake} {ten} {2u*awake} {ten+2n} 2u)
riref vdda iref 50meg
vclk clksrc 0 pulse(0 {vccd} 20n 1n 1n 30.25n 62.5n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vccd*(1-awake)})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd*(1-awake)} {ten} {vccd*(1-awake)} {ten+1n} 0)
rpd pdsrc pd 1k

* 100 mVpp differential at 50 kHz through 1 kOhm a side
vdiff vd 0 dc 0 sin(0 {amplitude} 50k)
vic ic 0 0.9
einp sp ic vd 0 0.5
einn sn ic vd 0 -0.5
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn outp outn vcm iref clk en pd code0 code1 code2 code3 code4 code5 lock vdda 0 vccd 0 cobtune
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* held-code force at the code buffers, open until alterparam closes it
vf0 f0 0 {vccd*bit0}
rf0 f0 code0 {rforce}
vf1 f1 0 {vccd*bit1}
rf1 f1 code1 {rforce}
vf2 f2 0 {vccd*bit2}
rf2 f2 code2 {rforce}
vf3 f3 0 {vccd*bit3}
rf3 f3 code3 {rforce}
vf4 f4 0 {vccd*bit4}
rf4 f4 code4 {rforce}
vf5 f5 0 {vccd*bit5}
rf5 f5 code5 {rforce}

.control
set wr_singlescale
save v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd)
tran 1n 12u 0 4n

* locked code
let half = v(vccd)/2
let code = 0
let weight = 1
foreach k 0 1 2 3 4 5
meas tran bitv find v(code$k) at=11.9u
if bitv gt half[0]
let code = code + weight
end
let weight = 2*weight
end
echo "code = $&code"

* sine at the held code, logic idle
set held = "$&code"
alterparam force = $held
alterparam rforce = 1
alterparam awake = 1
alterparam amplitude = 0.05
reset
save v(outp) v(outn)
tran 5n 100u 0 20n
let vout = v(outp) - v(outn)
linearize vout
wrdata thd_out.txt vout
.endc
.end
