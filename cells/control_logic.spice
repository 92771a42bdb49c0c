* Calibration sequencer, co-simulated

.subckt control_logic clk en pd retune cmp
+ a_main0 a_main1 a_main2 a_main3 a_main4 a_main5
+ a_rep0 a_rep1 a_rep2 a_rep3 a_rep4 a_rep5
+ a_az a_rst a_hold a_ina a_inb a_chop a_strobe a_lock a_limit a_sleep
+ vccd vssd

* Sample the inputs
ain [clk en pd retune cmp] [d_clk d_en d_pd d_retune d_cmp] control_in
.model control_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=50p fall_delay=50p

* Run the sequencer
* Icarus orders the d_cosim ports as the module declares them, inputs first, then outputs, each vector MSB first.
afsm [d_clk d_en d_pd d_retune d_cmp]
+ [d_main5 d_main4 d_main3 d_main2 d_main1 d_main0
+ d_rep5 d_rep4 d_rep3 d_rep2 d_rep1 d_rep0
+ d_az d_rst d_hold d_ina d_inb d_chop d_strobe d_lock d_limit d_sleep] control_fsm
.model control_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cobtune_fsm.vvp"] delay=300p

* Drive the buffer inputs
aout [d_main0 d_main1 d_main2 d_main3 d_main4 d_main5
+ d_rep0 d_rep1 d_rep2 d_rep3 d_rep4 d_rep5
+ d_az d_rst d_hold d_ina d_inb d_chop d_strobe d_lock d_limit d_sleep]
+ [a_main0 a_main1 a_main2 a_main3 a_main4 a_main5
+ a_rep0 a_rep1 a_rep2 a_rep3 a_rep4 a_rep5
+ a_az a_rst a_hold a_ina a_inb a_chop a_strobe a_lock a_limit a_sleep] control_out
.model control_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=200p t_fall=200p

.ends control_logic
