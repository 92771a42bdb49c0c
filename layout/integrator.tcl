# cobtune integrator layout

# Sizes of one finger
set fingers 5
set unit 1.325
set half_unit 0.66
set scale [expr {$fingers / 5.0}]
set pair_l 20
set unit_l 4
set switch_w 0.5
set switch_l 0.15
set load_w [expr {4 * $scale}]
set load_l 8
set cascode_w [expr {2 * $scale}]
set cascode_l 1
set follower_l 1
set sink_l 4
set diode_w $scale
set diode_l 4
set error_w 2
set error_l 1
set error_tail_w [expr {2 * $scale}]
set error_tail_l 4
set sense_l 420
set sense_segments 12
set mim_side 22.4

# Tail DAC array inside its ring of dummies
set dac_rows 7
set dac_cols 25

# Wiring grid
set gap 0.5
set track_pitch 0.7
set spine_pitch 0.8
set res_pitch 0.83

drc off
load integrator -silent
units microns

# Painting helpers
source [file join [file dirname [info script]] paint.tcl]

# Kit devices, one generated cell for each size
array set generator {
    n sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    res sky130_fd_pr__res_high_po_0p35
    mim sky130_fd_pr__cap_mim_m3_1
}

proc device_cell {kind w l} {
    global generator cells
    set key "$kind $w $l"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        switch $kind {
            res {magic::gencell sky130::$generator($kind) scratch w $w l $l nx $::sense_segments}
            mim {magic::gencell sky130::$generator($kind) scratch w $w l $l}
            default {magic::gencell sky130::$generator($kind) scratch w $w l $l nf 1 guard 0}
        }
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {kind w l x y} {
    box values 0 0 0 0
    getcell [device_cell $kind $w $l] child 0 0 parent [grid $x] [grid $y]
}

# Outline and terminals of one finger, about its centre
proc half_width {kind w l} {
    switch $kind {
        res {return [expr {$::sense_segments * $::res_pitch / 2.0 + 0.5}]}
        p - plvt {return [expr {$l / 2.0 + 0.47}]}
        default {return [expr {$l / 2.0 + 0.29}]}
    }
}

proc half_height {kind w l} {
    switch $kind {
        res {return [expr {$l / 2.0 + 2.8}]}
        p - plvt {return [expr {$w / 2.0 + 0.5}]}
        default {return [expr {$w / 2.0 + 0.44}]}
    }
}

proc terminal {kind w l which} {
    if {$kind eq "res"} {
        set dx [expr {($::sense_segments - 1) * $::res_pitch / 2.0}]
        set dy [expr {-($l / 2.0 + 1.0)}]
        if {$which eq "left"} {return [list [expr {-$dx}] $dy]}
        return [list $dx $dy]
    }
    switch $which {
        left {return [list [expr {-$l / 2.0 - 0.145}] 0]}
        right {return [list [expr {$l / 2.0 + 0.145}] 0]}
    }
    if {$kind in {p plvt}} {set contact_gap 0.205} else {set contact_gap 0.16}
    return [list 0 [expr {$w / 2.0 + $contact_gap + 0.13}]]
}

# Join the resistor's segments in series, ends alternating top and bottom
proc series_ties {w l x y} {
    set end [expr {$l / 2.0 + 1.0}]
    for {set k 0} {$k < $::sense_segments - 1} {incr k} {
        set x1 [expr {$x + ($k - ($::sense_segments - 1) / 2.0) * $::res_pitch - 0.125}]
        set x2 [expr {$x1 + $::res_pitch + 0.25}]
        if {$k % 2 == 0} {set ty [expr {$y + $end}]} else {set ty [expr {$y - $end}]}
        rect m1 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    }
}

# Row building
# A finger lists kind, w, l, left net, gate net, right net, sides and x.
# Its sides say whether each source or drain drops to the band below (d) or rises to the band above (u), where its gate goes too.
proc repeat {count spec} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {lappend list $spec}
    return $list
}

proc lineup {specs} {
    set x 0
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

# Guard ring on the centre lines of the box, tapped at its top left corner
# The kit's ring helpers read the box in internal units.
proc ring {type net x1 y1 x2 y2 band} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    units default
    if {$type eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    units microns
    pad mcon $x1 $y2 0.085 0.085
    rect m1 [expr {$x1 - 0.645}] [expr {$y2 - 0.16}] [expr {$x1 + 0.145}] [expr {$y2 + 0.16}]
    connect [expr {$x1 - 0.5}] $y2 $band lower $net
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
        if {$kind eq "res"} {series_ties $w $l $x $y}
        foreach which {left right} net [list $left $right] side [split $sides ""] {
            lassign [terminal $kind $w $l $which] dx dy
            if {$side eq "u"} {
                connect [expr {$x + $dx}] [expr {$y + $dy}] $above lower $net
            } else {
                connect [expr {$x + $dx}] [expr {$y + $dy}] $index upper $net
            }
        }
        if {$gate ne "-"} {
            lassign [terminal $kind $w $l gate] dx dy
            connect $x [expr {$y + $dy}] $above lower $gate h
            # Widen a short gate's unused lower contact to met1's least area
            if {$l < 0.5} {pad m1 $x [expr {$y - $dy}] 0.16 0.13}
        }
    }
    set first [lindex $fingers 0]
    set last [lindex $fingers end]
    set x1 [expr {[lindex $first end] - [half_width {*}[lrange $first 0 2]] - 0.6}]
    set x2 [expr {[lindex $last end] + [half_width {*}[lrange $last 0 2]] + 0.6}]
    if {$ring ne ""} {
        set margin [expr {$top + 0.6}]
        ring {*}$ring $x1 [expr {$y - $margin}] $x2 [expr {$y + $margin}] $above
    }
    extend $x1 $x2
}

# Input pair, interdigitated about its centre with a dummy at each end
set a [list nlvt 1 $pair_l tail inp outn dd]
set b [list nlvt 1 $pair_l tail inn outp dd]
set dummy [list nlvt 1 $pair_l vssa vssa vssa dd]
set pair_row [lineup [list $dummy $a $b $b $a $a $b $b $a $a $b $dummy]]

# Copy of the pair for the CMFB tail
set copy_row [lineup [repeat [expr {2 * $fingers}] [list nlvt 1 $pair_l ctail vcm vpe dd]]]

# Followers, their sinks, error diodes and load mirror
set nmos_row [lineup [concat \
    [list [list nlvt 1 $follower_l folp sensep vdda dd] [list nlvt 1 $follower_l foln sensen vdda dd] [list nlvt 1 $follower_l folr vcm vdda dd] {space 1.5}] \
    [repeat 10 [list n 1 $sink_l vssa vgate folp dd]] [repeat 10 [list n 1 $sink_l vssa vgate foln dd]] [repeat 10 [list n 1 $sink_l vssa vgate folr dd]] \
    [repeat 2 [list n $diode_w $diode_l vssa errn errn dd]] [repeat 2 [list n $diode_w $diode_l vssa errr errr dd]] \
    [repeat 2 [list n $diode_w $diode_l vssa errn vpl dd]]]]

# Cascoded loads, their reference and the error amplifier's tail
set pmos_row [lineup [concat \
    [repeat 2 [list p $load_w $load_l vdda vpl loadn dd]] [repeat 2 [list p $load_w $load_l vdda vpl loadp dd]] \
    [repeat 2 [list p $cascode_w $cascode_l loadn vcasp outn dd]] [repeat 2 [list p $cascode_w $cascode_l loadp vcasp outp dd]] \
    [repeat 2 [list p $cascode_w $cascode_l loadr vcasp vpl dd]] [repeat 2 [list p $load_w $load_l vdda vpl loadr dd]] \
    [list {space 1.5}] \
    [repeat 2 [list plvt $error_tail_w $error_tail_l vdda vpe errs dd]] [repeat 2 [list plvt $error_tail_w $error_tail_l vdda vpe vpe dd]]]]

# Error pair in its own well, A B B A
set err1 [list plvt $error_w $error_l errs cms errn dd]
set err2 [list plvt $error_w $error_l errs folr errr dd]
set error_row [lineup [list $err1 $err2 $err2 $err1]]

# Sense strings side by side
set sense_segment [expr {double($sense_l) / $sense_segments}]
set sense_row [lineup [list [list res 0.35 $sense_segment folp - cms dd] [list res 0.35 $sense_segment foln - cms dd]]]

# Tail DAC groups and their nets
set group_units {fix 20 cfix 21 h1 1 h2 1}
array set dnode {fix fixd cfix cfixd h1 half1d h2 half2d}
array set tail_of {fix tail cfix ctail h1 tail h2 tail}
array set switch_gate {fix vdda cfix vdda h1 vdda h2 full}
for {set k 0} {$k < 6} {incr k} {
    lappend group_units m$k [expr {1 << $k}] c$k [expr {1 << $k}]
    set dnode(m$k) d$k
    set dnode(c$k) c$k
    set tail_of(m$k) tail
    set tail_of(c$k) ctail
    set switch_gate(m$k) b$k
    set switch_gate(c$k) b$k
}

# Deal the DAC slots in pairs mirrored about the centre
# Ranks run outwards from the centre, a row counting as five columns, and each group's pairs are spread evenly over them.
set slots [expr {$dac_rows * $dac_cols}]
set centre [expr {($slots - 1) / 2}]
set ranked {}
for {set i 0} {$i < $centre} {incr i} {
    set dr [expr {($i / $dac_cols - ($dac_rows - 1) / 2.0) * 5}]
    set dc [expr {$i % $dac_cols - ($dac_cols - 1) / 2.0}]
    lappend ranked [list $i [expr {hypot($dr, $dc)}]]
}
set ranked [lsort -real -index 1 $ranked]
set deal {}
foreach {group units} $group_units {
    if {$group in {m0 c0 h1 h2}} continue
    set pairs [expr {$units / 2}]
    for {set k 0} {$k < $pairs} {incr k} {lappend deal [list [expr {($k + 0.5) / $pairs}] $group]}
}
# Bit 0 of the filter and of the copy take the pair next to the centre, the two half units the next.
set deal [concat {{0 m0} {0 h1}} [lsort -real -index 0 $deal]]
for {set k 0} {$k < [llength $ranked]} {incr k} {
    set i [lindex $ranked $k 0]
    set mirror [expr {$slots - 1 - $i}]
    if {$k < [llength $deal]} {
        set group [lindex $deal $k 1]
        set slot($i) $group
        set slot($mirror) [string map {m0 c0 h1 h2} $group]
    } else {
        set slot($i) dummy
        set slot($mirror) dummy
    }
}
set slot($centre) cfix

# DAC rows, units below and their switches above
set pitch [expr {$unit_l + 0.58 + $gap}]
set dac_stack {}
for {set r -1} {$r <= $dac_rows} {incr r} {
    set units {}
    set switches {}
    for {set c -1} {$c <= $dac_cols} {incr c} {
        set x [expr {($c + 1.5) * $pitch}]
        set group dummy
        if {$r >= 0 && $r < $dac_rows && $c >= 0 && $c < $dac_cols} {set group $slot([expr {$r * $dac_cols + $c}])}
        if {$group eq "dummy"} {
            lappend units [list n $unit $unit_l vssa vssa vssa dd $x]
            continue
        }
        set w $unit
        if {$group in {h1 h2}} {set w $half_unit}
        lappend units [list n $w $unit_l vssa vgate $dnode($group) du $x]
        lappend switches [list n $switch_w $switch_l $tail_of($group) $switch_gate($group) $dnode($group) dd [expr {$x - 1.1}]]
    }
    lappend dac_stack [list {p vssa} $units]
    if {$switches ne ""} {lappend dac_stack [list {p vssa} $switches]}
}

# Stack of rows, bottom up, each between two bands of tracks
set rows [concat [list \
    [list {p vssa} $pair_row] \
    [list {p vssa} $copy_row] \
    [list {p vssa} $nmos_row] \
    [list {n vdda} $pmos_row] \
    [list {n errs} $error_row] \
    [list {} $sense_row]] $dac_stack]

# Gather the nets of each band
set row_count [llength $rows]
for {set b 0} {$b <= $row_count} {incr b} {
    set band_nets($b,lower) {}
    set band_nets($b,upper) {}
}
for {set i 0} {$i < $row_count} {incr i} {
    lassign [lindex $rows $i] ring fingers
    if {$ring ne ""} {request [expr {$i + 1}] lower [lindex $ring 1]}
    foreach finger $fingers {
        lassign $finger kind w l left gate right sides
        if {$gate ne "-"} {request [expr {$i + 1}] lower $gate}
        foreach net [list $left $right] side [split $sides ""] {
            if {$side eq "u"} {request [expr {$i + 1}] lower $net} else {request $i upper $net}
        }
    }
}

# Cross-coupled MIM array, p n n p over n p p n
set mim_pitch_x [expr {$mim_side + 3.6}]
set mim_pitch_y [expr {$mim_side + 2.6}]
set mim_x0 [expr {$mim_side / 2.0 + 2}]
set mim_y0 [expr {$mim_side / 2.0 + 2}]
foreach {col row} {0 0 1 0 2 0 3 0 0 1 1 1 2 1 3 1} {
    place mim $mim_side $mim_side [expr {$mim_x0 + $col * $mim_pitch_x}] [expr {$mim_y0 + $row * $mim_pitch_y}]
}
set mim_x1 [expr {$mim_x0 + 3 * $mim_pitch_x}]
set mim_y1 [expr {$mim_y0 + $mim_pitch_y}]
set mim_reach [expr {$mim_side / 2.0 + 2}]

# Top plate straps
proc mim_strap {col row net} {
    global mim_x0 mim_y0 mim_pitch_x mim_pitch_y
    set offset [expr {$net eq "topp" ? 5 : -5}]
    via 4 [expr {$mim_x0 + $col * $mim_pitch_x - 2}] [expr {$mim_y0 + $row * $mim_pitch_y + $offset}]
}
mim_strap 0 0 topp
mim_strap 1 0 topn
mim_strap 2 0 topn
mim_strap 3 0 topp
mim_strap 0 1 topn
mim_strap 1 1 topp
mim_strap 2 1 topp
mim_strap 3 1 topn

# Top plate lines on met5, joined at the array's sides
set topp_x [expr {$mim_x0 - $mim_reach}]
set topn_x [expr {$mim_x1 + $mim_reach}]
foreach row {0 1} {
    set y [expr {$mim_y0 + $row * $mim_pitch_y}]
    rect m5 [expr {$topp_x - 0.8}] [expr {$y + 4.2}] [expr {$mim_x1 - 1.2}] [expr {$y + 5.8}]
    rect m5 [expr {$mim_x0 - 2.8}] [expr {$y - 5.8}] [expr {$topn_x + 0.8}] [expr {$y - 4.2}]
}
rect m5 [expr {$topp_x - 0.8}] [expr {$mim_y0 + 4.2}] [expr {$topp_x + 0.8}] [expr {$mim_y1 + 5.8}]
rect m5 [expr {$topn_x - 0.8}] [expr {$mim_y0 - 5.8}] [expr {$topn_x + 0.8}] [expr {$mim_y1 - 4.2}]

# Bottom plates on one met3 sheet
set sheet_y1 [expr {$mim_y0 - $mim_reach}]
set sheet_y2 [expr {$mim_y1 + $mim_reach}]
rect m3 [expr {$mim_x0 - $mim_reach}] $sheet_y1 [expr {$mim_x1 + $mim_reach}] $sheet_y2

# Place the bands and rows upwards from the MIM array
set y [expr {$sheet_y2 + 4}]
for {set i 0} {$i <= $row_count} {incr i} {
    set band_y($i) $y
    set tracks [expr {[llength $band_nets($i,lower)] + [llength $band_nets($i,upper)]}]
    set y [expr {$y + max($tracks * $track_pitch + 0.6, 1.5)}]
    if {$i == $row_count} break
    set top 0
    foreach finger [lindex $rows $i 1] {
        set top [expr {max($top, [half_height {*}[lrange $finger 0 2]])}]
    }
    set row_y($i) [expr {$y + $top + 1.5}]
    set y [expr {$y + 2 * ($top + 1.5)}]
}

# Draw the rows
puts "integrator: drawing [llength $rows] rows"
set xmin 0
set xmax 0
for {set i 0} {$i < $row_count} {incr i} {
    draw_row $i {*}[lindex $rows $i]
}

# Spines on met4, the integrating side on the left and the digital code on the right
set ports {inp inn outp outn topp topn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa}
set left_nets {inp inn outp outn sensep sensen}
foreach key [array names track_points] {
    lassign [split $key ,] b group net
    lappend net_tracks($net) $key
}
set right_nets {}
foreach net [lsort [array names net_tracks]] {
    if {$net in $left_nets || [regexp {^b[0-5]$} $net]} continue
    if {[llength $net_tracks($net)] > 1 || $net in $ports} {lappend right_nets $net}
}
lappend right_nets b0 b1 b2 b3 b4 b5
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

# Tracks on met3, each to its spine
foreach key [lsort [array names track_points]] {
    lassign [split $key ,] b group net
    set ty [track_y $b $group $net]
    set xs $track_points($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via 3 $spine_x($net) $ty
        lappend spine_points($net) $ty
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.17}]
}

# Tie the bottom plate sheet to the ground spine
set sheet_tie [expr {$sheet_y1 + 1}]
rect m3 [expr {$mim_x1 + $mim_reach - 1}] [expr {$sheet_tie - 1}] [expr {$spine_x(vssa) + 0.2}] [expr {$sheet_tie + 1}]
via 3 $spine_x(vssa) $sheet_tie
lappend spine_points(vssa) $sheet_tie

foreach net [array names spine_x] {
    set sx $spine_x($net)
    set y1 [expr {[tcl::mathfunc::min {*}$spine_points($net)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_points($net)] + 0.5}]
    rect m4 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    set port_box($net) [list [expr {$sx - 0.2}] [expr {$y2 - 0.4}] [expr {$sx + 0.2}] $y2 metal4]
}
set port_box(topp) [list [expr {$topp_x - 0.8}] [expr {$mim_y1 + 4.2}] [expr {$topp_x + 0.8}] [expr {$mim_y1 + 5.8}] metal5]
set port_box(topn) [list [expr {$topn_x - 0.8}] [expr {$mim_y0 - 5.8}] [expr {$topn_x + 0.8}] [expr {$mim_y0 - 4.2}] metal5]

# Label the ports in order
set index 1
foreach net $ports {
    lassign $port_box($net) x1 y1 x2 y2 layer
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "integrator: [box width] x [box height] um"
file mkdir build/gds
gds write build/gds/integrator.gds
puts "integrator: wrote build/gds/integrator.gds"
quit -noprompt
