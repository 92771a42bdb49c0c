cobtune biquad response at a fixed code
.include ../cells/bias.spice
.include ../cells/biquad.spice

.param code=32
vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias

vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 1k
rinn sn inn 1k
xfilter inp inn outp outn vcm vgate vcasp pd pdb b0 b1 b2 b3 b4 b5 vdda 0 biquad
* ADC sampling capacitors
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
op
print v(outp) v(outn) v(xfilter.n1p) v(xfilter.n1n)
ac dec 50 1k 10meg
let h = v(outp) - v(outn)
let hdb = db(h)
let ph = 180/pi*cph(h)
meas ac dc_db find hdb at=1k
meas ac f0 when ph=-90
meas ac gain_f0 find hdb when ph=-90
meas ac peak max hdb
let f0_khz = f0/1e3
let gain_f0_db = gain_f0 - dc_db
let peaking_db = peak - dc_db
echo "f0_khz = $&f0_khz"
echo "gain_f0_db = $&gain_f0_db"
echo "peaking_db = $&peaking_db"
.endc
.end
