* Calibration control

* Window controls and strobe
* Each window control and its complement share one first stage, and all five pairs are built alike, so that their edges keep the clock spacing.
.subckt control_window a_az a_rst a_hold a_ina a_inb a_strobe az azb rst rstb hold holdb ina inab inb inbb strobe vccd vssd
xbaza a_az vssd vssd vccd vccd b_az sky130_fd_sc_hd__buf_2
xbazb b_az vssd vssd vccd vccd az sky130_fd_sc_hd__buf_2
xiaz b_az vssd vssd vccd vccd azb sky130_fd_sc_hd__inv_2
xbrsta a_rst vssd vssd vccd vccd b_rst sky130_fd_sc_hd__buf_2
xbrstb b_rst vssd vssd vccd vccd rst sky130_fd_sc_hd__buf_2
xirst b_rst vssd vssd vccd vccd rstb sky130_fd_sc_hd__inv_2
xbholda a_hold vssd vssd vccd vccd b_hold sky130_fd_sc_hd__buf_2
xbholdb b_hold vssd vssd vccd vccd hold sky130_fd_sc_hd__buf_2
xihold b_hold vssd vssd vccd vccd holdb sky130_fd_sc_hd__inv_2
xbinaa a_ina vssd vssd vccd vccd b_ina sky130_fd_sc_hd__buf_2
xbinab b_ina vssd vssd vccd vccd ina sky130_fd_sc_hd__buf_2
xiina b_ina vssd vssd vccd vccd inab sky130_fd_sc_hd__inv_2
xbinba a_inb vssd vssd vccd vccd b_inb sky130_fd_sc_hd__buf_2
xbinbb b_inb vssd vssd vccd vccd inb sky130_fd_sc_hd__buf_2
xiinb b_inb vssd vssd vccd vccd inbb sky130_fd_sc_hd__inv_2
xbstrobea a_strobe vssd vssd vccd vccd b_strobe sky130_fd_sc_hd__buf_2
xbstrobeb b_strobe vssd vssd vccd vccd strobe sky130_fd_sc_hd__buf_2
.ends control_window

.subckt control clk en pd retune cmp
+ code_main0 code_main1 code_main2 code_main3 code_main4 code_main5
+ code_rep0 code_rep1 code_rep2 code_rep3 code_rep4 code_rep5
+ az azb rst rstb hold holdb ina inab inb inbb choa choab chob chobb strobe lock limit pda pdab sleep sleepb
+ vccd vssd

* Sequencer and its bridges
Xlogic clk en pd retune cmp
+ a_main0 a_main1 a_main2 a_main3 a_main4 a_main5
+ a_rep0 a_rep1 a_rep2 a_rep3 a_rep4 a_rep5
+ a_az a_rst a_hold a_ina a_inb a_chop a_strobe a_lock a_limit a_sleep
+ vccd vssd control_logic

* Buffer the codes
xbm0a a_main0 vssd vssd vccd vccd b_main0 sky130_fd_sc_hd__buf_2
xbm0b b_main0 vssd vssd vccd vccd code_main0 sky130_fd_sc_hd__buf_2
xbm1a a_main1 vssd vssd vccd vccd b_main1 sky130_fd_sc_hd__buf_2
xbm1b b_main1 vssd vssd vccd vccd code_main1 sky130_fd_sc_hd__buf_2
xbm2a a_main2 vssd vssd vccd vccd b_main2 sky130_fd_sc_hd__buf_2
xbm2b b_main2 vssd vssd vccd vccd code_main2 sky130_fd_sc_hd__buf_2
xbm3a a_main3 vssd vssd vccd vccd b_main3 sky130_fd_sc_hd__buf_2
xbm3b b_main3 vssd vssd vccd vccd code_main3 sky130_fd_sc_hd__buf_2
xbm4a a_main4 vssd vssd vccd vccd b_main4 sky130_fd_sc_hd__buf_2
xbm4b b_main4 vssd vssd vccd vccd code_main4 sky130_fd_sc_hd__buf_2
xbm5a a_main5 vssd vssd vccd vccd b_main5 sky130_fd_sc_hd__buf_2
xbm5b b_main5 vssd vssd vccd vccd code_main5 sky130_fd_sc_hd__buf_2
xbr0a a_rep0 vssd vssd vccd vccd b_rep0 sky130_fd_sc_hd__buf_2
xbr0b b_rep0 vssd vssd vccd vccd code_rep0 sky130_fd_sc_hd__buf_2
xbr1a a_rep1 vssd vssd vccd vccd b_rep1 sky130_fd_sc_hd__buf_2
xbr1b b_rep1 vssd vssd vccd vccd code_rep1 sky130_fd_sc_hd__buf_2
xbr2a a_rep2 vssd vssd vccd vccd b_rep2 sky130_fd_sc_hd__buf_2
xbr2b b_rep2 vssd vssd vccd vccd code_rep2 sky130_fd_sc_hd__buf_2
xbr3a a_rep3 vssd vssd vccd vccd b_rep3 sky130_fd_sc_hd__buf_2
xbr3b b_rep3 vssd vssd vccd vccd code_rep3 sky130_fd_sc_hd__buf_2
xbr4a a_rep4 vssd vssd vccd vccd b_rep4 sky130_fd_sc_hd__buf_2
xbr4b b_rep4 vssd vssd vccd vccd code_rep4 sky130_fd_sc_hd__buf_2
xbr5a a_rep5 vssd vssd vccd vccd b_rep5 sky130_fd_sc_hd__buf_2
xbr5b b_rep5 vssd vssd vccd vccd code_rep5 sky130_fd_sc_hd__buf_2

* Buffer the window controls and strobe
Xwindow a_az a_rst a_hold a_ina a_inb a_strobe az azb rst rstb hold holdb ina inab inb inbb strobe vccd vssd control_window

* Split chop into two phases that never overlap
* Each phase waits until the other's drivers have fallen, so the output chopper breaks before it makes.
* An overlap of one nanosecond shorts the replica capacitors through two switches and loses several percent of the ramp.
xbchopa a_chop vssd vssd vccd vccd b_chop sky130_fd_sc_hd__buf_2
xichop b_chop vssd vssd vccd vccd n_chop sky130_fd_sc_hd__inv_2
xnora b_chop late_b vssd vssd vccd vccd phase_a sky130_fd_sc_hd__nor2_1
xnorb n_chop late_a vssd vssd vccd vccd phase_b sky130_fd_sc_hd__nor2_1
xbchoa phase_a vssd vssd vccd vccd choa sky130_fd_sc_hd__buf_2
xichoa phase_a vssd vssd vccd vccd choab sky130_fd_sc_hd__inv_2
xbchob phase_b vssd vssd vccd vccd chob sky130_fd_sc_hd__buf_2
xichob phase_b vssd vssd vccd vccd chobb sky130_fd_sc_hd__inv_2
xdla choa vssd vssd vccd vccd late_a sky130_fd_sc_hd__clkdlybuf4s25_1
xdlb chob vssd vssd vccd vccd late_b sky130_fd_sc_hd__clkdlybuf4s25_1

* Buffer lock
xblocka a_lock vssd vssd vccd vccd b_lock sky130_fd_sc_hd__buf_2
xblockb b_lock vssd vssd vccd vccd lock sky130_fd_sc_hd__buf_2

* Buffer limit
xblimita a_limit vssd vssd vccd vccd b_limit sky130_fd_sc_hd__buf_2
xblimitb b_limit vssd vssd vccd vccd limit sky130_fd_sc_hd__buf_2

* Buffer pd for the clamps
xbpda pd vssd vssd vccd vccd b_pd sky130_fd_sc_hd__buf_2
xbpdb b_pd vssd vssd vccd vccd pda sky130_fd_sc_hd__buf_2
xipd b_pd vssd vssd vccd vccd pdab sky130_fd_sc_hd__inv_2

* Buffer sleep for the calibrator
xbsleepa a_sleep vssd vssd vccd vccd b_sleep sky130_fd_sc_hd__buf_2
xbsleepb b_sleep vssd vssd vccd vccd sleep sky130_fd_sc_hd__buf_2
xisleep b_sleep vssd vssd vccd vccd sleepb sky130_fd_sc_hd__inv_2

.ends control
