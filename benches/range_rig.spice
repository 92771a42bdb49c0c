* Range rig, a calibration with the clock at a given period
* The deck that includes this file sets the clock period, and the record ends 2 us after lock.
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdda iref pwl(0 0 0.5u 0 0.502u 2u)
riref vdda iref 50meg
vclk clksrc 0 pulse(0 {vccd} 20n 1n 1n {period/2-1n} {period})
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 0.5u 0 0.501u {vccd})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd} 0.5u {vccd} 0.501u 0)
rpd pdsrc pd 1k

* inputs at the common mode, ADC sampling capacitors as load
vic inp 0 0.9
vin inn 0 0.9
xdut inp inn outp outn vcm iref clk en pd 0 code0 code1 code2 code3 code4 code5 lock limit vdda 0 vccd 0 cobtune
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu

* a search that ends at code 0 takes 226 cycles, one at code 63 takes 201
.tran 1n {0.5u+226*period+2u} 0 4n

.control
save v(lock) v(limit) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vccd)
run

* Read the code and the flag 1 us before the end
let tend = time[length(time) - 1]
let tread = tend - 1u
meas tran tlock when v(lock)=0.9 rise=1
let lock_us = (tlock - 0.5u)*1e6
echo "lock_us = $&lock_us"
let half = v(vccd)/2
let code = 0
let weight = 1
foreach k 0 1 2 3 4 5
meas tran bitv find v(code$k) at=tread
if bitv gt half[0]
let code = code + weight
end
let weight = 2*weight
end
echo "code = $&code"
meas tran limitv find v(limit) at=tread
let limit = limitv gt half[0]
echo "limit = $&limit"
.endc
