# cobtune damping transconductor layout

# Seven fingers, every unit 7/5 of the transconductor's
set cell damping
set fingers 7
set unit 1.855
set half_unit 0.925

source [file join [file dirname [info script]] transconductor.tcl]
