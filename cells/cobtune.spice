* cobtune top level
.include control.spice
.include bias.spice
.include biquad.spice
.include calibrator.spice

.subckt cobtune inp inn outp outn vcm iref clk en pd retune code0 code1 code2 code3 code4 code5 lock limit vdda vssa vccd vssd

* calibration logic and its buffers
Xcontrol clk en pd retune cmp code0 code1 code2 code3 code4 code5 rep0 rep1 rep2 rep3 rep4 rep5
+ az azb rst rstb hold holdb ina inab inb inbb choa choab chob chobb strobe lock limit pda pdab sleep sleepb vccd vssd control

* gate line and cascode bias
Xbias iref vgate vcasp vcm pda pdab vdda vssa bias

* filter
Xfilter inp inn outp outn vcm vgate vcasp pda pdab code0 code1 code2 code3 code4 code5 vdda vssa biquad

* replica and comparator
Xcalibrator vcm vgate vcasp rep0 rep1 rep2 rep3 rep4 rep5 az azb rst rstb hold holdb ina inab inb inbb choa choab chob chobb strobe cmp pda pdab sleep sleepb vdda vssa calibrator

* wire estimate, the gate line runs to every block
Cw_gate vgate vssa 2p

.ends cobtune
