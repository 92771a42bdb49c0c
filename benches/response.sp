cobtune response and noise at a held code
.include ../cells/control_held.spice
.include ../cells/cobtune.spice

* the command bench appends held, the code that the calibration locked, and vicm, the input common mode
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdda iref 2u
riref vdda iref 50meg
vclk clk 0 0
ven en 0 0
vpd pd 0 0

* differential input through 1 kOhm a side
vdiff vd 0 dc 0 ac 1
vic ic 0 {vicm}
einp sp ic vd 0 0.5
einn sn ic vd 0 -0.5
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn outp outn vcm iref clk en pd 0 code0 code1 code2 code3 code4 code5 lock limit vdda 0 vccd 0 cobtune
xadcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xadcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.control
* mismatch draw of schematic devices, compared with the calibration deck
op
print @m.xdut.xfilter.xdummy.xpair1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xcalibrator.xdummy.xpair2.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xbias.xloop.xcassink.msky130_fd_pr__nfet_01v8[delvto]
let held_code = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9) + 8*(v(code3) gt 0.9) + 16*(v(code4) gt 0.9) + 32*(v(code5) gt 0.9)
echo "held_code = $&held_code"

* output offset at zero input, untrimmed, since the calibration does not touch it
let offset_mv = (v(outp) - v(outn))*1e3
echo "offset_mv = $&offset_mv"

* response at the held code
* The sweep runs to 100 MHz, so that the floor above the band and the attenuation at the clock show.
ac dec 40 1k 100meg
let h = v(outp) - v(outn)
let hdb = db(h)
let ph = 180/pi*cph(h)
meas ac dc_db find hdb at=1k
meas ac f0 when ph=-90
meas ac gain_f0 find hdb when ph=-90
meas ac peak max hdb
meas ac gain_clock find hdb at=16meg
set wr_singlescale
wrdata response_ac.txt hdb ph
let f0_khz = f0/1e3
let gain_f0_db = gain_f0 - dc_db
let peaking_db = peak - dc_db
let atten_clock_db = dc_db - gain_clock
echo "f0_khz = $&f0_khz"
echo "gain_f0_db = $&gain_f0_db"
echo "peaking_db = $&peaking_db"
echo "atten_clock_db = $&atten_clock_db"

* input-referred noise, the clocked parts idle
noise v(outp,outn) vdiff dec 20 1 250k
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
