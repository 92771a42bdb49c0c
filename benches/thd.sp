cobtune distortion at the locked code
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

.param ten=0.5u tsine=14u
.option reltol=1e-4

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdda iref pwl(0 0 {ten} 0 {ten+2n} 2u)
riref vdda iref 50meg
* the clock stops low after lock, 13.1 us, so the long sine record does not step through its edges
vclkrun clkrun 0 pulse(0 {vccd} 20n 1n 1n 30.25n 62.5n)
bclk clksrc 0 v = v(clkrun)*(time < {tsine})
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vccd})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd} {ten} {vccd} {ten+1n} 0)
rpd pdsrc pd 1k

* 100 mVpp differential at 50 kHz after lock, through 1 kOhm a side
vdiff vd 0 dc 0 sin(0 0.05 50k {tsine})
vic ic 0 0.9
einp sp ic vd 0 0.5
einn sn ic vd 0 -0.5
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn outp outn vcm iref clk en pd 0 code0 code1 code2 code3 code4 code5 lock limit vdda 0 vccd 0 cobtune
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu

.control
set wr_singlescale
save v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd) v(outp) v(outn)

* Run to two whole periods from 24 us, 10 us after the sine starts, which is about eleven of the
* filter's time constants.
tran 5n 64u 0 20n

* locked code, still held after the record
let half = v(vccd)/2
let code = 0
let weight = 1
foreach k 0 1 2 3 4 5
meas tran bitv find v(code$k) at=63u
if bitv gt half[0]
let code = code + weight
end
let weight = 2*weight
end
echo "code = $&code"
meas tran lock_end find v(lock) at=63u

* differential output for the distortion script, only once locked
* A run whose clock stopped before lock writes no record, so the distortion script fails it.
if lock_end gt half[0]
let vout = v(outp) - v(outn)
linearize vout
wrdata thd_out.txt vout
else
echo "The filter did not lock before the clock stopped"
end
.endc
.end
