# cobtune integrator layout

# Capacitor units and spacing
set mim_side 22.4
set mim_pitch_x [expr {$mim_side + 3.6}]
set mim_pitch_y [expr {$mim_side + 2.6}]
set clearance 1.5

drc off
load integrator -silent
units microns

# Painting helpers
source [file join [file dirname [info script]] paint.tcl]

# Drawn transconductor
gds read build/gds/transconductor.gds
load transconductor -silent
select top cell
lassign [box values] gm_x1 gm_y1 gm_x2 gm_y2

# Its port shapes, read from the labels
# Magic in batch mode finds a label only with the cell selected.
set gm_ports {inp inn outp outn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa}
foreach net $gm_ports {
    select top cell
    findlabel $net
    set shape($net) [box values]
    select clear
    select area label
    if {[lindex [setlabel text] 0] ne $net} {error "integrator: no label $net in the transconductor"}
    set shape_layer($net) [lindex [setlabel layer] 0]
}
load integrator -silent

# Cross-coupled MIM array, p n n p over n p p n
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $mim_side l $mim_side
set mim_cell [instance list celldef scratch]
select cell scratch
delete

set mim_x0 [expr {$mim_side / 2.0 + 2}]
set mim_y0 [expr {$mim_side / 2.0 + 2}]
foreach {col row} {0 0 1 0 2 0 3 0 0 1 1 1 2 1 3 1} {
    box values 0 0 0 0
    getcell $mim_cell child 0 0 parent [grid [expr {$mim_x0 + $col * $mim_pitch_x}]] [grid [expr {$mim_y0 + $row * $mim_pitch_y}]]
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
set sheet_y2 [expr {$mim_y1 + $mim_reach}]
rect m3 [expr {$mim_x0 - $mim_reach}] [expr {$mim_y0 - $mim_reach}] [expr {$mim_x1 + $mim_reach}] $sheet_y2

# Transconductor above the array, its left edge on the array's
set gm_dx [expr {-$gm_x1}]
set gm_dy [expr {$sheet_y2 + $clearance - $gm_y1}]
box values 0 0 0 0
getcell transconductor child 0 0 parent [grid $gm_dx] [grid $gm_dy]
puts "integrator: transconductor placed at [format {%.2f %.2f} $gm_dx $gm_dy]"

# Tie the sheet to the contact stack at the foot of the transconductor's ground spine
lassign $shape(vssa) x1 y1 x2 y2
set ground_x [expr {($x1 + $x2) / 2.0 + $gm_dx}]
rect m3 [expr {$ground_x - 0.25}] [expr {$sheet_y2 - 1}] [expr {$ground_x + 0.25}] [expr {$y2 + $gm_dy}]

# Port shapes, the transconductor's painted over in this cell
foreach net $gm_ports {
    lassign $shape($net) x1 y1 x2 y2
    set port_box($net) [list [expr {$x1 + $gm_dx}] [expr {$y1 + $gm_dy}] [expr {$x2 + $gm_dx}] [expr {$y2 + $gm_dy}] $shape_layer($net)]
}
set port_box(topp) [list [expr {$topp_x - 0.8}] [expr {$mim_y1 + 4.2}] [expr {$topp_x + 0.8}] [expr {$mim_y1 + 5.8}] metal5]
set port_box(topn) [list [expr {$topn_x - 0.8}] [expr {$mim_y0 - 5.8}] [expr {$topn_x + 0.8}] [expr {$mim_y0 - 4.2}] metal5]

# Label the ports and write the cell
label_ports {inp inn outp outn topp topn sensep sensen vcm vgate vcasp b0 b1 b2 b3 b4 b5 full vdda vssa}
write_cell integrator
