cobtune replica's drive and charge over a trial, for the real-number model
.include ../cells/calibrator.spice
.include ../cells/bias.spice

* One trial of the replica at code 32 with ideal edges, then a charge ramp
* The model's step is the taps' DC difference, but the taps sag each time the input chopper moves the
* pair's gates onto them, so the replica integrates a little less. The model's node capacitance is the
* small-signal one at 250 kHz, but the nodes carry gates whose charge is not linear over the trial's
* 70 mV, so a constant current shows the capacitance that a trial integrates on.

vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias

* code 32
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}

* a trial from t0: eight cycles on the step, one parked, the swap, eight cycles reversed, parked
* then the short from t1, released at t2 for a current into the nodes with the inputs parked
.param t0=1u tw=500n tp=62.5n tr=1n t1=2.5u t2=3u tq=1u iq=0.3u
vrst rst 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
vrstb rstb 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd})
vhold hold 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t0+tw} 0 {t0+tw+tr} {vdd} {t0+tw+tp} {vdd} {t0+tw+tp+tr} 0 {t0+2*tw+tp} 0 {t0+2*tw+tp+tr} {vdd})
vholdb holdb 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tw} {vdd} {t0+tw+tr} 0 {t0+tw+tp} 0 {t0+tw+tp+tr} {vdd} {t0+2*tw+tp} {vdd} {t0+2*tw+tp+tr} 0)
vina ina 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tw} {vdd} {t0+tw+tr} 0)
vinab inab 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t0+tw} 0 {t0+tw+tr} {vdd})
vinb inb 0 pwl(0 0 {t0+tw+tp} 0 {t0+tw+tp+tr} {vdd} {t0+2*tw+tp} {vdd} {t0+2*tw+tp+tr} 0)
vinbb inbb 0 pwl(0 {vdd} {t0+tw+tp} {vdd} {t0+tw+tp+tr} 0 {t0+2*tw+tp} 0 {t0+2*tw+tp+tr} {vdd})
* the output chopper breaks before it makes, and stays swapped
vchoa choa 0 pwl(0 {vdd} {t0+tw+tp} {vdd} {t0+tw+tp+tr} 0)
vchoab choab 0 pwl(0 0 {t0+tw+tp} 0 {t0+tw+tp+tr} {vdd})
vchob chob 0 pwl(0 0 {t0+tw+tp+2*tr} 0 {t0+tw+tp+3*tr} {vdd})
vchobb chobb 0 pwl(0 {vdd} {t0+tw+tp+2*tr} {vdd} {t0+tw+tp+3*tr} 0)
vlow low 0 0
vhigh high 0 {vdd}
xcal vcm vgate vcasp b0 b1 b2 b3 b4 b5 low high rst rstb hold holdb ina inab inb inbb choa choab chob chobb low cmp pd pdb pd pdb vdda 0 calibrator

* 0.3 uA for 1 us takes the nodes through about 70 mV, the trial's range
iq xcal.cn xcal.cp pwl(0 0 {t2} 0 {t2+tr} {iq} {t2+tq} {iq} {t2+tq+tr} 0)

.control
tran 0.5n 4.1u 0 1n

* The replica's drive: the gates' difference over each phase and the parked cycle after it, per phase
let vin = v(xcal.rip) - v(xcal.rin)
meas tran area_a integ vin from=1u to=1.5625u
meas tran area_b integ vin from=1.5625u to=2.125u
let drive = (area_a - area_b)/(2*500n)
echo "figure v_drive 0 $&drive"

* The charge ramp
let vd = v(xcal.cp) - v(xcal.cn)
meas tran ramp_start find vd at=2.999u
meas tran ramp_end find vd at=4.002u
let ramp = ramp_end - ramp_start
echo "figure ramp_v 0 $&ramp"
echo "figure ramp_i 0 0.3e-6"
echo "figure ramp_t 0 1e-6"
.endc
.end
