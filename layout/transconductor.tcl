# cobtune transconductor layout

# Cell and sizes, set beforehand by the damping transconductor's script
if {![info exists cell]} {
    set cell transconductor
    set fingers 5
    set unit 1.325
    set half_unit 0.66
}
set scale [expr {$fingers / 5.0}]
set pair_l 20
set unit_l 4
set switch_w 0.5
set fix_switch_w [expr {0.5 * $scale}]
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
set sense_segments 20
set sense_segment 21

# Wiring grid
set gap 0.3
set track_pitch 0.7
set spine_pitch 0.8
set res_pitch 0.83
set ring_margin 0.6
set block_gap 2.0
set tap_reach 26

drc off
load $cell -silent
units microns

# Painting helpers
source [file join [file dirname [info script]] paint.tcl]

# Kit devices, one generated cell for each size
# A dummy is drawn upside down, with its gate contact below, where it meets the row's ground line.
array set generator {
    n sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    res sky130_fd_pr__res_high_po_0p35
}

proc device_cell {kind w l dummy} {
    global generator cells
    set key "$kind $w $l $dummy"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        if {$kind eq "res"} {
            magic::gencell sky130::$generator(res) scratch w $w l $l nx [expr {2 * $::sense_segments}]
        } else {
            magic::gencell sky130::$generator($kind) scratch w $w l $l nf 1 guard 0 topc [expr {!$dummy}] botc $dummy
        }
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

# Outline and terminals of one finger, about its diffusion's centre
# The generator rounds half the width up to the grid and shifts the cell by half its one gate contact.
proc half_diff {w} {
    return [expr {ceil($w * 100 - 1e-6) / 200.0}]
}

proc contact_gap {kind} {
    if {$kind in {p plvt}} {return 0.205}
    return 0.16
}

proc half_width {kind w l} {
    if {$kind eq "res"} {return [expr {$::sense_segments * $::res_pitch + 0.12}]}
    return [expr {$l / 2.0 + 0.29}]
}

proc outline {kind w l} {
    set hw [half_diff $w]
    switch $kind {
        res {return [list [expr {$::sense_segments * 0.83 + 0.54}] -1.86 [expr {$l + 3.86}]]}
        p - plvt {return [list [expr {$l / 2.0 + 0.47}] [expr {-$hw - 0.31}] [expr {$hw + 0.5}]]}
        nlvt {return [list [expr {$l / 2.0 + 0.415}] [expr {-$hw - 0.18}] [expr {$hw + 0.46}]]}
        default {return [list [expr {$l / 2.0 + 0.415}] [expr {-$hw - 0.13}] [expr {$hw + 0.46}]]}
    }
}

proc gate_y {kind w} {
    return [expr {[half_diff $w] + [contact_gap $kind] + 0.115}]
}

proc place {kind w l dummy x y} {
    if {$kind eq "res"} {
        set y [expr {$y + $l / 2.0 + 1.0}]
    } else {
        set shift [expr {$kind in {p plvt} ? 0.18 : 0.155}]
        set y [expr {$dummy ? $y - $shift : $y + $shift}]
    }
    box values 0 0 0 0
    getcell [device_cell $kind $w $l $dummy] child 0 0 parent [grid $x] [grid $y]
}

# Join the strings' segments in series, ends alternating top and bottom
proc series_ties {l x y} {
    set count [expr {2 * $::sense_segments}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$x + ($k - ($count - 1) / 2.0) * $::res_pitch - 0.125}]
        set x2 [expr {$x1 + $::res_pitch + 0.25}]
        if {$k % 2 == 0} {set ty [expr {$y + $l + 2.0}]} else {set ty $y}
        rect m1 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    }
}

# Row building
# A finger lists kind, w, l, dummy, x, dy, left net, gate net, right net and sides.
# Its sides say whether the left and right terminals drop to the row's lower tracks (d), rise to its upper ones (u) or stay local (-).
# A gate rises to the upper tracks, unless it is the row's top line; a terminal on the row's bottom line joins that line.
proc finger {kind w l left gate right sides} {
    return [list $kind $w $l 0 0 0 $left $gate $right $sides]
}

proc dummy {kind w l} {
    return [list $kind $w $l 1 0 0 vssa vssa vssa --]
}

# Line fingers up from x = 0, wider gaps between kinds
proc lineup {specs} {
    set x 0
    set previous ""
    set row {}
    foreach spec $specs {
        set kind [lindex $spec 0]
        if {$previous ne "" && $previous ne $kind} {set x [expr {$x + $::gap}]}
        set half [half_width $kind [lindex $spec 1] [lindex $spec 2]]
        set x [expr {$x + $half}]
        lappend row [lreplace $spec 4 4 $x]
        set x [expr {$x + $half + $::gap}]
        set previous $kind
    }
    return $row
}

# Register a row: its pins, the nets of its lower and upper tracks, and its extents about its centre line
proc add_row {region fingers {lines {- -}} {extra {}}} {
    global row rows
    set r [llength $rows]
    lappend rows $r
    lassign $lines top bottom
    set pins $extra
    set upper_start 0.7
    set body_lo 1e9
    set body_hi -1e9
    set line_lo 1e9
    set line_hi -1e9
    foreach f $fingers {
        lassign $f kind w l dummy x dy left gate right sides
        lassign [outline $kind $w $l] hx lo hi
        if {$dummy} {lassign [list [expr {-$hi}] [expr {-$lo}]] lo hi}
        set body_lo [expr {min($body_lo, $dy + $lo)}]
        set body_hi [expr {max($body_hi, $dy + $hi)}]
        if {$kind eq "res"} {
            set dx [expr {($::sense_segments - 0.5) * $::res_pitch}]
            foreach net [list $left $gate $right] side [split $sides ""] sx [list [expr {$x - $dx}] $x [expr {$x + $dx}]] {
                if {$side in {d u}} {lappend pins [list $sx $dy $net $side 0]}
            }
            continue
        }
        set hw [half_diff $w]
        set gap [contact_gap $kind]
        set line_lo [expr {min($line_lo, $dy - $hw - $gap)}]
        if {$dummy} continue
        if {$gate eq $top} {set line_hi [expr {max($line_hi, $dy + $hw + $gap)}]}
        foreach net [list $left $right] side [split $sides ""] sign {-1 1} {
            if {$net ne $bottom && $side in {d u}} {
                lappend pins [list [expr {$x + $sign * ($l / 2.0 + 0.145)}] $dy $net $side 0]
            }
        }
        if {$gate ne "-" && $gate ne $top} {
            set gy [expr {$dy + [gate_y $kind $w]}]
            lappend pins [list $x $gy $gate u 1]
            if {$l < 0.5} {set upper_start [expr {max($upper_start, $gy)}]}
        }
    }

    # Lines are 0.23 um of met1 beyond the contacts
    set row($r,top_line) {}
    set row($r,bottom_line) {}
    if {$top ne "-"} {
        set row($r,top_line) [list $line_hi [expr {$line_hi + 0.23}]]
        set body_hi [expr {max($body_hi, $line_hi + 0.23)}]
    }
    if {$bottom ne "-"} {
        set row($r,bottom_line) [list [expr {$line_lo - 0.23}] $line_lo]
        set body_lo [expr {min($body_lo, $line_lo - 0.23)}]
    }

    # Tracks, lower ones downwards from the centre line, upper ones upwards from above the short gates
    set lower {}
    set upper {}
    foreach pin $pins {
        lassign $pin x y net side
        if {$side eq "d"} {
            if {$net ni $lower} {lappend lower $net}
        } elseif {$net ni $upper} {
            lappend upper $net
        }
    }
    set wire_lo 1e9
    set wire_hi -1e9
    foreach pin $pins {
        set wire_lo [expr {min($wire_lo, [lindex $pin 1] - 0.185)}]
        set wire_hi [expr {max($wire_hi, [lindex $pin 1] + 0.185)}]
    }
    if {[llength $lower]} {set wire_lo [expr {min($wire_lo, -($::track_pitch * ([llength $lower] - 1)) - 0.185)}]}
    if {[llength $upper]} {set wire_hi [expr {max($wire_hi, $upper_start + $::track_pitch * ([llength $upper] - 1) + 0.185)}]}

    set row($r,region) $region
    set row($r,fingers) $fingers
    set row($r,lines) $lines
    set row($r,pins) $pins
    set row($r,lower) $lower
    set row($r,upper) $upper
    set row($r,upper_start) $upper_start
    set row($r,body) [list $body_lo $body_hi]
    set row($r,wire) [list $wire_lo $wire_hi]
    set row($r,bridges) {}
    set row($r,riser) ""
    return $r
}

proc track_y {r net side} {
    global row
    set y $row($r,y)
    if {$side eq "d"} {
        return [expr {$y - [lsearch -exact $row($r,lower) $net] * $::track_pitch}]
    }
    return [expr {$y + $row($r,upper_start) + [lsearch -exact $row($r,upper) $net] * $::track_pitch}]
}

# A block lists its region, its rows, its ring's type and net, and the ring's edge that the tap takes
set rows {}
set blocks {}

# Input pair and its copy
# Every row holds one finger of each side of the pair, and the columns of the two sides add up alike, so both share one centroid.
set pair_pattern(5) {CBAC CABC ACBC CBAC CBAC}
set pair_pattern(7) {CBAC CABC CBAC CABC ACBC CBAC CBAC}
array set pair_finger [list \
    A [finger nlvt 1 $pair_l tail inp outn dd] \
    B [finger nlvt 1 $pair_l tail inn outp dd] \
    C [finger nlvt 1 $pair_l ctail vcm vpe du]]
set pair_rows {}
foreach pattern $pair_pattern($fingers) {
    set specs [list [dummy nlvt 1 $pair_l]]
    foreach letter [split $pattern ""] {lappend specs $pair_finger($letter)}
    lappend specs [dummy nlvt 1 $pair_l]
    lappend pair_rows [add_row pair [lineup $specs] {- vssa}]
}
lappend blocks [list pair $pair_rows p vssa bottom]

# Tail DAC groups: unit drain, switch gate and switch drain
for {set k 0} {$k < 6} {incr k} {
    set group(m$k) [list d$k b$k tail]
    set group(c$k) [list c$k b$k ctail]
}
set group(fx) {fixd vdda tail}
set group(cx) {cfixd vdda ctail}
set group(h1) {half1d vdda tail}
set group(h2) {half2d full tail}

# Tail DAC map, bottom half and centre row, with the filter's bits (m), the copy's (c), the fixed units (fx, cx), the half units and dummies (--)
# Each row holds units of one or two bits, filter and copy together, so that it needs few tracks.
# The top half is the bottom half turned about the centre, bit 0 and the half units trading places with their
# partners, so the centroid of every other group is the array's centre.
set dac_map {
    {c5 m5 c5 m5 c5 m4 c5 c4 m5 c5 m5 c5 m5}
    {cx m4 fx c4 cx fx c4 fx cx c4 fx m4 cx}
    {c5 m5 c3 m5 c5 m5 m3 c5 m5 c5 c3 m5 c5}
    {fx m3 cx c3 fx m3 cx fx c3 cx m3 fx cx}
    {m4 c4 m2 m4 c4 c2 m4 c2 c4 m4 m2 c4 m4}
    {m5 c5 m5 c5 m5 h1 m0 c5 m5 c5 m5 c5 m5}
    {fx c1 cx fx m1 cx cx cx m1 fx cx c1 fx}
}
set half_rows [expr {[llength $dac_map] - 1}]
for {set r [expr {$half_rows - 1}]} {$r >= 0} {incr r -1} {
    lappend dac_map [string map {m0 c0 h1 h2} [lreverse [lindex $dac_map $r]]]
}
foreach tokens $dac_map {
    foreach token $tokens {
        if {![info exists units($token)]} {set units($token) 0}
        incr units($token)
    }
}

# DAC rows inside a ring of dummy units, each unit with its switch at its right
set unit_pitch [expr {2 * [half_width n $unit $unit_l] + 2 * [half_width n $switch_w $switch_l] + 2 * $gap}]
set switch_dx [expr {[half_width n $unit $unit_l] + $gap + [half_width n $switch_w $switch_l]}]
set dac_cols [expr {[llength [lindex $dac_map 0]] + 2}]
set dummy_row {}
for {set c 0} {$c < $dac_cols} {incr c} {
    lappend dummy_row [lreplace [dummy n $unit $unit_l] 4 4 [expr {[half_width n $unit $unit_l] + $c * $unit_pitch}]]
}
set dac_rows [list [add_row dac $dummy_row {- vssa}]]
foreach tokens $dac_map {
    set fingers [list [lindex $dummy_row 0]]
    set lower {tail ctail}
    set upper {}
    foreach token $tokens {
        if {$token ne "--"} {lassign $group($token) drain gate switch_drain; lappend upper $gate}
    }
    set upper [lsort -unique $upper]
    set bridges {}
    set c 1
    foreach token $tokens {
        set x [expr {[half_width n $unit $unit_l] + $c * $unit_pitch}]
        incr c
        if {$token eq "--"} {
            lappend fingers [lreplace [dummy n $unit $unit_l] 4 4 $x]
            continue
        }
        lassign $group($token) drain gate switch_drain

        # Units shared by several slots reach their bit's track, the lone ones stay on their switch
        set side -
        if {$units($token) > 1} {
            if {$drain ni $lower && $drain ni $upper} {
                if {[llength $lower] <= [llength $upper]} {lappend lower $drain} else {lappend upper $drain}
            }
            set side [expr {$drain in $lower ? "d" : "u"}]
        }
        set w $unit
        set sw $switch_w
        if {$token in {h1 h2}} {set w $half_unit}
        if {$token in {fx cx}} {set sw $fix_switch_w}

        # Half units hang from the gate line, their tops level with the full ones
        set dy [expr {[half_diff $unit] - [half_diff $w]}]
        lappend fingers [list n $w $unit_l 0 $x $dy vssa vgate $drain "-$side"]
        set xs [expr {$x + $switch_dx}]
        lappend fingers [list n $sw $switch_l 0 $xs 0 $drain $gate $switch_drain -d]
        lappend bridges [list [expr {$x + $unit_l / 2.0 + 0.145}] [expr {$xs - $switch_l / 2.0 - 0.145}]]
    }
    lappend fingers [lindex $dummy_row end]
    set r [add_row dac $fingers {vgate vssa}]
    set row($r,bridges) $bridges
    set row($r,riser) vgate
    lappend dac_rows $r
}
lappend dac_rows [add_row dac $dummy_row {- vssa}]
lappend blocks [list dac $dac_rows p vssa bottom]

# Sense strings in one cell, their common node at the middle tie
# With an even count of segments a string, the middle tie falls at the bottom, beside both strings' far ends.
set sense_rows [list [add_row misc [lineup [list [finger res 0.35 $sense_segment folp cms foln ddd]]]]]
lappend blocks [list misc $sense_rows {} {} top]

# Follower sinks interleaved in rows of 8, 8, 7 and 7, with their gate and ground lines
set sink_order {}
for {set k 0} {$k < 30} {incr k} {lappend sink_order [lindex {folp foln folr} [expr {$k % 3}]]}
set nmos_rows {}
foreach {first count} {0 8 8 8 16 7 23 7} {
    set specs {}
    foreach drain [lrange $sink_order $first [expr {$first + $count - 1}]] {
        lappend specs [finger n 1 $sink_l vssa vgate $drain -d]
    }
    set r [add_row misc [lineup $specs] {vgate vssa}]
    set row($r,riser) vgate
    lappend nmos_rows $r
}

# Error diodes, load mirror and followers
set diode1 [finger n $diode_w $diode_l vssa errn errn -u]
set diode2 [finger n $diode_w $diode_l vssa errr errr -u]
set mirror [finger n $diode_w $diode_l vssa errn vpl -d]
lappend nmos_rows [add_row misc [lineup [list $mirror $diode1 $diode2 \
    [finger nlvt 1 $follower_l vdda sensep folp du] \
    [finger nlvt 1 $follower_l vdda sensen foln du] \
    [finger nlvt 1 $follower_l vdda vcm folr du] \
    $diode2 $diode1 $mirror]] {- vssa}]
lappend blocks [list misc $nmos_rows p vssa top]

# Error pair in its own well, A B B A
set error1 [finger plvt $error_w $error_l errs cms errn -d]
set error2 [finger plvt $error_w $error_l errs folr errr -d]
set error_rows [list [add_row misc [lineup [list $error1 $error2 $error2 $error1]] {- errs}]]
lappend blocks [list misc $error_rows n errs top]

# Cascoded loads with their gate line, then the cascodes and the error amplifier's tail
set load1 [finger p $load_w $load_l vdda vpl loadn -d]
set load2 [finger p $load_w $load_l vdda vpl loadp -d]
set loadref [finger p $load_w $load_l vdda vpl loadr -d]
set pmos_rows {}
foreach loads [list [list $load1 $load2 $loadref] [list $loadref $load2 $load1]] {
    set loads [lineup $loads]
    set r [add_row misc $loads {vpl vdda} [list [list [lindex $loads 0 4] [gate_y p $load_w] vpl u 1]]]
    lappend pmos_rows $r
}
set cascode1 [finger p $cascode_w $cascode_l loadn vcasp outn du]
set cascode2 [finger p $cascode_w $cascode_l loadp vcasp outp du]
set casref [finger p $cascode_w $cascode_l loadr vcasp vpl du]
set error_tail [finger plvt $error_tail_w $error_tail_l vdda vpe errs -d]
set tailref [finger plvt $error_tail_w $error_tail_l vdda vpe vpe -u]
lappend pmos_rows [add_row misc [lineup [list $cascode1 $cascode2 $casref $casref $cascode2 $cascode1 \
    $error_tail $tailref $tailref $error_tail]] {- vdda}]
lappend blocks [list misc $pmos_rows n vdda top]

puts "$cell: [llength $rows] rows in [llength $blocks] blocks"

# Stack a block's rows upwards from the lower edge of its ring
# An inner edge of the ring goes in wherever the rows would reach past the taps' latch-up distance.
proc stack_block {rows_list y_start} {
    global row
    set body_top -1e9
    set wire_top -1e9
    set edges {}
    set segment_start $y_start
    set first 1
    foreach r $rows_list {
        lassign $row($r,body) b0 b1
        lassign $row($r,wire) w0 w1
        set wired [expr {$w0 < $w1}]
        if {$first} {
            set y [expr {$y_start + $::ring_margin - ($wired ? min($b0, $w0) : $b0)}]
        } else {
            set y [expr {$body_top + $::gap - $b0}]
            if {$wired} {set y [expr {max($y, $wire_top + 0.36 - $w0)}]}
            if {$y + $b1 - $segment_start > $::tap_reach} {
                set edge [expr {$body_top + $::ring_margin}]
                set y [expr {max($y, $edge + $::ring_margin - $b0)}]
                lappend edges $edge
                set segment_start $edge
            }
        }
        set row($r,y) $y
        set body_top [expr {max($body_top, $y + $b1)}]
        if {$wired} {set wire_top [expr {max($wire_top, $y + $w1)}]}
        set first 0
    }
    return [list [expr {max($body_top, $wire_top) + $::ring_margin}] $edges]
}

proc block_x {rows_list} {
    global row
    set lo 1e9
    set hi -1e9
    foreach r $rows_list {
        foreach f $row($r,fingers) {
            lassign $f kind w l dummy x
            set hx [lindex [outline $kind $w $l] 0]
            set lo [expr {min($lo, $x - $hx)}]
            set hi [expr {max($hi, $x + $hx)}]
        }
    }
    return [list [expr {$lo - $::ring_margin}] [expr {$hi + $::ring_margin}]]
}

# Place the regions: DAC and the other devices side by side, the bus above them, the pair above the bus
# The DAC's gate lines rise over its left column of dummies, the sinks' in the gap left of their region.
set dac_right -1e9
set misc_left 1e9
foreach block $blocks {
    lassign $block region rows_list
    lassign [block_x $rows_list] x1 x2
    if {$region eq "dac"} {set dac_right [expr {max($dac_right, $x2)}]}
    if {$region eq "misc"} {set misc_left [expr {min($misc_left, $x1)}]}
}
set riser_gap 2.6
set x_of(dac) 0
set x_of(misc) [expr {$dac_right + $riser_gap - $misc_left}]
set riser_x(dac) [half_width n $unit $unit_l]
set riser_x(misc) [expr {$misc_left - $riser_gap / 2.0}]

set top_of(dac) 0
set top_of(misc) 0
set b 0
foreach block $blocks {
    lassign $block region rows_list
    if {$region ne "pair"} {
        set y1 $top_of($region)
        if {$y1 > 0} {set y1 [expr {$y1 + $block_gap}]}
        lassign [stack_block $rows_list $y1] y2 ring_edges($b)
        lassign [block_x $rows_list] x1 x2
        set ring_box($b) [list [expr {$x_of($region) + $x1}] $y1 [expr {$x_of($region) + $x2}] $y2]
        set top_of($region) $y2
    }
    incr b
}
set columns_top [expr {max($top_of(dac), $top_of(misc))}]
set columns_left 1e9
set columns_right -1e9
foreach b [array names ring_box] {
    set columns_left [expr {min($columns_left, [lindex $ring_box($b) 0])}]
    set columns_right [expr {max($columns_right, [lindex $ring_box($b) 2])}]
}

# Regions where each net has tracks, risers or ring taps
proc present {net region} {
    global presence
    if {![info exists presence($net)] || $region ni $presence($net)} {lappend presence($net) $region}
}
foreach r $rows {
    foreach net [concat $row($r,lower) $row($r,upper) $row($r,riser)] {present $net $row($r,region)}
}
foreach block $blocks {
    lassign $block region rows_list type net
    if {$net ne ""} {present $net $region}
}

# Bus between the columns and the pair, one track for each net found in more than one region
set bus_nets [lsort [lmap net [array names presence] {expr {[llength $presence($net)] > 1 ? $net : [continue]}}]]
set bus_y0 [expr {$columns_top + $ring_margin + 0.17}]
set k 0
foreach net $bus_nets {
    set bus_y($net) [expr {$bus_y0 + $k * $track_pitch}]
    incr k
}
set pair_start [expr {$bus_y0 + ($k - 1) * $track_pitch + 0.17 + $ring_margin}]

# Pair block above the bus, centred over the columns
set b [lsearch -index 0 $blocks pair]
set pair_rows [lindex $blocks $b 1]
lassign [block_x $pair_rows] x1 x2
set x_of(pair) [expr {($columns_left + $columns_right - $x1 - $x2) / 2.0}]
lassign [stack_block $pair_rows $pair_start] y2 ring_edges($b)
set ring_box($b) [list [expr {$x_of(pair) + $x1}] $pair_start [expr {$x_of(pair) + $x2}] $y2]
puts "$cell: columns up to [format %.2f $columns_top] um, [llength $bus_nets] bus tracks, pair up to [format %.2f $y2] um"

# Track points: every pin's x on its track
foreach r $rows {
    set x0 $x_of($row($r,region))
    foreach pin $row($r,pins) {
        lassign $pin x y net side
        lappend track_points($r,$side,$net) [expr {$x0 + $x}]
    }
}

# Spines on met4, one for each net and region that has more than one track, a ring tap or a bus track
# A spine takes the free slot nearest the middle of its pins.
proc slot_free {x y1 y2} {
    foreach used $::slots {
        lassign $used ux uy1 uy2
        if {abs($ux - $x) < $::spine_pitch - 0.01 && $y1 < $uy2 + 1.0 && $y2 > $uy1 - 1.0} {return 0}
    }
    return 1
}

proc allocate {desired lo hi y1 y2} {
    set base [expr {$lo + round(($desired - $lo) / $::spine_pitch) * $::spine_pitch}]
    for {set k 0} {$k < 400} {incr k} {
        foreach x [list [expr {$base + $k * $::spine_pitch}] [expr {$base - $k * $::spine_pitch}]] {
            if {$x >= $lo && $x <= $hi && [slot_free $x $y1 $y2]} {
                lappend ::slots [list $x $y1 $y2]
                return $x
            }
        }
    }
    error "no free spine slot near $desired"
}

foreach key [array names track_points] {
    lassign [split $key ,] r side net
    set region $row($r,region)
    lappend region_tracks($net,$region) [list [track_y $r $net $side] $track_points($key)]
}
set b 0
foreach block $blocks {
    lassign $block region rows_list type net edge
    if {$net ne ""} {
        lassign $ring_box($b) bx1 by1 bx2 by2
        set tap_y [expr {$edge eq "top" ? $by2 : $by1}]
        lappend region_taps($net,$region) [list $tap_y $bx1 $bx2]
    }
    incr b
}

set slots {}
set spine_keys {}
foreach net [lsort [array names presence]] {
    foreach region $presence($net) {
        set tracks {}
        set taps {}
        if {[info exists region_tracks($net,$region)]} {set tracks $region_tracks($net,$region)}
        if {[info exists region_taps($net,$region)]} {set taps $region_taps($net,$region)}
        if {[llength $tracks] == 0 && [llength $taps] == 0} continue
        if {$net ni $bus_nets && [llength $tracks] + [llength $taps] < 2} continue
        lappend spine_keys [list $net $region]
    }
}

# Widest spans first, so the long spines keep the slots near the middle
proc spine_span {net region} {
    global region_tracks region_taps bus_nets bus_y
    set ys {}
    if {[info exists region_tracks($net,$region)]} {foreach t $region_tracks($net,$region) {lappend ys [lindex $t 0]}}
    if {[info exists region_taps($net,$region)]} {foreach t $region_taps($net,$region) {lappend ys [lindex $t 0]}}
    if {$net in $bus_nets} {lappend ys $bus_y($net)}
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

set ordered {}
foreach key $spine_keys {
    lassign $key net region
    lassign [spine_span $net $region] y1 y2
    lappend ordered [list $net $region [expr {$y2 - $y1}]]
}
foreach key [lsort -real -decreasing -index 2 $ordered] {
    lassign $key net region
    lassign [spine_span $net $region] y1 y2
    set xs {}
    if {[info exists region_tracks($net,$region)]} {foreach t $region_tracks($net,$region) {set xs [concat $xs [lindex $t 1]]}}
    set lo 1e9
    set hi -1e9
    set b 0
    foreach block $blocks {
        if {[lindex $block 0] eq $region} {
            lassign $ring_box($b) bx1 by1 bx2 by2
            set lo [expr {min($lo, $bx1 + 0.6)}]
            set hi [expr {max($hi, $bx2 - 0.6)}]
        }
        incr b
    }
    if {[info exists region_taps($net,$region)]} {
        foreach t $region_taps($net,$region) {
            set lo [expr {max($lo, [lindex $t 1] + 0.6)}]
            set hi [expr {min($hi, [lindex $t 2] - 0.6)}]
        }
    }
    if {[llength $xs]} {
        set xs [lsort -real $xs]
        set desired [lindex $xs [expr {[llength $xs] / 2}]]
    } else {
        set desired [expr {($lo + $hi) / 2.0}]
    }
    set spine($net,$region) [allocate $desired $lo $hi $y1 $y2]
    set spine_y($net,$region) [list $y1 $y2]
}
puts "$cell: [llength $ordered] spines"

# Drop a pin on its track through a via1, an m2 strap and a via2
# The strap is as wide as the via2's pad, so that a pad just short of the other leaves no notch.
proc connect {x y ty stretch} {
    via 1 $x $y $stretch
    rect m2 [expr {$x - 0.14}] [expr {min($y, $ty)}] [expr {$x + 0.14}] [expr {max($y, $ty)}]
    via 2 $x $ty
}

# Contact from a ring's local interconnect up to met4
proc stack {x y} {
    pad mcon $x $y 0.085 0.085
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    pad m3 $x $y 0.25 0.25
}

proc ring_of {r} {
    set b 0
    foreach block $::blocks {
        if {$r in [lindex $block 1] && [lindex $block 2] ne ""} {return $::ring_box($b)}
        incr b
    }
    return {}
}

proc draw_row {r} {
    global row x_of riser_x
    set y $row($r,y)
    set x0 $x_of($row($r,region))
    lassign $row($r,lines) top bottom
    set top_x1 1e9
    set top_x2 -1e9
    set bottom_x1 1e9
    set bottom_x2 -1e9
    foreach f $row($r,fingers) {
        lassign $f kind w l dummy x dy left gate right sides
        set cx [expr {$x0 + $x}]
        set cy [expr {$y + $dy}]
        place $kind $w $l $dummy $cx $cy
        if {$kind eq "res"} {
            series_ties $l $cx $cy
            continue
        }
        set hw [half_diff $w]
        set cg [contact_gap $kind]
        set bottom_x1 [expr {min($bottom_x1, $cx - $l / 2.0 - 0.26)}]
        set bottom_x2 [expr {max($bottom_x2, $cx + $l / 2.0 + 0.26)}]

        # Tie a dummy's ends to its gate contact below
        if {$dummy} {
            foreach sign {-1 1} {
                set sx [expr {$cx + $sign * ($l / 2.0 + 0.145)}]
                rect m1 [expr {$sx - 0.115}] [expr {$cy - $hw - $cg}] [expr {$sx + 0.115}] [expr {$cy - $hw}]
            }
            if {$row($r,bottom_line) ne ""} {
                rect m1 [expr {$cx - $l / 2.0 + 0.02}] [expr {$y + [lindex $row($r,bottom_line) 0]}] \
                    [expr {$cx + $l / 2.0 - 0.02}] [expr {$cy - $hw - $cg}]
            }
            continue
        }

        # Extend terminals on a line to it
        foreach net [list $left $right] sign {-1 1} {
            if {$net eq $bottom} {
                set sx [expr {$cx + $sign * ($l / 2.0 + 0.145)}]
                rect m1 [expr {$sx - 0.115}] [expr {$y + [lindex $row($r,bottom_line) 1] - 0.01}] [expr {$sx + 0.115}] [expr {$cy - $hw}]
            }
        }
        if {$gate eq $top} {
            rect m1 [expr {$cx - $l / 2.0 + 0.02}] [expr {$cy + $hw + $cg}] [expr {$cx + $l / 2.0 - 0.02}] [expr {$y + [lindex $row($r,top_line) 1]}]
            set top_x1 [expr {min($top_x1, $cx - $l / 2.0 + 0.02)}]
            set top_x2 [expr {max($top_x2, $cx + $l / 2.0 - 0.02)}]
        }
    }

    # Gate line, reaching its riser
    if {$top ne "-"} {
        lassign $row($r,top_line) t1 t2
        if {$row($r,riser) ne ""} {
            set rx [expr {$x0 + $riser_x($row($r,region))}]
            set top_x1 [expr {min($top_x1, $rx - 0.2)}]
            set top_x2 [expr {max($top_x2, $rx + 0.2)}]
            via 1 $rx [expr {$y + ($t1 + $t2) / 2.0}] h
            lappend ::riser_points($rx) [expr {$y + ($t1 + $t2) / 2.0}]
        }
        rect m1 $top_x1 [expr {$y + $t1}] $top_x2 [expr {$y + $t2}]
    }

    # Bottom line, across the ring where there is one
    if {$bottom ne "-"} {
        lassign $row($r,bottom_line) b1 b2
        set box [ring_of $r]
        if {$box ne ""} {
            lassign $box bx1 by1 bx2 by2
            set bottom_x1 [expr {$bx1 - 0.2}]
            set bottom_x2 [expr {$bx2 + 0.2}]
            pad mcon $bx1 [expr {$y + ($b1 + $b2) / 2.0}] 0.085 0.085
            pad mcon $bx2 [expr {$y + ($b1 + $b2) / 2.0}] 0.085 0.085
        }
        rect m1 $bottom_x1 [expr {$y + $b1}] $bottom_x2 [expr {$y + $b2}]
    }

    # Drains joined to their switches
    foreach bridge $row($r,bridges) {
        lassign $bridge bx1 bx2
        rect m1 [expr {$x0 + $bx1}] [expr {$y - 0.115}] [expr {$x0 + $bx2}] [expr {$y + 0.115}]
    }

    # Pins to their tracks
    foreach pin $row($r,pins) {
        lassign $pin x py net side gate
        connect [expr {$x0 + $x}] [expr {$y + $py}] [track_y $r $net $side] [expr {$gate ? "h" : "v"}]
    }
}

# Draw the rows
puts "$cell: drawing [llength $rows] rows"
foreach r $rows {draw_row $r}

# Guard rings, each tapped where its spine crosses it
# The kit's ring helpers read the box in internal units.
set b -1
foreach block $blocks {
    incr b
    lassign $block region rows_list type net edge
    if {$type eq ""} continue
    lassign $ring_box($b) x1 y1 x2 y2
    set edges [concat $y1 $ring_edges($b) $y2]
    foreach lower [lrange $edges 0 end-1] upper [lrange $edges 1 end] {
        box values [grid $x1] [grid $lower] [grid $x2] [grid $upper]
        units default
        if {$type eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
        units microns
    }
    stack $spine($net,$region) [expr {$edge eq "top" ? $y2 : $y1}]
}

# Tracks on met3, each reaching its spine
foreach key [array names track_points] {
    lassign [split $key ,] r side net
    set region $row($r,region)
    set ty [track_y $r $net $side]
    set xs $track_points($key)
    if {[info exists spine($net,$region)]} {
        lappend xs $spine($net,$region)
        via 3 $spine($net,$region) $ty
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    # Stretch a short track to met3's least area
    set stretch [expr {max(0.2, 0.45 - ($x2 - $x1) / 2.0)}]
    rect m3 [expr {$x1 - $stretch}] [expr {$ty - 0.17}] [expr {$x2 + $stretch}] [expr {$ty + 0.17}]
}

# Spines and the bus
foreach key [array names spine] {
    lassign [split $key ,] net region
    set sx $spine($key)
    lassign $spine_y($key) y1 y2
    rect m4 [expr {$sx - 0.2}] [expr {$y1 - 0.3}] [expr {$sx + 0.2}] [expr {$y2 + 0.3}]
    if {$net in $bus_nets} {
        via 3 $sx $bus_y($net)
        lappend bus_points($net) $sx
    }
}
foreach rx [array names riser_points] {
    set ty $bus_y(vgate)
    set ys $riser_points($rx)
    rect m2 [expr {$rx - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$rx + 0.13}] $ty
    via 2 $rx $ty
    lappend bus_points(vgate) $rx
}
foreach net $bus_nets {
    set xs $bus_points($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$bus_y($net) - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$bus_y($net) + 0.17}]
}

# Port shapes: ground at the foot of the DAC's spine, bus nets at their track's right end, others at a spine's top or a track's end
set ports {inp inn outp outn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa}
foreach net $ports {
    if {$net eq "vssa"} {
        set sx $spine(vssa,dac)
        set sy [expr {[lindex $spine_y(vssa,dac) 0] - 0.3}]
        set port_box($net) [list [expr {$sx - 0.2}] $sy [expr {$sx + 0.2}] [expr {$sy + 0.4}] metal4]
    } elseif {$net in $bus_nets} {
        set sx [tcl::mathfunc::max {*}$bus_points($net)]
        set port_box($net) [list [expr {$sx - 0.2}] [expr {$bus_y($net) - 0.17}] [expr {$sx + 0.2}] [expr {$bus_y($net) + 0.17}] metal3]
    } elseif {[llength [array names spine $net,*]]} {
        set key [lindex [array names spine $net,*] 0]
        set sx $spine($key)
        set sy [expr {[lindex $spine_y($key) 1] + 0.3}]
        set port_box($net) [list [expr {$sx - 0.2}] [expr {$sy - 0.4}] [expr {$sx + 0.2}] $sy metal4]
    } else {
        set key [lindex [array names track_points *,$net] 0]
        lassign [split $key ,] r side
        set ty [track_y $r $net $side]
        set sx [tcl::mathfunc::max {*}$track_points($key)]
        set port_box($net) [list [expr {$sx - 0.2}] [expr {$ty - 0.17}] [expr {$sx + 0.2}] [expr {$ty + 0.17}] metal3]
    }
}

# Label the ports and write the cell
label_ports $ports
write_cell $cell
