cobtune calibration with an 8 MHz clock, whose 125 kHz target lies below code 0
.include range_rig.spice

.param period=125n
.end
