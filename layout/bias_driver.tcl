# cobtune gate-line driver layout

# Device sizes, one finger each
set unit_w 1.3
set unit_l 4
set sink_w 1
set sink_l 4
set cascode_w 1.5
set cascode_l 5
set helper_w 2
set helper_l 0.5
set rc_segments 4
set rc_l 21.5
set mim_side 22.4

# Reference diode rows, 16 and 15 units between dummies, 18 slots each
set reference_units {16 15}
set reference_slots 18
set unit_gap 0.3
set unit_row_pitch 2.4
# Sink rows of 20 fingers, 100 in all
set sink_rows 5
set sink_fingers 20

# Wiring grid
set track_pitch 0.7
set spine_pitch 0.8

drc off
load bias_driver -silent
units microns

# Load the painting helpers
source [file join [file dirname [info script]] paint.tcl]

# Generate kit devices, one cell for each size, each in its own guard ring
array set generator {
    n sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    res sky130_fd_pr__res_high_po_0p35
    mim sky130_fd_pr__cap_mim_m3_1
}

# A count of 0 draws one finger as the DAC draws its units, with no ring and its gate contact on top only.
proc device_cell {kind w l count} {
    global generator cells
    set key "$kind $w $l $count"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        switch $kind {
            res {magic::gencell sky130::$generator($kind) scratch w $w l $l nx $count}
            mim {magic::gencell sky130::$generator($kind) scratch w $w l $l}
            default {
                if {$count} {
                    magic::gencell sky130::$generator($kind) scratch w $w l $l nf $count guard 1
                } else {
                    magic::gencell sky130::$generator($kind) scratch w $w l $l nf 1 guard 0 topc 1 botc 0
                }
            }
        }
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {kind w l count x y {orientation {}}} {
    box values 0 0 0 0
    getcell [device_cell $kind $w $l $count] {*}$orientation child 0 0 parent [grid $x] [grid $y]
}

# Generated MOS geometry about the device's centre
# Sources and drains sit at the finger pitch, gate pads 0.16 to 0.39 um beyond the diffusion, the ring 0.785 um beyond it.
proc pitch {l} {return [expr {$l + 0.29}]}

proc strip_x {x count l k} {
    return [expr {$x + ($k - $count / 2.0) * [pitch $l]}]
}

proc gate_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.275)}]
}

proc ring_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.785)}]
}

proc ring_x {x count l side} {
    return [expr {$x + $side * ($count * [pitch $l] / 2.0 + 0.57)}]
}

# Keep met3 tracks, and drop terminals on them through met2 straps
proc track {name net y} {
    global track_y track_net track_points
    set track_y($name) $y
    set track_net($name) $net
    set track_points($name) {}
}

proc drop {x y name {stretch v}} {
    global track_y track_points
    set ty $track_y($name)
    via 1 $x $y $stretch
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via 2 $x $ty
    lappend track_points($name) $x
}

# Tie a guard ring to a track
proc ring_tie {x y name} {
    pad mcon $x $y 0.085 0.085
    drop $x $y $name
}

# Tie a lone dummy finger's gate and right side to its left side
proc dummy_ties {x y w l} {
    set left [expr {$x - $l / 2.0 - 0.145}]
    set right [expr {$x + $l / 2.0 + 0.145}]
    rect m1 [expr {$left - 0.115}] [expr {$y - 0.115}] [expr {$right + 0.115}] [expr {$y + 0.115}]
    set top [expr {$y + $w / 2.0 + 0.39}]
    rect m1 [expr {$left - 0.115}] $y [expr {$left + 0.115}] $top
    rect m1 [expr {$left - 0.115}] [expr {$top - 0.23}] [expr {$left + 0.4}] $top
}

# Join the top gate pads of fingers first to last
proc gate_bar {x y w l count first last} {
    set gy [gate_y $y $w 1]
    rect m1 [expr {[strip_x $x $count $l [expr {$first - 1}]] + 0.165}] [expr {$gy - 0.115}] \
        [expr {[strip_x $x $count $l $last] - 0.165}] [expr {$gy + 0.115}]
}

# Set the vertical positions, bottom up
set y 0.5
track vssa_low vssa $y
track line_low line [expr {$y + $track_pitch}]
set stack_ring [expr {$y + $track_pitch + 0.8}]
set sink_y0 [expr {$stack_ring + 0.785 + $sink_w / 2.0}]
set sink_y {}
for {set r 0} {$r < $sink_rows} {incr r} {
    lappend sink_y [expr {$sink_y0 + $r * ($sink_w + 1.57)}]
}
set unit_ring_low [expr {[ring_y [lindex $sink_y end] $sink_w 1] + 0.6}]
set unit_y0 [expr {$unit_ring_low + 0.6 + $unit_w / 2.0 + 0.13}]
set unit_y [list $unit_y0 [expr {$unit_y0 + $unit_row_pitch}]]
set unit_ring_high [expr {[lindex $unit_y end] + $unit_w / 2.0 + 0.44 + 0.6}]
set band [expr {$unit_ring_high + 0.8}]
set k 0
foreach {name net} {vssa_unit vssa refd_unit refd mirror mirror refd refd iref iref vcm vcm vdda vdda line line vssa vssa} {
    track $name $net [expr {$band + $k * $track_pitch}]
    incr k
}
set top_ring [expr {$band + ($k - 1) * $track_pitch + 0.8}]

# Set the horizontal positions, resistor and MIM left of the spines
set rc_x 2.1
set mim_x [expr {$rc_x + 2.07 + 0.7 + 12.13}]
# The vssa track passes under the MIM, whose bottom plate wants 1.2 um to other met3.
set mim_y 13.6
set rc_y [expr {$mim_y + 1.0}]
set spine_nets {iref vssa line mirror vcm vdda refd}
set k 0
foreach net $spine_nets {
    set spine_x($net) [expr {$mim_x + 12.13 + 1.5 + $k * $spine_pitch}]
    incr k
}
set strip0 [expr {$spine_x(refd) + 2.2}]
set sink_x [expr {$strip0 + $sink_fingers / 2.0 * [pitch $sink_l]}]

puts "bias_driver: drawing the reference, the sink and the compensation RC"

# Draw the sink rows, line on odd strips and vssa on even ones
foreach y $sink_y {
    place n $sink_w $sink_l $sink_fingers $sink_x $y
    gate_bar $sink_x $y $sink_w $sink_l $sink_fingers 1 $sink_fingers
    for {set k 0} {$k <= $sink_fingers} {incr k} {
        set x [strip_x $sink_x $sink_fingers $sink_l $k]
        if {$k % 2} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [gate_y $y $sink_w 1]
            drop $x $y line_low
        } else {
            drop $x $y vssa_low
        }
    }
}

# Tie the stack's rings to vssa
for {set k 0} {$k <= $sink_fingers} {incr k 2} {
    ring_tie [strip_x $sink_x $sink_fingers $sink_l $k] $stack_ring vssa_low
}

# Draw the reference diode rows above the sink, in a ring of their own
# Each unit is a lone finger spaced as in the DAC, so that both see the same diffusion. Every strap rises
# to the tracks, and the upper row's straps meet only their own nets at the same places.
set unit_pitch [expr {$unit_l + 0.58 + $unit_gap}]
set unit_x0 [expr {$sink_x - ($reference_slots - 1) / 2.0 * $unit_pitch}]
foreach units $reference_units y $unit_y {
    for {set j 0} {$j < $reference_slots} {incr j} {
        set x [expr {$unit_x0 + $j * $unit_pitch}]
        place n $unit_w $unit_l 0 $x [expr {$y + 0.155}]
        drop [expr {$x - $unit_l / 2.0 - 0.145}] $y vssa_unit
        if {$j == 0 || $j > $units} {
            dummy_ties $x $y $unit_w $unit_l
            continue
        }
        drop [expr {$x + $unit_l / 2.0 + 0.145}] $y refd_unit
        drop $x [gate_y $y $unit_w 1] mirror h
    }
}
set x1 [expr {$unit_x0 - $unit_l / 2.0 - 0.29 - 0.6}]
set x2 [expr {$unit_x0 + ($reference_slots - 1) * $unit_pitch + $unit_l / 2.0 + 0.29 + 0.6}]
box values [grid $x1] [grid $unit_ring_low] [grid $x2] [grid $unit_ring_high]
units default
sky130::subconn_guard_draw
units microns
ring_tie $x1 $unit_ring_high vssa_unit

# Place the pair copy above the tracks
set cascode_y [expr {$top_ring + 0.785 + $cascode_w / 2.0}]
set cascode_x [expr {$strip0 - 0.655 + [ring_x 0 1 $cascode_l 1] + 0.085}]
place nlvt $cascode_w $cascode_l 1 $cascode_x $cascode_y
drop [strip_x $cascode_x 1 $cascode_l 0] $cascode_y refd
drop [strip_x $cascode_x 1 $cascode_l 1] $cascode_y iref
drop $cascode_x [gate_y $cascode_y $cascode_w -1] vcm h
ring_tie [expr {$cascode_x + 1.3}] [ring_y $cascode_y $cascode_w -1] vssa

# Place the helper beside it
set helper_y [expr {$top_ring + 0.785 + $helper_w / 2.0}]
set helper_x [expr {[ring_x $cascode_x 1 $cascode_l 1] + 1.0 + [ring_x 0 2 $helper_l 1]}]
place n $helper_w $helper_l 2 $helper_x $helper_y
drop [strip_x $helper_x 2 $helper_l 0] $helper_y vdda
drop [strip_x $helper_x 2 $helper_l 1] $helper_y line
drop [strip_x $helper_x 2 $helper_l 2] $helper_y vdda
# Take the helper's gate out past its last strip, where its via clears the strip's
set gy [gate_y $helper_y $helper_w -1]
rect m1 [expr {[strip_x $helper_x 2 $helper_l 0] + 0.165}] [expr {$gy - 0.115}] [expr {$helper_x + 1.46}] [expr {$gy + 0.115}]
drop [expr {$helper_x + 1.3}] $gy iref h
ring_tie [ring_x $helper_x 2 $helper_l -1] $helper_y vssa

# Place the MIM, mirrored so that its top plate faces the spines
place mim $mim_side $mim_side 1 $mim_x $mim_y h
rect m4 [expr {$mim_x + 11}] [expr {$mim_y - 0.5}] [expr {$spine_x(iref) + 0.2}] [expr {$mim_y + 0.5}]
lappend spine_points(iref) $mim_y

# Join the resistor's segments, ends alternating top and bottom
place res 0.35 $rc_l $rc_segments $rc_x $rc_y
set res_pitch 0.83
set res_end [expr {$rc_l / 2.0 + 1.0}]
for {set k 0} {$k < $rc_segments - 1} {incr k} {
    set x1 [expr {$rc_x + ($k - ($rc_segments - 1) / 2.0) * $res_pitch - 0.125}]
    if {$k % 2 == 0} {set ty [expr {$rc_y + $res_end}]} else {set ty [expr {$rc_y - $res_end}]}
    rect m1 $x1 [expr {$ty - 0.25}] [expr {$x1 + $res_pitch + 0.25}] [expr {$ty + 0.25}]
}
set res_dx [expr {($rc_segments - 1) * $res_pitch / 2.0}]
set res_foot [expr {$rc_y - $res_end}]

# Tie the resistor's vssa end and its ring
drop [expr {$rc_x - $res_dx}] [expr {$res_foot - 0.4}] vssa_low
pad mcon [expr {$rc_x - 1.985}] [expr {$res_foot + 0.4}] 0.085 0.085
rect m1 [expr {$rc_x - 2.115}] [expr {$res_foot + 0.24}] [expr {$rc_x - $res_dx + 0.125}] [expr {$res_foot + 0.56}]

# Take the resistor's top end to the bottom plate
set lx [expr {$rc_x + $res_dx}]
via 1 $lx [expr {$res_foot - 0.4}]
rect m2 [expr {$lx - 0.13}] [expr {$res_foot - 0.4}] [expr {$lx + 0.13}] [expr {$res_foot + 0.4}]
via 2 $lx [expr {$res_foot + 0.4}]
rect m3 [expr {$lx - 0.165}] [expr {$res_foot + 0.2}] [expr {$mim_x - 11.5}] [expr {$res_foot + 0.6}]

# Run the tracks to their spines
foreach name [lsort [array names track_points]] {
    set net $track_net($name)
    set ty $track_y($name)
    set xs [concat $track_points($name) $spine_x($net)]
    via 3 $spine_x($net) $ty
    lappend spine_points($net) $ty
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.17}]
}

# Draw the met4 spines
foreach net $spine_nets {
    set sx $spine_x($net)
    set y1 [expr {[tcl::mathfunc::min {*}$spine_points($net)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_points($net)] + 0.5}]
    rect m4 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    set port_box($net) [list [expr {$sx - 0.2}] [expr {$y2 - 0.4}] [expr {$sx + 0.2}] $y2 metal4]
}

# Label the ports and write the cell
label_ports {iref line mirror vcm vdda vssa}
write_cell bias_driver
