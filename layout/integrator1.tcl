# ----------------------------------------------------------------------------
# integrator1.tcl          Magic layout of the first integrator
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# R1 and C1 units (um)
set r1_width   0.5      ;# rppd minimum
set r1_length  196.6    ;# 100 kohm unit
set c1_side    18.22    ;# four units per side for 2 pF

# R1 rows from the bottom: dummy, p side, n side, dummy. Each path is a
# series chain entered at its first row.
set r1_paths {
    inp   {1 4 5 8 9}
    dacp  {2 3 6 7 10}
    inn   {20 17 16 13 12}
    dacn  {19 18 15 14 11}
}
set r1_rows 22

# C1 columns from the west: dummy (d), sump to outn (p), sumn to outp (n)
set c1_columns {d p n n p p n n p d}

# Floorplan (um)
set centre        114.0
set rows_bottom   2.0   ;# R1 rows
set c1_pitch      21.0
set fet_gap       1.5
set pair_gap      3.0

set top_cell integrator1
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

# Series join of two R1 rows at one end: rows next to each other are
# strapped at the heads, others meet on a Metal3 track just outside them
proc r1_join {row1 row2 end} {
    global r1_east r1_west r1_track_east r1_track_west
    set head [expr {$end eq "east" ? $r1_east : $r1_west}]
    set line [expr {$end eq "east" ? $r1_track_east : $r1_track_west}]
    if {abs($row1 - $row2) == 1} {
        vwire metal2 $head [row_y $row1] [row_y $row2]
        return
    }
    foreach row [list $row1 $row2] {
        hwire metal2 $head $line [row_y $row]
        via via2 $line [row_y $row]
    }
    vwire metal3 $line [row_y $row1] [row_y $row2]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

start

set r1_cell [magic::gencell_makecell sg13g2::rppd w $r1_width l $r1_length bar 0]
set c1_cell [magic::gencell_makecell sg13g2::cap_cmim w $c1_side l $c1_side]
top

# rppd units abut on their fixed bounding box, which lays neighbouring
# guard rings on top of each other
set row_pitch [fixed_width $r1_cell]
lassign [label_point $r1_cell R1] - r1_head

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

set r1_top [expr {[row_y [expr {$r1_rows - 1}]] + $row_pitch / 2.0}]

# C1 row, its buses and the OTA above them
set c1_y [capacitor_plan $c1_side $r1_top]

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

set ota_centre [expr {$centre - 25.0}]
set ota [draw_ota $ota_centre [expr {$ota_centre + 12.0}]]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

set r1_east [expr {$centre + $r1_head}]
set r1_west [expr {$centre - $r1_head}]
for {set row 0} {$row < $r1_rows} {incr row} {
    place $r1_cell r1_row$row $centre [row_y $row] 90
}

# Dummy rows: both heads on the guard ring. The head's own Metal2 is under
# the minimum area, so it gets a larger pad.
foreach row [list 0 [expr {$r1_rows - 1}]] {
    foreach head [list $r1_west $r1_east] {
        set outward [expr {$head > $centre ? 0.75 : -0.75}]
        hwire metal1 $head [expr {$head + $outward}] [row_y $row]
        hwire metal2 $head $head [row_y $row] 0.4
    }
}

# Series chains
set r1_track_east [expr {$r1_east + 2.2}]
set r1_track_west [expr {$r1_west - 2.2}]

# The p side, in the lower half, enters at the east heads and the n side at
# the west heads
foreach {input rows} $r1_paths {
    set end [expr {[lindex $rows 0] < $r1_rows / 2 ? "east" : "west"}]
    set r1_entry($input) [list [lindex $rows 0] $end]
    set other [expr {$end eq "east" ? "west" : "east"}]
    for {set index 0} {$index < 4} {incr index} {
        r1_join [lindex $rows $index] [lindex $rows [expr {$index + 1}]] $other
        lassign [list $end $other] other end
    }
    set r1_exit($input) [list [lindex $rows end] $other]
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

lassign [capacitor_row $c1_cell c1_ $c1_columns $c1_pitch $c1_y $r1_top] p_columns n_columns
set sump_x [expr {$centre - $r1_head - 9.9}]
set sumn_x [expr {$centre + $r1_head + 9.9}]
set outp_x [expr {$sumn_x + 2.5}]
capacitor_buses $p_columns $n_columns $sump_x $sumn_x $outp_x

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set vss_x [expr {$sump_x - 2.5}]
set ota_pins [ota_wiring $ota $vss_x $outp_x $sumn_x $bus_m5_north $bus_m5_south $bus_tm_north]

# vss from the R1 guard ring to the OTA rail
set ring_y [expr {[row_y 0] - $row_pitch / 2.0}]
hwire metal1 $vss_x [expr {$r1_west + 0.5}] $ring_y
stack $vss_x $ring_y 1 4
vwire metal4 $vss_x $ring_y $rail(nmos)
stack $vss_x $rail(nmos) 1 4

# sump: R1 exits at the west heads, west trunk up to the north bus
lassign $r1_exit(inp) row
lassign $r1_exit(dacp) other
vwire metal2 $r1_west [row_y $row] [row_y $other]
hwire metal2 $r1_west $sump_x [row_y $other]
stack $sump_x [row_y $other] 2 4
drop $sump_x $bus_tm_north -1.0
vwire metal4 $sump_x [row_y $other] [expr {$bus_tm_north - 1.0}]

# sumn: R1 exits at the east heads, east trunk past the south bus up to its track
lassign $r1_exit(inn) row
lassign $r1_exit(dacn) other
vwire metal2 $r1_east [row_y $row] [row_y $other]
hwire metal2 $r1_east $sumn_x [row_y $other]
stack $sumn_x [row_y $other] 2 4
drop $sumn_x $bus_tm_south -1.0
vwire metal4 $sumn_x [row_y $other] $track(reset,sumn)

# R1 inputs out to the block edges
set east_edge [expr {$outp_x + 1.0}]
set west_edge [expr {$vss_x - 1.0}]
foreach input {inp dacp inn dacn} {
    lassign $r1_entry($input) row end
    if {$end eq "east"} {
        hwire metal2 $r1_east $east_edge [row_y $row]
        set pin($input) [list metal2 [expr {$east_edge - 0.2}] [row_y $row]]
    } else {
        hwire metal2 $r1_west $west_edge [row_y $row]
        set pin($input) [list metal2 [expr {$west_edge + 0.2}] [row_y $row]]
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

set pin(sump) [list metal4 $sump_x [expr {($c1_y + $bus_tm_north) / 2.0}]]
set pin(sumn) [list metal4 $sumn_x [expr {($c1_y + $bus_tm_north) / 2.0}]]
array set pin $ota_pins

set index 1
foreach net {inp inn dacp dacn sump sumn gp gn outp outn rst vdd vss} {
    pin_label $net {*}$pin($net) $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish
