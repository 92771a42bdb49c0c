* cobtune rig for the gm range of a drawn transconductor
.include ../cells/bias.spice

.param code=0
vdda vdda 0 {vdd}
vcm vcm 0 0.9
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias

* code bits
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* input through 1 kOhm
vinp sp 0 dc 0.9 ac 0.5
vinn sn 0 dc 0.9 ac -0.5
rinp sp inp 1k
rinn sn inn 1k

* outputs held at vcm, current read in the sources
voutp outp 0 0.9
voutn outn 0 0.9
