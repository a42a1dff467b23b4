# ----------------------------------------------------------------------------
# integrator2.tcl          Magic layout of the second integrator
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Resistor units and C2 (um)
set unit_width    0.5     ;# rppd minimum
set unit_length   196.6   ;# 100 kohm unit, as in R1
set r22_shunt     113.6   ;# 57.8 kohm, R22 = 546 kohm differential
set r23_shunt     40.5    ;# 20.7 kohm, R23 = 1.17 Mohm differential
set c2_side       18.22   ;# C1's unit, four per side for 2 pF

# Resistor rows from the bottom: cell, net at the west head, net at the east
# head. The paths into sump have their ends at the west and their middle
# node at the east, the paths into sumn the other way round. A shunt sits
# flush with the end that shunt_end names and reaches the other end on
# Metal2 along its own row.
set rows {
    {dummy  vss    vss}
    {unit   inp    r21p}
    {unit   sump   r21p}
    {unit   sump   r22p}
    {unit   dac2p  r22p}
    {r22    r22n   r22p}
    {unit   r22n   dac2n}
    {unit   r22n   sumn}
    {unit   r23p   sumn}
    {unit   r23p   dac3p}
    {r23    r23p   r23n}
    {unit   dac3n  r23n}
    {unit   sump   r23n}
    {unit   r21n   sumn}
    {unit   r21n   inn}
    {dummy  vss    vss}
}
array set shunt_end {r22 east r23 west}

# C2 columns from the west: dummy (d), sump to outn (p), sumn to outp (n)
set c2_columns {d p n n p p n n p d}

# Floorplan (um)
set centre        114.0
set rows_bottom   2.0
set c2_pitch      21.0
set fet_gap       1.5
set pair_gap      3.0

set top_cell integrator2
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

start

set cell(unit) [magic::gencell_makecell sg13g2::rppd w $unit_width l $unit_length bar 0]
# A shunt has no guard ring of its own, because a shorter ring laid over its
# neighbours' rings puts their contact bars out of step. The neighbours'
# rings bound its row.
set cell(r22)  [magic::gencell_makecell sg13g2::rppd w $unit_width l $r22_shunt bar 0 guard 0]
set cell(r23)  [magic::gencell_makecell sg13g2::rppd w $unit_width l $r23_shunt bar 0 guard 0]
set cell(dummy) $cell(unit)

set c2_cell [magic::gencell_makecell sg13g2::cap_cmim w $c2_side l $c2_side]
top

# rppd units abut on their fixed bounding box, which lays neighbouring
# guard rings on top of each other
set row_pitch [fixed_width $cell(unit)]
foreach kind {unit r22 r23} {
    lassign [label_point $cell($kind) R1] - head_offset($kind)
}

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

set rows_top [expr {[row_y [expr {[llength $rows] - 1}]] + $row_pitch / 2.0}]

# C2 row, its buses and the OTA above them
set c2_y [capacitor_plan $c2_side $rows_top]

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

set ota_centre [expr {$centre - 25.0}]
set ota [draw_ota $ota_centre [expr {$ota_centre + 12.0}]]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

set west_head [expr {$centre - $head_offset(unit)}]
set east_head [expr {$centre + $head_offset(unit)}]
set row 0
foreach entry $rows {
    lassign $entry kind west east
    set y [row_y $row]
    set x $centre
    if {[info exists shunt_end($kind)]} {
        # Shunt flush with one end, its inner head wired to the other end
        if {$shunt_end($kind) eq "east"} {
            set x [expr {$east_head - $head_offset($kind)}]
            hwire metal2 [expr {$x - $head_offset($kind)}] $west_head $y
        } else {
            set x [expr {$west_head + $head_offset($kind)}]
            hwire metal2 [expr {$x + $head_offset($kind)}] $east_head $y
        }
    }
    place $cell($kind) r_row$row $x $y 90
    set net_at(west,$row) $west
    set net_at(east,$row) $east
    incr row
}

# Dummy rows: both heads on the guard ring. The head's own Metal2 is under
# the minimum area, so it gets a larger pad.
foreach row [list 0 [expr {[llength $rows] - 1}]] {
    foreach head [list $west_head $east_head] {
        set outward [expr {$head > $centre ? 0.75 : -0.75}]
        hwire metal1 $head [expr {$head + $outward}] [row_y $row]
        hwire metal2 $head $head [row_y $row] 0.4
    }
}

# Heads of one net in neighbouring rows are strapped on Metal2
foreach end {west east} head [list $west_head $east_head] {
    set first 0
    for {set row 1} {$row <= [llength $rows]} {incr row} {
        set net $net_at($end,$first)
        if {$row < [llength $rows] && $net_at($end,$row) eq $net} {
            continue
        }
        set last [expr {$row - 1}]
        if {$last > $first && $net ne "vss"} {
            vwire metal2 $head [row_y $first] [row_y $last]
        }
        lappend groups($end,$net) [list $first $last]
        set first $row
    }
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

lassign [capacitor_row $c2_cell c2_ $c2_columns $c2_pitch $c2_y $rows_top] p_columns n_columns
set sump_x [expr {$west_head - 9.9}]
set sumn_x [expr {$east_head + 9.9}]
set outp_x [expr {$sumn_x + 2.5}]
capacitor_buses $p_columns $n_columns $sump_x $sumn_x $outp_x

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set vss_x [expr {$sump_x - 2.5}]
set west_edge [expr {$vss_x - 1.0}]
set east_edge [expr {$outp_x + 1.0}]
set ota_pins [ota_wiring $ota $vss_x $outp_x $sumn_x $bus_m5_north $bus_m5_south $bus_tm_north]

# vss from the resistor guard rings to the OTA rail. The shunt rows split
# the rings into three groups, each tied at its lower edge.
set ring_y [expr {[row_y 0] - $row_pitch / 2.0}]
vwire metal4 $vss_x $ring_y $rail(nmos)
stack $vss_x $rail(nmos) 1 4
set row 0
foreach entry $rows {
    if {$row == 0 || [info exists shunt_end([lindex $entry 0])]} {
        set edge_y [expr {[row_y [expr {$row == 0 ? 0 : $row + 1}]] - $row_pitch / 2.0}]
        hwire metal1 $vss_x [expr {$west_head + 0.5}] $edge_y
        stack $vss_x $edge_y 1 4
    }
    incr row
}

# Summing-node exits from the last row of each group at the heads to the
# trunk at x, the lowest exit returned
proc exits {groups head x} {
    set lowest {}
    foreach group $groups {
        set y [row_y [lindex $group end]]
        hwire metal2 $head $x $y
        stack $x $y 2 4
        lappend lowest $y
    }
    return [tcl::mathfunc::min {*}$lowest]
}

# sump: exits at the west heads, west trunk up to the north bus
set sump_low [exits $groups(west,sump) $west_head $sump_x]
drop $sump_x $bus_tm_north -1.0
vwire metal4 $sump_x $sump_low [expr {$bus_tm_north - 1.0}]

# sumn: exits at the east heads, east trunk past the south bus up to its track
set sumn_low [exits $groups(east,sumn) $east_head $sumn_x]
drop $sumn_x $bus_tm_south -1.0
vwire metal4 $sumn_x $sumn_low $track(reset,sumn)

# Inputs out to the block edges
foreach input {inp inn dac2p dac2n dac3p dac3n} {
    foreach end {west east} head [list $west_head $east_head] edge [list $west_edge $east_edge] {
        if {![info exists groups($end,$input)]} {
            continue
        }
        set y [row_y [lindex $groups($end,$input) 0 0]]
        hwire metal2 $head $edge $y
        set inward [expr {$end eq "west" ? 0.2 : -0.2}]
        set pin($input) [list metal2 [expr {$edge + $inward}] $y]
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

set pin(sump) [list metal4 $sump_x [expr {($c2_y + $bus_tm_north) / 2.0}]]
set pin(sumn) [list metal4 $sumn_x [expr {($c2_y + $bus_tm_north) / 2.0}]]
array set pin $ota_pins

set index 1
foreach net {inp inn dac2p dac2n dac3p dac3n sump sumn gp gn outp outn rst vdd vss} {
    pin_label $net {*}$pin($net) $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish
