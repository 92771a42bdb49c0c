# Layout painting helpers

proc grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Snap the centre first, so that a cut never loses its size to rounding at both edges
proc pad {layer x y half_width half_height} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Via with its metals, stretched along y unless told h
proc via {level x y {stretch v}} {
    switch $level {
        1 {
            pad via1 $x $y 0.13 0.13
            if {$stretch eq "h"} {set size {0.16 0.13}} else {set size {0.13 0.16}}
            pad m1 $x $y {*}$size
            pad m2 $x $y {*}$size
        }
        2 {
            pad via2 $x $y 0.14 0.14
            pad m2 $x $y 0.14 0.185
            pad m3 $x $y 0.165 0.165
        }
        3 {
            pad via3 $x $y 0.16 0.16
            pad m3 $x $y 0.19 0.16
            pad m4 $x $y 0.165 0.165
        }
        4 {
            pad via4 $x $y 0.59 0.59
            pad m5 $x $y 0.8 0.8
        }
    }
}

# Label the ports in order, each on a shape painted in the top cell
proc label_ports {ports} {
    global port_box
    set index 1
    foreach net $ports {
        lassign $port_box($net) x1 y1 x2 y2 layer
        box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
        paint $layer
        label $net c $layer
        port make $index
        incr index
    }
}

# Write the GDS and leave Magic
proc write_cell {cell} {
    select top cell
    puts "$cell: [box width] x [box height] um"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    puts "$cell: wrote build/gds/$cell.gds"
    quit -noprompt
}
