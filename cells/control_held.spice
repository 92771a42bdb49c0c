* Calibration sequencer, held code

* A deck includes this file in place of control_logic.spice for .op, .ac and .noise at a held code,
* because the co-simulated sequencer cannot be started twice in one ngspice session.
.subckt control_logic clk en pd retune cmp
+ a_main0 a_main1 a_main2 a_main3 a_main4 a_main5
+ a_rep0 a_rep1 a_rep2 a_rep3 a_rep4 a_rep5
+ a_az a_rst a_hold a_ina a_inb a_chop a_strobe a_lock a_limit a_sleep
+ vccd vssd

* Hold the code at the buffer inputs
* The replica stays parked and lock high, as after a calibration.
va_main0 a_main0 vssd {vccd*(floor(held/1)-2*floor(held/2))}
va_main1 a_main1 vssd {vccd*(floor(held/2)-2*floor(held/4))}
va_main2 a_main2 vssd {vccd*(floor(held/4)-2*floor(held/8))}
va_main3 a_main3 vssd {vccd*(floor(held/8)-2*floor(held/16))}
va_main4 a_main4 vssd {vccd*(floor(held/16)-2*floor(held/32))}
va_main5 a_main5 vssd {vccd*(floor(held/32)-2*floor(held/64))}
va_rep0 a_rep0 vssd 0
va_rep1 a_rep1 vssd 0
va_rep2 a_rep2 vssd 0
va_rep3 a_rep3 vssd 0
va_rep4 a_rep4 vssd 0
va_rep5 a_rep5 vssd {vccd}
va_az a_az vssd {vccd}
va_rst a_rst vssd {vccd}
va_hold a_hold vssd {vccd}
va_ina a_ina vssd 0
va_inb a_inb vssd 0
va_chop a_chop vssd 0
va_strobe a_strobe vssd 0
va_lock a_lock vssd {vccd}
va_limit a_limit vssd 0
va_sleep a_sleep vssd {vccd}

.ends control_logic
