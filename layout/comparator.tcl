# cobtune comparator layout

# Device sizes
set switch_l 0.15
set far_w 2
set far_l 0.35
set pair_w 2
set pair_l 0.5
set latch_pair_l 1
set first_pairs 3
set tail_l 4
set first_tail_w 4
set segment_l 25
set load_segments 12
set first_segment_l 18.75
set first_load_segments 4
set delay_segments 8
set input_side 22.4
set store_side 5
set first_cap_side 5

# Wiring grid
set gap 0.5
set track_pitch 0.7
set spine_pitch 0.8
set res_pitch 0.83

drc off
load comparator -silent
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

# A resistor's kind carries its segment count, as res12
proc segments {kind} {
    if {[regexp {^res(\d+)$} $kind -> count]} {return $count}
    return 0
}

proc device_cell {kind w l} {
    global generator cells
    set key "$kind $w $l"
    if {![info exists cells($key)]} {
        box values 0 0 0 0
        if {[segments $kind]} {
            magic::gencell sky130::$generator(res) scratch w $w l $l nx [segments $kind]
        } elseif {$kind eq "mim"} {
            magic::gencell sky130::$generator(mim) scratch w $w l $l
        } else {
            magic::gencell sky130::$generator($kind) scratch w $w l $l nf 1 guard 0
        }
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {kind w l x y {orient 0}} {
    box values 0 0 0 0
    getcell [device_cell $kind $w $l] $orient child 0 0 parent [grid $x] [grid $y]
}

# Outline and terminals of one finger, about its centre
proc half_width {kind w l} {
    if {[segments $kind]} {return [expr {[segments $kind] * $::res_pitch / 2.0 + 0.5}]}
    if {$kind in {p plvt}} {return [expr {$l / 2.0 + 0.47}]}
    return [expr {$l / 2.0 + 0.29}]
}

proc half_height {kind w l} {
    if {[segments $kind]} {return [expr {$l / 2.0 + 2.8}]}
    if {$kind in {p plvt}} {return [expr {$w / 2.0 + 0.5}]}
    return [expr {$w / 2.0 + 0.44}]
}

proc terminal {kind w l which} {
    if {[segments $kind]} {
        set dx [expr {([segments $kind] - 1) * $::res_pitch / 2.0}]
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

# Join a resistor's segments in series, ends alternating top and bottom
proc series_ties {kind l x y} {
    set count [segments $kind]
    set end [expr {$l / 2.0 + 1.0}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$x + ($k - ($count - 1) / 2.0) * $::res_pitch - 0.125}]
        set x2 [expr {$x1 + $::res_pitch + 0.25}]
        if {$k % 2 == 0} {set ty [expr {$y + $end}]} else {set ty [expr {$y - $end}]}
        rect m1 $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    }
}

# Row building
# A finger lists kind, w, l, left net, gate net, right net, sides and x.
# Its sides say whether the left and right terminals and then the gate go to the band below (d) or above (u).
proc repeat {count spec} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {lappend list $spec}
    return $list
}

proc shift {fingers dx} {
    return [lmap finger $fingers {lreplace $finger end end [expr {[lindex $finger end] + $dx}]}]
}

# Line fingers up from the left, centred on the axis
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
    return [shift $row [expr {-($x - $::gap) / 2.0}]]
}

proc row_span {fingers} {
    set first [lindex $fingers 0]
    set last [lindex $fingers end]
    return [list [expr {[lindex $first end] - [half_width {*}[lrange $first 0 2]] - 0.6}] \
        [expr {[lindex $last end] + [half_width {*}[lrange $last 0 2]] + 0.6}]]
}

# Mirror image of a half row, its nets exchanged for their partners
set partner {
    rep_p rep_n rep_n rep_p thp thn thn thp fpp fpn fpn fpp in1p in1n in1n in1p
    out1p out1n out1n out1p out2p out2n out2n out2p lap lan lan lap
    outa outb outb outa xa xb xb xa
}

proc mirror {specs} {
    set out {}
    foreach spec [lreverse $specs] {
        lassign $spec kind w l left gate right sides
        if {$kind eq "space"} {
            lappend out $spec
            continue
        }
        foreach name {left gate right} {
            if {[dict exists $::partner [set $name]]} {set $name [dict get $::partner [set $name]]}
        }
        set sides [string index $sides 1][string index $sides 0][string range $sides 2 end]
        lappend out [list $kind $w $l $right $gate $left $sides]
    }
    return $out
}

proc symmetric {half} {
    return [lineup [concat $half [mirror $half]]]
}

# Groups either side of a centred block
proc flank {row left right} {
    set half [lindex [row_span $row] 1]
    set left_row [lineup $left]
    set right_row [lineup $right]
    set left_shift [expr {-$half - 1.4 - [lindex [row_span $left_row] 1]}]
    set right_shift [expr {$half + 1.4 - [lindex [row_span $right_row] 0]}]
    return [concat [shift $left_row $left_shift] $row [shift $right_row $right_shift]]
}

# Far-plate, auto-zero and hold switches, mirrored about the centre
set nswitch [list nlvt 1 $switch_l]
set pswitch [list plvt $far_w $far_l]
set nsmall [list n 0.42 $switch_l]
set psmall [list p 0.42 $switch_l]
set nswitch_half [list \
    [concat $nsmall out1n az in1p ddu] {space 0.6} \
    [concat $nswitch rep_p sampleb fpp ddu] [concat $nswitch fpp sample thp ddu] {space 0.6}]
set pswitch_half [list \
    [concat $psmall out1n azb in1p uud] {space 0.6} \
    [concat $pswitch rep_p sample fpp uud] [concat $pswitch fpp sampleb thp uud] {space 0.6}]
set nswitch_row [lineup [concat $nswitch_half \
    [list [concat $nswitch lap store thn ddu] [concat $nswitch thn store lan ddu]] [mirror $nswitch_half]]]
set pswitch_row [lineup [concat $pswitch_half \
    [list [concat $psmall lap storeb thn uud] [concat $psmall thn storeb lan uud]] [mirror $pswitch_half]]]

# Preamp pairs in one row with a dummy at each end
# The first-stage pair has six fingers a side for its fourfold current, interdigitated so that a gradient along the
# row reaches both halves alike. Each second-stage device sits on the side of the first-stage output that drives it.
set pair [list n $pair_w $pair_l]
set pair_row [symmetric [concat \
    [list [concat $pair vssa vssa vssa ddu] [concat $pair out2p out1n tail2 ddu]] \
    {*}[repeat $first_pairs [list [concat $pair out1n in1p tail1 ddu] [concat $pair out1p in1n tail1 ddu]]]]]

# Tails in rows no wider than the capacitors, alternate rows sharing their gate band
# The first-stage units are four times as wide, for four times the current from the same gate line.
set tail_unit(tail1) [list n $first_tail_w $tail_l]
set tail_unit(tail2) [list n 1 $tail_l]
foreach {tail count sides} {tail1 14 ddu tail1 13 uud tail1 13 ddu tail2 14 uud tail2 13 ddu tail2 13 uud} {
    lappend tail_rows [list {p vssa} [lineup [repeat $count [concat $tail_unit($tail) $tail vgate vssa $sides]]]]
}

# Loads folded into equal segments side by side, the delay resistor to their right
# The first-stage loads are a quarter of the second's for its fourfold current, in an even count of segments so that
# both ends are at the bottom.
set load [list res$load_segments 0.35 $segment_l]
set first_load [list res$first_load_segments 0.35 $first_segment_l]
set delay [list res$delay_segments 0.35 $segment_l]
set load_row [symmetric [list [concat $load out2p - vdda dd] [concat $first_load out1n - vdda dd]]]
set delay_x [expr {[lindex [row_span $load_row] 1] + 3.4 + [half_width {*}$delay]}]
set resistor_row [concat $load_row [list [concat $delay slow - late uu $delay_x]]]

# Latch output buffers on the axis, the set-reset latch to their left and the delay chain to their right
# Each clock driver is two fingers with its output between them.
set inverter_n [list n 0.42 $switch_l]
set inverter_p [list p 0.84 $switch_l]
set driver_n [list n 0.84 $switch_l]
set driver_p [list p 1.68 $switch_l]
set nor_p [list p 1.68 $switch_l]
set logic_n_row [flank \
    [lineup [list [concat $inverter_n setb outb vssa ddu] [concat $inverter_n vssa outa seta ddu]]] \
    [list [concat $inverter_n q setb vssa ddu] [concat $inverter_n q qb vssa ddu] \
        [concat $inverter_n qb seta vssa ddu] [concat $inverter_n qb q vssa ddu] \
        [concat $inverter_n qdummy q vssa ddu] [concat $inverter_n cmp qb vssa ddu]] \
    [list [concat $driver_n vssa sampleb sample ddu] [concat $driver_n sample sampleb vssa ddu] \
        [concat $driver_n vssa store sampleb ddu] [concat $driver_n sampleb store vssa ddu] \
        [concat $driver_n vssa storeb store ddu] [concat $driver_n store storeb vssa ddu] \
        [concat $driver_n vssa late storeb ddu] [concat $driver_n storeb late vssa ddu] \
        [list n 5 5 vssa late vssa ddu] [concat $inverter_n slow azb vssa ddu]]]
set logic_p_row [flank \
    [lineup [list [concat $inverter_p setb outb vdda uud] [concat $inverter_p vdda outa seta uud]]] \
    [list [concat $nor_p q_mid setb vdda uud] [concat $nor_p q qb q_mid uud] \
        [concat $nor_p qb_mid seta vdda uud] [concat $nor_p qb q qb_mid uud] \
        [concat $inverter_p qdummy q vdda uud] [concat $inverter_p cmp qb vdda uud]] \
    [list [concat $driver_p vdda sampleb sample uud] [concat $driver_p sample sampleb vdda uud] \
        [concat $driver_p vdda store sampleb uud] [concat $driver_p sampleb store vdda uud] \
        [concat $driver_p vdda storeb store uud] [concat $driver_p store storeb vdda uud] \
        [concat $driver_p vdda late storeb uud] [concat $driver_p storeb late vdda uud] \
        [concat $inverter_p late azb vdda uud]]]

# StrongARM latch about the axis
set latch_n_row [symmetric [list \
    [list n 1 $switch_l outa outb xa ddu] {space 0.8} \
    {*}[repeat 4 [list nlvt 2 $latch_pair_l xa lap latch_tail ddu]] {space 0.8} \
    [list n 1 $switch_l latch_tail strobe vssa ddu]]]
set latch_p_row [symmetric [list \
    [list p 0.5 $switch_l xa strobe vdda uud] [list p 0.5 $switch_l outa strobe vdda uud] [list p 1 $switch_l outa outb vdda uud]]]

# Stack of rows, bottom up, each between two bands of tracks
set rows [list \
    [list {p vssa} $nswitch_row] \
    [list {n vdda} $pswitch_row] \
    [list {p vssa} $pair_row] \
    [list {} $resistor_row] \
    [list {p vssa} $logic_n_row] \
    [list {n vdda} $logic_p_row] \
    [list {p vssa} $latch_n_row] \
    [list {n vdda} $latch_p_row] \
    {*}$tail_rows]
set row_count [llength $rows]

# Capacitors, the right ones mirrored, and the spines that rise from their plates
# A top plate rises from its contact, a bottom plate from the generator's met4 strap at the inner edge.
set input_x [expr {$input_side + 0.6}]
set store_x 5
set input_y [expr {$input_side / 2.0 + 1.2}]
set store_y [expr {$input_y + ($input_side - $store_side) / 2.0}]
set input_edge [expr {$input_y + $input_side / 2.0}]
set store_edge [expr {$store_y + $store_side / 2.0}]
# Shift the load capacitors under the storage ones just far enough out for the out1n spine to land on their top
# plates, since a MIM must keep 1.34 um from the input capacitors' met3.
set first_cap_x [expr {$store_x + 1.3}]
set first_cap_y [expr {$store_y - ($store_side + $first_cap_side) / 2.0 - 2}]
set first_cap_edge [expr {$first_cap_y + $first_cap_side / 2.0}]
foreach {net x y} [list \
    in1p [expr {-$input_x + 9}] [expr {$input_edge - 0.6}] \
    fpp [expr {-$input_x + $input_side / 2.0 + 0.67}] [expr {$input_edge - 0.5}] \
    out2p [expr {-$store_x - 1}] [expr {$store_edge - 0.6}] \
    lap [expr {-$store_x + $store_side / 2.0 + 0.67}] [expr {$store_edge - 0.5}] \
    out1n [expr {-$first_cap_x - 2.5}] [expr {$first_cap_edge - 0.6}]] {
    set spine_x($net) $x
    set spine_x([dict get $partner $net]) [expr {-$x}]
    set spine_points($net) [list [expr {$y + 0.5}]]
    set spine_points([dict get $partner $net]) [list [expr {$y + 0.5}]]
}

# Spines of the other partners and the threshold inputs within the array
foreach {net x} {outa 3.5 xa -5.5 rep_p -17.6 thp -19.2} {
    set spine_x($net) $x
    set spine_x([dict get $partner $net]) [expr {-$x}]
}

# Gather the nets of each band and where their terminals land
for {set b 0} {$b <= $row_count} {incr b} {
    set band_nets($b,lower) {}
    set band_nets($b,upper) {}
}

proc request {band group net {x ""}} {
    global band_nets terminal_x
    if {$net ni $band_nets($band,$group)} {
        lappend band_nets($band,$group) $net
        set terminal_x($band,$group,$net) {}
    }
    if {$x ne ""} {lappend terminal_x($band,$group,$net) $x}
}

for {set i 0} {$i < $row_count} {incr i} {
    lassign [lindex $rows $i] ring fingers
    set above [expr {$i + 1}]
    foreach finger $fingers {
        lassign $finger kind w l left gate right sides x
        foreach which {left right} net [list $left $right] side [lrange [split $sides ""] 0 1] {
            set tx [expr {$x + [lindex [terminal $kind $w $l $which] 0]}]
            if {$side eq "u"} {request $above lower $net $tx} else {request $i upper $net $tx}
        }
        if {$gate eq "-"} continue
        if {[string index $sides 2] eq "d"} {request $i upper $gate $x} else {request $above lower $gate $x}
    }
    if {$ring ne ""} {request $above lower [lindex $ring 1] [expr {[lindex [row_span $fingers] 0] - 0.5}]}
}

# Supply tracks as shields, beyond the latch outputs where they cross the axis above the latch and between the
# rising and falling clocks at the switch gates
set latch_row [lsearch -exact $rows [list {p vssa} $latch_n_row]]
set above_latch [expr {$latch_row + 2}]
request $above_latch lower vssa
request 1 upper vdda

# Ground track under the switches for the bottom plates of the first-stage load capacitors
request 0 lower vssa 0

# Partners that keep to opposite halves share a track
set pairs {fpp fpn in1p in1n out1n out1p out2p out2n lap lan xa xb outa outb rep_p rep_n}
proc side {b group net} {
    global terminal_x spine_x
    set xs $terminal_x($b,$group,$net)
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    if {[tcl::mathfunc::max {*}$xs] < 0} {return -1}
    if {[tcl::mathfunc::min {*}$xs] > 0} {return 1}
    return 0
}
foreach key [array names band_nets] {
    lassign [split $key ,] b group
    foreach {a c} $pairs {
        if {$a ni $band_nets($key) || $c ni $band_nets($key)} continue
        if {[side $b $group $a] * [side $b $group $c] == -1} {
            set band_nets($key) [lsearch -all -inline -not -exact $band_nets($key) $c]
            set slot($b,$group,$c) $a
        } else {
            puts "comparator: $a and $c cross the axis in band $b"
        }
    }
}

# Order the preamp, clock and latch bands
# No preamp input has its own stage's output on the next track, and each first-stage output, crossing the axis,
# lies between the tail and a supply. Clocks that rise at the start of a sample are kept apart from those that fall,
# since the coupling between them slows the release of the storage and far plates.
# Each latch output that crosses the axis has the other beside it and a supply track on its far side.
proc arrange {b group first last} {
    global band_nets
    set nets $band_nets($b,$group)
    set first [lmap net $first {if {$net ni $nets} continue; set net}]
    set last [lmap net $last {if {$net ni $nets} continue; set net}]
    set middle [lmap net $nets {if {$net in $first || $net in $last} continue; set net}]
    set band_nets($b,$group) [concat $first $middle $last]
}
set switch_order {thp in1p rep_p fpp lap out1n thn}
arrange 0 upper $switch_order {}
arrange 2 lower $switch_order vdda
arrange 2 upper {out1n tail1 out1p vssa} {}
arrange 3 lower {in1p in1n vssa} out1n
arrange 3 upper {out1n vdda out2p} {}
arrange 1 lower {az store sample vssa} sampleb
arrange 1 upper {sampleb storeb azb vdda} sample
arrange [expr {$latch_row - 2}] upper {vssa storeb sampleb} {store sample slow}
arrange [expr {$latch_row - 1}] lower {late store} {azb storeb sampleb}
arrange [expr {$latch_row - 1}] upper {sampleb storeb azb} {store late}
arrange $latch_row lower {late store sample} {sampleb storeb vdda}
arrange $latch_row upper {outa outb vssa} {}
arrange [expr {$latch_row + 1}] lower {outa lap vssa} strobe
arrange [expr {$latch_row + 1}] upper strobe {}
arrange $above_latch lower {xa vssa outa outb} vdda

# Number the tracks of a band from the bottom
# A net that closes the lower group and opens the upper one keeps a single track, since no strap reaches past it.
proc index_band {b} {
    global band_nets track_index
    set k 0
    set lower $band_nets($b,lower)
    foreach group {lower upper} {
        foreach net $band_nets($b,$group) {
            if {$group eq "upper" && $net eq [lindex $lower end] && $net eq [lindex $band_nets($b,upper) 0]} {
                set track_index($b,upper,$net) $track_index($b,lower,$net)
                continue
            }
            set track_index($b,$group,$net) $k
            incr k
        }
    }
    return $k
}

proc track_y {b group net} {
    global band_y track_index slot track_pitch
    if {[info exists slot($b,$group,$net)]} {set net $slot($b,$group,$net)}
    return [expr {$band_y($b) + 0.5 + $track_index($b,$group,$net) * $track_pitch}]
}

# Drop a terminal on its track through a via1, an m2 strap and a via2
proc connect {x y band group net {stretch v}} {
    set ty [track_y $band $group $net]
    via 1 $x $y $stretch
    rect m2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via 2 $x $ty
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
        if {[segments $kind]} {series_ties $kind $l $x $y}
        foreach which {left right} net [list $left $right] side [lrange [split $sides ""] 0 1] {
            lassign [terminal $kind $w $l $which] dx dy
            if {$side eq "u"} {
                connect [expr {$x + $dx}] [expr {$y + $dy}] $above lower $net
            } else {
                connect [expr {$x + $dx}] [expr {$y + $dy}] $index upper $net
            }
        }
        if {$gate eq "-"} continue
        lassign [terminal $kind $w $l gate] dx dy
        if {[string index $sides 2] eq "d"} {
            connect $x [expr {$y - $dy}] $index upper $gate h
            set spare [expr {$y + $dy}]
        } else {
            connect $x [expr {$y + $dy}] $above lower $gate h
            set spare [expr {$y - $dy}]
        }
        # Widen a short gate's unused contact to met1's least area
        if {$l < 0.5} {pad m1 $x $spare 0.16 0.13}
    }
    lassign [row_span $fingers] x1 x2
    if {$ring ne ""} {
        set margin [expr {$top + 0.6}]
        ring {*}$ring $x1 [expr {$y - $margin}] $x2 [expr {$y + $margin}] $above
        set x1 [expr {$x1 - 1}]
        set x2 [expr {$x2 + 1}]
    }
    extend $x1 $x2
}

# Draw the capacitors
place mim $input_side $input_side [expr {-$input_x}] $input_y
place mim $input_side $input_side $input_x $input_y h
place mim $store_side $store_side [expr {-$store_x}] $store_y
place mim $store_side $store_side $store_x $store_y h
place mim $first_cap_side $first_cap_side [expr {-$first_cap_x}] $first_cap_y
place mim $first_cap_side $first_cap_side $first_cap_x $first_cap_y h

# Place the bands and rows upwards from the capacitors
set y [expr {$input_edge + 1.5}]
for {set i 0} {$i <= $row_count} {incr i} {
    set band_y($i) $y
    set y [expr {$y + max([index_band $i] * $track_pitch + 0.6, 1.5)}]
    if {$i == $row_count} break
    set top 0
    foreach finger [lindex $rows $i 1] {
        set top [expr {max($top, [half_height {*}[lrange $finger 0 2]])}]
    }
    set row_y($i) [expr {$y + $top + 1.5}]
    set y [expr {$y + 2 * ($top + 1.5)}]
}

# Draw the rows
puts "comparator: drawing $row_count rows"
set xmin 0
set xmax 0
for {set i 0} {$i < $row_count} {incr i} {
    draw_row $i {*}[lindex $rows $i]
}

# Join the load capacitors' bottom plates below the storage capacitors and take them up the axis to ground
set plate_x [expr {$first_cap_x - $first_cap_side / 2.0 - 0.67}]
set ground_y [track_y 0 lower vssa]
rect m4 [expr {-$plate_x - 0.24}] [expr {$first_cap_edge - 0.6}] [expr {$plate_x + 0.24}] [expr {$first_cap_edge - 0.2}]
rect m4 -0.2 [expr {$first_cap_edge - 0.6}] 0.2 $ground_y
via 3 0 $ground_y

# Nets whose spines stand inside the array
set inside_nets [array names spine_x]

# Spines on met4 either side of the array, the preamp bias and tails on the left and the clocks, logic and supplies on the right
set ports {rep_p rep_n thp thn az azb strobe cmp vgate vdda vssa}
set left_nets {vgate tail1 tail2}
foreach key [array names terminal_x] {
    lassign [split $key ,] b group net
    lappend net_tracks($net) $key
}
# Clocks that rise at the start of a sample are kept apart from those that fall, with a supply between
set right_order {az late slow store sample vssa azb storeb sampleb vdda strobe q cmp qb seta qdummy setb}
set right_nets {}
foreach net [concat $right_order [lsort [array names net_tracks]]] {
    if {$net in $left_nets || $net in $right_nets || [info exists spine_x($net)] || ![info exists net_tracks($net)]} continue
    if {[llength $net_tracks($net)] > 1 || $net in $ports} {lappend right_nets $net}
}
set k 0
foreach net $left_nets {
    set spine_x($net) [expr {$xmin - 0.5 - $k * $spine_pitch}]
    incr k
}
set k 0
foreach net $right_nets {
    set spine_x($net) [expr {$xmax + 0.5 + $k * $spine_pitch}]
    incr k
}

# Vias onto the spines
foreach key [array names terminal_x] {
    lassign [split $key ,] b group net
    if {![info exists spine_x($net)]} continue
    set ty [track_y $b $group $net]
    via 3 $spine_x($net) $ty
    lappend spine_points($net) $ty
}

# Reach of the partners' tracks and spines
# Any other track is drawn at least across that reach either side of the axis, so the two halves see the same wiring.
foreach key [array names terminal_x] {
    lassign [split $key ,] b group net
    if {$net ni $pairs} continue
    set xs $terminal_x($key)
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    foreach x $xs {
        if {![info exists band_reach($b)] || abs($x) > $band_reach($b)} {set band_reach($b) [expr {abs($x)}]}
    }
}
proc reach {b y} {
    global band_reach inside_nets spine_x spine_points
    set r 0
    if {[info exists band_reach($b)]} {set r $band_reach($b)}
    foreach net $inside_nets {
        if {$y > [tcl::mathfunc::min {*}$spine_points($net)] && $y < [tcl::mathfunc::max {*}$spine_points($net)]} {
            set r [expr {max($r, abs($spine_x($net)))}]
        }
    }
    return $r
}

# Tracks on met3
foreach key [lsort [array names terminal_x]] {
    lassign [split $key ,] b group net
    set ty [track_y $b $group $net]
    set xs $terminal_x($key)
    if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
    if {$net ni $pairs} {
        set r [reach $b $ty]
        if {$r > 0} {lappend xs [expr {-$r - 0.6}] [expr {$r + 0.6}]}
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.17}]
}

# Spines
foreach net [array names spine_x] {
    set sx $spine_x($net)
    set y1 [expr {[tcl::mathfunc::min {*}$spine_points($net)] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_points($net)] + 0.5}]
    rect m4 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    set port_box($net) [list [expr {$sx - 0.2}] [expr {$y2 - 0.4}] [expr {$sx + 0.2}] $y2]
}

# Label the ports in order
set index 1
foreach net $ports {
    lassign $port_box($net) x1 y1 x2 y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c metal4
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "comparator: [box width] x [box height] um"
file mkdir build/gds
gds write build/gds/comparator.gds
puts "comparator: wrote build/gds/comparator.gds"
quit -noprompt
