* Retune rig, 100 mV DC in, en and pd at ten, the record ending at tend
* The deck that includes this file drives iref and retune and sets ten and tend.
.include ../cells/control_logic.spice
.include ../cells/cobtune.spice

* supplies and references
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
riref vdda iref 50meg

* clock, enable and power-down, real edges through 1 kOhm
vclk clksrc 0 pulse(0 {vccd} 20n 1n 1n 30.25n 62.5n)
rclk clksrc clk 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+1n} {vccd})
ren ensrc en 1k
vpd pdsrc 0 pwl(0 {vccd} {ten} {vccd} {ten+1n} 0)
rpd pdsrc pd 1k

* 100 mV differential DC through 1 kOhm a side
vinp sp 0 0.95
vinn sn 0 0.85
rinp sp inp 1k
rinn sn inn 1k

* device under test, ADC sampling capacitors as load
xdut inp inn outp outn vcm iref clk en pd retune code0 code1 code2 code3 code4 code5 lock limit vdda 0 vccd 0 cobtune
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Solve by KLU, on which the extracted cells' transients run about a quarter faster
.options klu
.tran 1n {tend} 0 4n
