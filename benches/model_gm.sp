cobtune transconductor tables for the real-number model
.include ../cells/integrator.spice
.include ../cells/damping.spice
.include ../cells/bias.spice

* the command bench appends stepv, the ladder step from the node deck, carried here as a node voltage
vstepv stepv 0 {stepv}
vdda vdda 0 {vdd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vpd pd 0 0
vpdb pdb 0 {vdd}
iref vdda iref 2u
riref vdda iref 50meg
xbias iref vgate vcasp vcm pd pdb vdda 0 bias

* code bits, set by alter
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 {vdd}

* transconductors with their outputs held at vcm, current read in the sources
* the drawn integrator as the filter runs it and as the replica runs it (half unit off),
* and the schematic 5-finger and 7-finger cells of gm_fb and gm_q
vmainp mainip 0 dc 0.9 ac 0
vmainn mainin 0 dc 0.9 ac 0
vmainop mainop 0 dc 0.9 ac 0
vmainon mainon 0 dc 0.9 ac 0
xmain mainip mainin mainop mainon mainop mainon mainop mainon vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 integrator
vrepp repip 0 dc 0.9 ac 0
vrepn repin 0 dc 0.9 ac 0
vrepop repop 0 dc 0.9 ac 0
vrepon repon 0 dc 0.9 ac 0
xrep repip repin repop repon repop repon repop repon vcm vgate vcasp b0 b1 b2 b3 b4 b5 0 vdda 0 integrator
vfbp fbip 0 dc 0.9 ac 0
vfbn fbin 0 dc 0.9 ac 0
vfbop fbop 0 dc 0.9 ac 0
vfbon fbon 0 dc 0.9 ac 0
xfb fbip fbin fbop fbon fbop fbon vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 transconductor
vdampp dampip 0 dc 0.9 ac 0
vdampn dampin 0 dc 0.9 ac 0
vdampop dampop 0 dc 0.9 ac 0
vdampon dampon 0 dc 0.9 ac 0
xdamp dampip dampin dampop dampon dampop dampon vcm vgate vcasp b0 b1 b2 b3 b4 b5 vdda vdda 0 damping

.control
* Take the step from the caller and the supply from the operating point
op
let supply = v(vdda)
set vsupply = "$&supply"
let step = v(stepv)
set v_step = "$&step"

* Set the input levels of the replica's step
let high = 0.9 + $v_step/2
let low = 0.9 - $v_step/2
set high = "$&high"
set low = "$&low"

* Sweep the codes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
let rest = $code
foreach k 0 1 2 3 4 5
let level = (rest - 2*floor(rest/2))*$vsupply
set level = "$&level"
alter vb$k dc = $level
let rest = floor(rest/2)
end

* gm with the inputs driven, differential, and its phase lag at 250 kHz against 1 kHz
alter vmainp acmag = 0.5
alter vmainn acmag = -0.5
alter vfbp acmag = 0.5
alter vfbn acmag = -0.5
alter vdampp acmag = 0.5
alter vdampn acmag = -0.5
ac lin 1 250k 250k
let lagmain = -cph(i(vmainop) - i(vmainon))
let lagfb = -cph(i(vfbop) - i(vfbon))
let lagdamp = -cph(i(vdampop) - i(vdampon))
set lag_main = "$&lagmain"
set lag_fb = "$&lagfb"
set lag_damp = "$&lagdamp"
ac lin 1 1k 1k
let gm = abs(real(i(vmainop) - i(vmainon)))
let lag = $lag_main + cph(i(vmainop) - i(vmainon))
echo "figure gm_main $code $&gm"
echo "figure lag_main $code $&lag"
let gm = abs(real(i(vfbop) - i(vfbon)))
let lag = $lag_fb + cph(i(vfbop) - i(vfbon))
echo "figure gm_fb $code $&gm"
echo "figure lag_fb $code $&lag"
let gm = abs(real(i(vdampop) - i(vdampon)))
let lag = $lag_damp + cph(i(vdampop) - i(vdampon))
echo "figure gm_damp $code $&gm"
echo "figure lag_damp $code $&lag"
alter vmainp acmag = 0
alter vmainn acmag = 0
alter vfbp acmag = 0
alter vfbn acmag = 0
alter vdampp acmag = 0
alter vdampn acmag = 0

* output conductance with the outputs driven, differential
alter vmainop acmag = 0.5
alter vmainon acmag = -0.5
alter vfbop acmag = 0.5
alter vfbon acmag = -0.5
alter vdampop acmag = 0.5
alter vdampon acmag = -0.5
alter vrepop acmag = 0.5
alter vrepon acmag = -0.5
ac lin 1 1k 1k
let g = abs(real(i(vmainop) - i(vmainon)))
echo "figure g_main $code $&g"
let g = abs(real(i(vfbop) - i(vfbon)))
echo "figure g_fb $code $&g"
let g = abs(real(i(vdampop) - i(vdampon)))
echo "figure g_damp $code $&g"
let g = abs(real(i(vrepop) - i(vrepon)))
echo "figure g_rep $code $&g"
alter vmainop acmag = 0
alter vmainon acmag = 0
alter vfbop acmag = 0
alter vfbon acmag = 0
alter vdampop acmag = 0
alter vdampon acmag = 0
alter vrepop acmag = 0
alter vrepon acmag = 0

* replica's large-signal gm over the step, both polarities
alter vrepp dc = $high
alter vrepn dc = $low
op
let diff = i(vrepop) - i(vrepon)
set plus = "$&diff"
alter vrepp dc = $low
alter vrepn dc = $high
op
let gm = abs(($plus - (i(vrepop) - i(vrepon)))/(2*$v_step))
echo "figure gm_rep $code $&gm"
alter vrepp dc = 0.9
alter vrepn dc = 0.9

* Free this code's plots, because ngspice slows as a session's plots pile up
destroy all
end
.endc
.end
