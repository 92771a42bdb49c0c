cobtune wake-up from power-down with 100 mV differential in
.include wake_rig.spice

* pd, en and iref on one edge, after 8 us of power-down with the reference left on for the first 6 us
.param ten=8u tpd=8u trefoff=6u
.end
