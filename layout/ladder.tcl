# cobtune reference ladder layout

# String units and their row
set units 22
set res_w 5.73
set res_l 3.55
set res_pitch [expr {$res_w + 0.48}]
set string_half 4.7

# Head metal and guard ring of the kit's string cell, about a unit's centre
set head_half_width 2.845
set head_inner 1.75
set head_outer 3.795
set head_y 2.77
set ring_reach 3.43
set ring_y 4.42

# Taps, as junctions counted from thn
set step_junction 4
set centre_junction 11

# Wiring grid
set gap 0.5
set track_pitch 0.7
set spine_pitch 0.8
set sense_offset 1.5

drc off
load ladder -silent
units microns

# Painting helpers
source [file join [file dirname [info script]] paint.tcl]

# Kit devices, one generated cell for each size
array set generator {
    n sky130_fd_pr__nfet_01v8
    p sky130_fd_pr__pfet_01v8
    mim sky130_fd_pr__cap_mim_m3_1
    res sky130_fd_pr__res_high_po_5p73
}

proc device_cell {kind w l} {
    global generator cells
    set key "$kind $w $l"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        switch $kind {
            res {magic::gencell sky130::$generator($kind) scratch w $w l $l nx [expr {$::units + 2}]}
            mim {magic::gencell sky130::$generator($kind) scratch w $w l $l}
            default {magic::gencell sky130::$generator($kind) scratch w $w l $l nf 1 guard 0}
        }
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {kind w l x y {orientation {}}} {
    box values 0 0 0 0
    getcell [device_cell $kind $w $l] {*}$orientation child 0 0 parent [grid $x] [grid $y]
}

# Outline and terminals of one finger, about its centre
proc half_width {kind w l} {
    if {$kind eq "p"} {return [expr {$l / 2.0 + 0.47}]}
    return [expr {$l / 2.0 + 0.29}]
}

proc half_height {kind w l} {
    if {$kind eq "p"} {return [expr {$w / 2.0 + 0.5}]}
    return [expr {$w / 2.0 + 0.44}]
}

proc terminal {kind w l which} {
    switch $which {
        left {return [list [expr {-$l / 2.0 - 0.145}] 0]}
        right {return [list [expr {$l / 2.0 + 0.145}] 0]}
    }
    if {$kind eq "p"} {set contact_gap 0.205} else {set contact_gap 0.16}
    return [list 0 [expr {$w / 2.0 + $contact_gap + 0.13}]]
}

# Row building
# A finger lists kind, w, l, left net, gate net, right net, sides and x.
# Its sides say whether each source or drain drops to the band below (d) or rises to the band above (u), where its gate goes too.
proc repeat {count spec} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {lappend list $spec}
    return $list
}

proc lineup {specs {x 0}} {
    set row {}
    foreach spec $specs {
        lassign $spec kind w l
        if {$kind eq "space"} {
            set x [expr {$x + $w}]
            continue
        }
        set half [half_width $kind $w $l]
        set x [expr {$x + $half}]
        lappend row [concat $spec $x]
        set x [expr {$x + $half + $::gap}]
    }
    return $row
}

# Shift a row so that it sits about x = 0
proc centred {row} {
    set first [lindex $row 0]
    set last [lindex $row end]
    set x1 [expr {[lindex $first end] - [half_width {*}[lrange $first 0 2]]}]
    set x2 [expr {[lindex $last end] + [half_width {*}[lrange $last 0 2]]}]
    set shift [grid [expr {-($x1 + $x2) / 2.0}]]
    set shifted {}
    foreach finger $row {lappend shifted [lreplace $finger end end [expr {[lindex $finger end] + $shift}]]}
    return $shifted
}

# Tracks fed from the row below come first in a band, those fed from above last, so their straps never meet
proc request {band group net} {
    global band_nets
    if {$net ni $band_nets($band,$group)} {lappend band_nets($band,$group) $net}
}

proc track_y {band group net} {
    global band_y band_nets track_pitch
    set index [lsearch -exact $band_nets($band,$group) $net]
    if {$group eq "upper"} {incr index [llength $band_nets($band,lower)]}
    return [expr {$band_y($band) + 0.5 + $index * $track_pitch}]
}

# Drop a terminal on its track through a via1, an m2 strap and a via2
proc connect {x y band group net {stretch v}} {
    global track_points
    set ty [track_y $band $group $net]
    via 1 $x $y $stretch
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via 2 $x $ty
    lappend track_points($band,$group,$net) $x
}

proc extend {x1 x2} {
    global xmin xmax
    set xmin [expr {min($xmin, $x1)}]
    set xmax [expr {max($xmax, $x2)}]
}

# Tap a ring's li corner and take it to the band above, side -1 leaving to the left and 1 to the right
proc ring_tap {x y side band net} {
    pad mcon $x $y 0.085 0.085
    set middle [expr {$x + $side * 0.25}]
    rect m1 [expr {$middle - 0.395}] [expr {$y - 0.16}] [expr {$middle + 0.395}] [expr {$y + 0.16}]
    connect [expr {$x + $side * 0.5}] $y $band lower $net
}

# Guard ring on the centre lines of the box, tapped at its top left corner
# The kit's ring helpers read the box in internal units.
proc ring {type net x1 y1 x2 y2 band} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    units default
    if {$type eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    units microns
    ring_tap $x1 $y2 -1 $band $net
    extend [expr {$x1 - 1}] [expr {$x2 + 1}]
}

proc draw_row {index ring fingers} {
    global row_y
    set y $row_y($index)
    set above [expr {$index + 1}]
    set top 0
    foreach finger $fingers {
        lassign $finger kind w l left gate right sides x
        set top [expr {max($top, [half_height $kind $w $l])}]
        place $kind $w $l $x $y
        foreach which {left right} net [list $left $right] side [split $sides ""] {
            lassign [terminal $kind $w $l $which] dx dy
            if {$side eq "u"} {
                connect [expr {$x + $dx}] [expr {$y + $dy}] $above lower $net
            } else {
                connect [expr {$x + $dx}] [expr {$y + $dy}] $index upper $net
            }
        }
        lassign [terminal $kind $w $l gate] dx dy
        connect $x [expr {$y + $dy}] $above lower $gate h
    }
    set first [lindex $fingers 0]
    set last [lindex $fingers end]
    set x1 [expr {[lindex $first end] - [half_width {*}[lrange $first 0 2]] - 0.6}]
    set x2 [expr {[lindex $last end] + [half_width {*}[lrange $last 0 2]] + 0.6}]
    set margin [expr {$top + 0.6}]
    ring {*}$ring $x1 [expr {$y - $margin}] $x2 [expr {$y + $margin}] $above
}

# String positions, a dummy at each end
proc unit_x {position} {
    return [expr {($position - ($::units + 1) / 2.0) * $::res_pitch}]
}

# Junction j joins units j and j + 1 and lies along the top when j is odd. Junctions 0 and units are the string's ends.
proc junction_x {j} {
    if {$j == 0} {return [unit_x 1]}
    if {$j == $::units} {return [unit_x $::units]}
    return [expr {([unit_x $j] + [unit_x [expr {$j + 1}]]) / 2.0}]
}

proc junction_side {j} {
    return [expr {$j % 2 ? 1 : -1}]
}

# Port pin on met4 straight above a tap
proc pin {net x y} {
    global port_box
    via 1 $x $y
    via 2 $x $y
    pad m3 $x $y 0.35 0.35
    via 3 $x $y
    pad m4 $x $y 0.5 0.5
    set port_box($net) [list [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] metal4]
}

array set tap_junction [list thn 0 sn $step_junction sc $centre_junction sp [expr {$units - $step_junction}] thp $units]

proc string_requests {index} {
    foreach net {vssa thn thp} {request $index upper $net}
    foreach net {vssa sc} {request [expr {$index + 1}] lower $net}
}

proc draw_string {index} {
    global row_y units head_y head_half_width head_inner head_outer ring_reach ring_y tap_junction sense_offset
    set y $row_y($index)
    set above [expr {$index + 1}]
    place res $::res_w $::res_l 0 $y

    # Join the units in string order with full-width met1
    for {set j 1} {$j < $units} {incr j} {
        set near [expr {$y + [junction_side $j] * $head_inner}]
        set far [expr {$y + [junction_side $j] * $head_outer}]
        set x1 [expr {[unit_x $j] - $head_half_width}]
        set x2 [expr {[unit_x [expr {$j + 1}]] + $head_half_width}]
        rect m1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    }

    # Tie both ends of each dummy to ground
    foreach position [list 0 [expr {$units + 1}]] {
        connect [unit_x $position] [expr {$y - $head_y}] $index upper vssa
        connect [unit_x $position] [expr {$y + $head_y}] $above lower vssa
    }

    # Put a pin straight on each tap
    foreach net {thn sn sc sp thp} {
        set j $tap_junction($net)
        set tap_y($net) [expr {$y + [junction_side $j] * $head_y}]
        pin $net [junction_x $j] $tap_y($net)
    }

    # Feed the string's ends beside their pins
    # The string current then never flows under a threshold pin, so the drop in its vias stays out of the threshold.
    connect [expr {[unit_x 1] - $sense_offset}] $tap_y(thn) $index upper thn
    connect [expr {[unit_x $units] + $sense_offset}] $tap_y(thp) $index upper thp
    connect [junction_x $tap_junction(sc)] $tap_y(sc) $above lower sc

    # Tap the kit's guard ring at both top corners
    set ring_x [expr {[unit_x [expr {$units + 1}]] + $ring_reach}]
    ring_tap [expr {-$ring_x}] [expr {$y + $ring_y}] -1 $above vssa
    ring_tap $ring_x [expr {$y + $ring_y}] 1 $above vssa
    extend [expr {-$ring_x - 1}] [expr {$ring_x + 1}]
}

# Sink rows, left aligned under the string
set string_left [expr {[unit_x 0] - $ring_reach + 0.6}]
set sink_rows 8
set sink_row [lineup [repeat 25 [list n 1 4 vssa vgate thn dd]] $string_left]

# Servo buffer, its pair side by side between the halves of its tail
set tail_finger [list n 1 4 vssa vgate tail dd]
set a [list n 4 2 tail sc mirror dd]
set b [list n 4 2 tail vcm drive dd]
set pair_dummy [list n 4 2 vssa vssa vssa dd]
set buffer_row [centred [lineup [concat [repeat 10 $tail_finger] [list $pair_dummy $a $b $b $a $pair_dummy] [repeat 10 $tail_finger]]]]

# Mirror load and the top source
set pmos_row [centred [lineup [concat \
    [list [list p 2 2 vdda mirror mirror dd] [list p 2 2 vdda mirror drive dd] {space 1.5}] \
    [repeat 8 [list p 5 1 vdda drive thp dd]]]]]

# Stack of rows, bottom up, each between two bands of tracks
set rows {}
for {set k 0} {$k < $sink_rows} {incr k} {lappend rows [list {p vssa} $sink_row]}
lappend rows [list {p vssa} $buffer_row] [list {n vdda} $pmos_row] [list string {}]

# Gather the nets of each band
set row_count [llength $rows]
for {set band 0} {$band <= $row_count} {incr band} {
    set band_nets($band,lower) {}
    set band_nets($band,upper) {}
}
for {set i 0} {$i < $row_count} {incr i} {
    lassign [lindex $rows $i] ring fingers
    if {$ring eq "string"} {
        string_requests $i
        continue
    }
    request [expr {$i + 1}] lower [lindex $ring 1]
    foreach finger $fingers {
        lassign $finger kind w l left gate right sides
        request [expr {$i + 1}] lower $gate
        foreach net [list $left $right] side [split $sides ""] {
            if {$side eq "u"} {request [expr {$i + 1}] lower $net} else {request $i upper $net}
        }
    }
}

# Place the bands and rows upwards
set y 0
for {set i 0} {$i <= $row_count} {incr i} {
    set band_y($i) $y
    set tracks [expr {[llength $band_nets($i,lower)] + [llength $band_nets($i,upper)]}]
    set y [expr {$y + max($tracks * $track_pitch + 0.6, 1.5)}]
    if {$i == $row_count} break
    lassign [lindex $rows $i] ring fingers
    set top $string_half
    if {$ring ne "string"} {
        set top 0
        foreach finger $fingers {
            set top [expr {max($top, [half_height {*}[lrange $finger 0 2]])}]
        }
    }
    set row_y($i) [expr {$y + $top + 1.5}]
    set y [expr {$y + 2 * ($top + 1.5)}]
}

# Draw the rows
puts "ladder: drawing $row_count rows"
set xmin 0
set xmax 0
for {set i 0} {$i < $row_count} {incr i} {
    lassign [lindex $rows $i] ring fingers
    if {$ring eq "string"} {
        draw_string $i
    } else {
        draw_row $i $ring $fingers
    }
}

# Spines on met4, ground side on the left and the buffer's nets on the right
# The Miller capacitor's top plate strap needs drive as the innermost spine on its side.
set left_nets {thn vgate vssa}
set right_nets {drive thp mirror sc vcm vdda}
set k 0
foreach net $left_nets {
    set spine_x($net) [expr {$xmin - 1.5 - $k * $spine_pitch}]
    incr k
}
set k 0
foreach net $right_nets {
    set spine_x($net) [expr {$xmax + 1.5 + $k * $spine_pitch}]
    incr k
}

# Miller capacitor beside the sink rows and under the buffer's band
# It is mirrored, so that its bottom plate contact faces away from the spines.
# Its right edge sits on xmax, so that its bottom plate clears the sink rows' met3 tracks by 0.67 um.
set mim_side 21
set mim_reach 11.43
set mim_half_height 10.7
set mim_x [expr {$xmax - $mim_reach}]
set mim_y [expr {$band_y($sink_rows) - 1.5 - $mim_half_height}]
place mim $mim_side $mim_side $mim_x $mim_y h

# Strap the top plate to drive and the bottom plate to thp
rect m4 [expr {$mim_x + 6}] [expr {$mim_y + 1.5}] [expr {$spine_x(drive) + 0.2}] [expr {$mim_y + 2.5}]
lappend spine_points(drive) [expr {$mim_y + 2}]
set tie_y [expr {$mim_y - 4}]
rect m3 [expr {$mim_x + 7}] [expr {$tie_y - 0.5}] [expr {$spine_x(thp) + 0.2}] [expr {$tie_y + 0.5}]
via 3 $spine_x(thp) $tie_y
lappend spine_points(thp) $tie_y

# Tracks on met3, each to its spine
foreach key [lsort [array names track_points]] {
    lassign [split $key ,] band group net
    set ty [track_y $band $group $net]
    set xs $track_points($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via 3 $spine_x($net) $ty
        lappend spine_points($net) $ty
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.17}]
}

foreach net [array names spine_x] {
    set sx $spine_x($net)
    set y1 [expr {[tcl::mathfunc::min {*}$spine_points($net)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_points($net)] + 0.5}]
    rect m4 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    if {![info exists port_box($net)]} {
        set port_box($net) [list [expr {$sx - 0.2}] [expr {$y2 - 0.4}] [expr {$sx + 0.2}] $y2 metal4]
    }
}

# Label the ports in order
set index 1
foreach net {sp sn sc thp thn vcm vgate vdda vssa} {
    lassign $port_box($net) x1 y1 x2 y2 layer
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "ladder: [box width] x [box height] um"
file mkdir build/gds
gds write build/gds/ladder.gds
puts "ladder: wrote build/gds/ladder.gds"
quit -noprompt
