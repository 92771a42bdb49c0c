cobtune calibration with a 24 MHz clock, whose 375 kHz target lies above code 63
.include range_rig.spice

.param period=41.667n
.end
