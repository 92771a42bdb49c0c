cobtune transconductor gm range, compression and tail headroom
.include ../cells/bias.spice
.include ../cells/transconductor.spice
.include ../cells/damping.spice

.param code=0 vid=0 vicm=0.9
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
vinp sp 0 dc {vicm+vid/2} ac 0.5
vinn sn 0 dc {vicm-vid/2} ac -0.5
rinp sp inp 1k
rinn sn inn 1k

* outputs held at vcm, current read in the sources
* The cell's ground current is read in its own source, because the drawn pair has no name to probe.
voutp outp 0 0.9
voutn outn 0 0.9
vdutss dutss 0 0
xdut inp inn outp outn outp outn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda dutss transconductor

* loaded node with two transconductors and their own CMFB loops, as at the filter output
xnode vcm vcm np nn np nn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 transconductor
xdamp nn np np nn np nn vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 damping
xcnp np 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcnn nn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set comp40 = 0
set comp100 = 0
set tailmove = 0
foreach c 0 32 63
alterparam code=$c
reset

* small-signal gm
ac lin 1 1k 1k
let gm = real(i(voutp) - i(voutn))
set gm$c = "$&gm"
set gmnow = "$&gm"

* ground current with the pair cut off
* Only the tail sees the inputs, while the CMFB branches follow the held outputs, so the tail is the
* ground current less this.
alter vinp dc = 0
alter vinn dc = 0
op
let rest = i(vdutss)
set restnow = "$&rest"
alter vinp dc = 0.9
alter vinn dc = 0.9

* output common mode of the loaded node, and the tail at rest
op
let base = i(voutp) - i(voutn)
set basenow = "$&base"
let tail = i(vdutss) - $restnow
set tailnow = "$&tail"
let cm_mv = ((v(np) + v(nn))/2 - 0.9)*1e3
echo "cm_mv_code$c = $&cm_mv"

* large-signal gm at 40 and 100 mV
alter vinp dc = 0.92
alter vinn dc = 0.88
op
let squeeze = 100*(1 - (i(voutp) - i(voutn) - $basenow)/0.04/$gmnow)
if squeeze gt $comp40
set comp40 = "$&squeeze"
end
alter vinp dc = 0.95
alter vinn dc = 0.85
op
let squeeze = 100*(1 - (i(voutp) - i(voutn) - $basenow)/0.1/$gmnow)
if squeeze gt $comp100
set comp100 = "$&squeeze"
end

* tail current over input common mode 0.85 to 0.95 V
alter vinp dc = 0.85
alter vinn dc = 0.85
op
let tail = i(vdutss) - $restnow
set taillow = "$&tail"
alter vinp dc = 0.95
alter vinn dc = 0.95
op
let tail = i(vdutss) - $restnow
let moved = 100*abs(tail - $taillow)/$tailnow
if moved gt $tailmove
set tailmove = "$&moved"
end
alter vinp dc = 0.9
alter vinn dc = 0.9
end

let gm0_us = $gm0*1e6
let gm32_us = $gm32*1e6
let gm63_us = $gm63*1e6
let gm_ratio = gm63_us/gm0_us
let compression40_pct = $comp40
let compression100_pct = $comp100
let tail_cm_pct = $tailmove
echo "gm0_us = $&gm0_us"
echo "gm32_us = $&gm32_us"
echo "gm63_us = $&gm63_us"
echo "gm_ratio = $&gm_ratio"
echo "compression40_pct = $&compression40_pct"
echo "compression100_pct = $&compression100_pct"
echo "tail_cm_pct = $&tail_cm_pct"
.endc
.end
