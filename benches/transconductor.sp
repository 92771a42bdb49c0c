cobtune transconductor gm range
.include ../cells/bias.spice
.include ../cells/transconductor.spice

.param code=0 vid=0 vicm=0.9
vdda vdda 0 {vdd}
vcm vcm 0 0.9
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp pd pdb vdda 0 bias

* code bits
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* input through 1 kOhm
vinp sp 0 dc {vicm+vid/2} ac 0.5
vinn sn 0 dc {vicm-vid/2} ac -0.5
rinp sp inp 1k
rinn sn inn 1k

* outputs held at vcm, current read in the sources
voutp outp 0 0.9
voutn outn 0 0.9
xdut inp inn outp outn outp outn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda 0 transconductor

.control
alterparam code=0
reset
ac lin 1 1k 1k
let gm = real(i(voutp) - i(voutn))*1e6
set gm0 = "$&gm"
alterparam code=63
reset
ac lin 1 1k 1k
let gm = real(i(voutp) - i(voutn))*1e6
set gm63 = "$&gm"
let gm0_us = $gm0
let gm63_us = $gm63
let gm_ratio = gm63_us/gm0_us
echo "gm0_us = $&gm0_us"
echo "gm63_us = $&gm63_us"
echo "gm_ratio = $&gm_ratio"
.endc
.end
