cobtune bias start-up from power-down
.include ../cells/bias.spice

vdda vdda 0 {vdd}
vtest vtest 0 {vdd}
vcm vcm 0 0.9
vpd pd0 0 pulse({vdd} 0 1u 1n 1n 1 2)
rpd pd0 pd 1k
vpdb pdb0 0 pulse(0 {vdd} 1u 1n 1n 1 2)
rpdb pdb0 pdb 1k
* iref starts with pd falling
iref vdda iref pwl(0 0 1u 0 1.001u 2u)
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias

* gate line load, about 1700 unit gates
xload lineload vgate 0 0 sky130_fd_pr__nfet_01v8 w=1700 l=4 nf=1700 ad=493 as=493 pd=4386 ps=4386
vload lineload 0 0.3
* copies of the tail's 20-unit fixed part at the ends of its drain range, 0.15 to 0.25 V from code 58 to code 6
* a one-finger probe would read the kit's corner shift of threshold, which grows as the total width falls
xprobe probe vgate 0 0 sky130_fd_pr__nfet_01v8 w=26 l=4 nf=20 ad=7.54 as=7.54 pd=63.6 ps=63.6
vprobe probe 0 0.25
xprobelow probelow vgate 0 0 sky130_fd_pr__nfet_01v8 w=26 l=4 nf=20 ad=7.54 as=7.54 pd=63.6 ps=63.6
vprobelow probelow 0 0.15
* cascoded load at 1 uA, gate set by a diode
xldiode ldg ldg vtest vtest sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
ild ldg 0 1u
xload1 ls ldg vtest vtest sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
xcas1 ld vcasp ls vtest sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
vld ld 0 0.9

.tran 5n 8u 0 10n
.control
run
let iunit = -i(vprobe)*1e9/20
meas tran iunit_na find iunit at=7.9u
let iunitlow = -i(vprobelow)*1e9/20
meas tran iunit_low_na find iunitlow at=7.9u
* error against the reference's share, 2 uA over 31 units
let unit_error_pct = (iunit_na/(2000/31) - 1)*100
let unit_error_low_pct = (iunit_low_na/(2000/31) - 1)*100
echo "unit_error_pct = $&unit_error_pct"
echo "unit_error_low_pct = $&unit_error_low_pct"
let err = abs(iunit/iunit_na - 1)
meas tran settle_abs when err=0.005 fall=last
let settle_us = (settle_abs - 1u)*1e6
echo "settle_us = $&settle_us"
let vsd = (v(vtest) - v(ls))*1e3
meas tran vsd_load_mv find vsd at=7.9u
meas tran ipd_avg avg i(vdda) from=0.2u to=0.9u
meas tran iact_avg avg i(vdda) from=7u to=7.9u
let ipd_na = -ipd_avg*1e9
let iactive_ua = -iact_avg*1e6
echo "ipd_na = $&ipd_na"
echo "iactive_ua = $&iactive_ua"
.endc
.end
