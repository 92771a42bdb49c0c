cobtune wake-up from power-down with 100 mV differential in
.include wake_rig.spice

* pd, en and iref on one edge
.param ten=2u tpd=2u
.end
