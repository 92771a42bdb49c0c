cobtune gate-line driver loop on the line's real load
.include ../cells/bias.spice
.include ../cells/biquad.spice

.param code=0
.param lbreak=1t cbreak=1t
vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* release power-down at 1 us with the reference stepping on
* The AC runs take the sources' running values.
vpd pdsrc 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pdsrc pd 1k
vpdb pdbsrc 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
rpdb pdbsrc pdb 1k
iref vdda iref dc 2u pwl(0 0 1u 0 1.001u 2u)
riref vdda iref 50meg

* drive the line from the drawn driver and the rest of the bias cell
xbias iref line mirror vcasp vcm pd pdb vdda 0 bias_loop

* load it with the filter, inputs at the common mode
xfilter vcm vcm outp outn vcm line vcasp pd pdb b0 b1 b2 b3 b4 b5 vdda 0 biquad

* load it with the replica, its half unit off, outputs on its own sense and capacitors
xreplica vcm vcm rop ron rop ron rop ron vcm line vcasp b0 b1 b2 b3 b4 b5 0 vdda 0 integrator

* load it with the calibrator's line copy, asleep as after lock
vsleep sleep 0 {vdd}
xcalbias line vcal sleep vdda 0 calibrator_bias

* add the top level's wire estimate
cw_line line 0 2p

* open the loop between the line and the reference diode's gate
lbrk line mirror {lbreak}
cinj drvinj mirror {cbreak}
vdrvinj drvinj 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
save line mirror

* measure the loop at both ends of the code range
foreach setting 0 63
  alterparam code=$setting
  reset
  ac dec 20 100 1g
  let loop = -v(line)/v(mirror)
  wrdata loop_code{$setting}.txt loop
end

* record the start-up from power-down at code 0
* A 1 pH break and a 1 aF injection close the loop for the transient.
alterparam code=0
alterparam lbreak=1p
alterparam cbreak=1e-18
reset
tran 5n 12u 0 20n
meas tran vline_final find v(line) at=11.9u
let settled = abs(v(line)/vline_final - 1)
meas tran settle_abs when settled=0.01 fall=last
meas tran vline_peak max v(line) from=1u to=12u
let line_settle_us = (settle_abs - 1u)*1e6
let line_overshoot_pct = (vline_peak/vline_final - 1)*100
echo "line_settle_us = $&line_settle_us"
echo "line_overshoot_pct = $&line_overshoot_pct"
.endc
.end
