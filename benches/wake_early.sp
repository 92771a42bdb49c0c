cobtune wake-up with pd released 20 us before en
.include wake_rig.spice

* bias settled for 20 us before en, so the code must equal the wake bench's
.param ten=22u tpd=2u trefoff=0.8u
.end
