# ----------------------------------------------------------------------------
# quantizer.tcl            Magic layout of the quantizer
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Comparator devices from xschem/comparator.sch, latch devices (LM) from
# xschem/sr_latch.sch: kind, W (um), L (um), fingers
set size(XM0)  {nmos  2.0  0.13  2}   ;# tail switch, minimum L for a fast edge
set size(XM1)  {nmos 12.0  0.5  12}   ;# input pair, offset sigma near 4.5 mV at 0.69 V, kickback near 2 mV
set size(XM2)  {nmos 12.0  0.5  12}
set size(XM3)  {nmos  1.0  0.26  1}   ;# NMOS cross pair, L above minimum for matching
set size(XM4)  {nmos  1.0  0.26  1}
set size(XM5)  {pmos  1.0  0.26  1}   ;# PMOS cross pair, as the NMOS pair
set size(XM6)  {pmos  1.0  0.26  1}
set size(XM7)  {pmos  0.5  0.13  1}   ;# core precharge, small load on core_n and core_p
set size(XM8)  {pmos  0.5  0.13  1}
set size(XM9)  {pmos  0.5  0.13  1}   ;# drain precharge, small load on drain_n and drain_p
set size(XM10) {pmos  0.5  0.13  1}
set size(XM11) {pmos  0.6  0.13  1}   ;# first output inverters, light load on the core
set size(XM12) {nmos  0.3  0.13  1}
set size(XM15) {pmos  0.6  0.13  1}
set size(XM16) {nmos  0.3  0.13  1}
set size(XM13) {pmos  1.0  0.13  1}   ;# second output inverters, drive the latch
set size(XM14) {nmos  0.5  0.13  1}
set size(XM17) {pmos  1.0  0.13  1}
set size(XM18) {nmos  0.5  0.13  1}
set size(LM1)  {pmos  0.6  0.13  1}   ;# latch, q side, minimum logic devices
set size(LM2)  {pmos  0.6  0.13  1}
set size(LM3)  {nmos  0.6  0.13  1}
set size(LM4)  {nmos  0.6  0.13  1}
set size(LM5)  {pmos  0.6  0.13  1}   ;# latch, qn side
set size(LM6)  {pmos  0.6  0.13  1}
set size(LM7)  {nmos  0.6  0.13  1}
set size(LM8)  {nmos  0.6  0.13  1}

# Gate contact sides
set below {topc 0 botc 1}
set above {topc 1 botc 0}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# West (n) side, mirrored about x = 0
set pair_inner    3.16     ;# input halves B
set pair_outer    9.48     ;# input halves A
set cross_x       0.84     ;# XM3 to XM6
set reset_drain_x 2.535    ;# XM9 and XM10
set reset_core_x  3.635    ;# XM7 and XM8
set column_first  1.1      ;# first output inverters
set column_pitch  1.5
set lane_x        0.22     ;# cross pair gate lanes
set q_x           7.4      ;# q riser to FF1
set wall_x        12.9     ;# vss walls inside the trunks
set clock_x       13.6     ;# clkc trunks
set vss_strap_x   15.3
set vdd_strap_x   16.2
set edge_x        16.6
set track_pitch   0.7
set kit_height    3.78

set top_cell quantizer
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

# Gate contact to far edge of the diffusion
proc reach {name contacts} {
    global size
    if {$name in {XM1 XM2}} {
        lassign [half $name] kind count finger length
    } else {
        lassign $size($name) kind width length count
        set finger [expr {$width / $count}]
    }
    set device [fet $kind $count $finger $length $contacts]
    return [expr {abs([dict get $device gate] - [dict get $device centre]) + $finger / 2.0}]
}

# Transistor centred on x, gate contacts at gate_y
proc device {name kind count finger length x gate_y contacts} {
    set info [fet $kind $count $finger $length $contacts]
    set origin_y [expr {$gate_y - [dict get $info gate]}]
    place [dict get $info cell] $name $x $origin_y
    set stripes {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend stripes [snap [expr {$x + [dict get $info first] + $index * [dict get $info pitch]}]]
    }
    set middle [expr {$origin_y + [dict get $info centre]}]
    return [dict create stripes $stripes middle $middle \
        bottom [expr {$middle - $finger / 2.0}] top [expr {$middle + $finger / 2.0}]]
}

# Single-finger device from the size table
proc single {name x gate_y contacts} {
    global size
    lassign $size($name) kind width length
    return [device $name $kind 1 $width $length $x $gate_y $contacts]
}

# Via1 or Via2 with its pads
proc cut {level x y} {
    if {$level == 1} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    }
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stripe to Metal3 track
proc drop {x y_from y_to} {
    vwire metal2 $x $y_from $y_to 0.2
    cut 2 $x $y_to
}

# Metal2 minimum-area stub
proc stub {x y_from y_to} {
    set y_end [expr {$y_from + ($y_to > $y_from ? 0.75 : -0.75)}]
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_end
}

# Source stripe to rail
proc strap {x y_from y_to} {
    set y_end [expr {$y_to + ($y_to > $y_from ? 0.15 : -0.15)}]
    rect metal1 [expr {$x - 0.15}] $y_from [expr {$x + 0.15}] $y_end
    stub $x $y_from $y_to
}

# Gate bar between facing contacts
proc bar {x y_from y_to} {
    rect metal1 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_to
}

# Gate bar to lane and track
proc tab {x_bar x_lane y} {
    hwire metal1 $x_bar $x_lane $y 0.3
    cut 1 $x_lane $y
    cut 2 $x_lane $y
    rect metal2 [expr {$x_lane - 0.1}] [expr {$y - 0.38}] [expr {$x_lane + 0.1}] [expr {$y + 0.38}]
}

# Point on a kit cell pin
proc pin {cell name x y flip x_part y_part} {
    global pins
    if {![info exists pins($cell,$name)]} {
        set pins($cell,$name) [label_box $cell $name]
    }
    lassign $pins($cell,$name) x1 y1 x2 y2
    set pin_x [expr {$x + $x1 + $x_part * ($x2 - $x1)}]
    set pin_y [expr {$y1 + $y_part * ($y2 - $y1)}]
    set pin_y [expr {$flip ? $y - $pin_y : $y + $pin_y}]
    return [list [snap $pin_x] [snap $pin_y]]
}

# Via1 on a kit cell pin
proc pin_via {point {height 0.4}} {
    lassign $point x y
    set half [expr {$height / 2.0}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

start

set far(tail)    [reach XM0 $below]
set far(input)   [reach XM1 $below]
set far(cross)   [reach XM3 $above]
set far(core_p)  [expr {max([reach XM5 $below], [reach XM7 $below])}]
set far(upper_p) [expr {max([reach XM11 $above], [reach XM13 $above], [reach LM1 $above])}]
set far(upper_n) [expr {max([reach XM12 $below], [reach XM14 $below], [reach LM3 $below])}]

# Core from the vss rail up
set rail(vss)      0.0
set gate(tail)     0.95
set track(under)   [expr {$gate(tail) + $far(tail) + 0.45}]
set track(inp)     [expr {$track(under) + $track_pitch}]
set track(tail)    [expr {$track(inp) + $track_pitch}]
set track(inn)     [expr {$track(tail) + $track_pitch}]
set track(over)    [expr {$track(inn) + $track_pitch}]
set gate(input)    [expr {$track(over) + $track_pitch}]
set track(below)   [expr {$gate(input) + $far(input) + 0.45}]
set track(drain_n) [expr {$track(below) + $track_pitch}]
set track(drain_p) [expr {$track(drain_n) + $track_pitch}]
set track(above)   [expr {$track(drain_p) + $track_pitch}]
set gate(cross)    [expr {$track(above) + 0.45 + $far(cross)}]
set track(low)     [expr {$gate(cross) + 0.6}]
set track(high)    [expr {$track(low) + $track_pitch}]
set gate(core_p)   [expr {$track(high) + 0.7}]
set rail(vdd)      [expr {$gate(core_p) + $far(core_p) + 0.75}]

# Output inverters and latch
set gate(upper_p) [expr {$rail(vdd) + 0.75 + $far(upper_p)}]
set track(mid)    [expr {$gate(upper_p) + 0.6}]
set track(out)    [expr {$track(mid) + $track_pitch}]
set track(q)      [expr {$track(out) + $track_pitch}]
set track(qn)     [expr {$track(q) + $track_pitch}]
set gate(upper_n) [expr {$track(qn) + 0.6}]
set stack_y       [expr {$gate(upper_n) + $far(upper_n) + 0.3}]
set rail(kit)     [expr {$gate(upper_n) + $far(upper_n) + 1.0}]

# ----------------------------------------------------------------------------
# Tail and input pair
# ----------------------------------------------------------------------------

lassign $size(XM0) kind width length fingers
set tail [device xm0 $kind $fingers [expr {$width / $fingers}] $length 0 $gate(tail) $below]
lassign [dict get $tail stripes] west middle east
drop $middle [dict get $tail middle] $track(tail)
foreach x [list $west $east] {
    vwire metal2 $x [dict get $tail middle] $rail(vss) 0.2
    cut 1 $x $rail(vss)
}

# Tail clock strap
rect metal1 [expr {-$clock_x - 0.2}] [expr {$gate(tail) - 0.4}] [expr {$clock_x + 0.2}] [expr {$gate(tail) + 0.08}]
set strap_y [expr {$gate(tail) - 0.16}]

# Halves A B B A. Each half has its tail on both end stripes and its drain
# on the stripes between, so that the drain_n and drain_p stripes see the
# same neighbours. The gate via sits under the middle drain stripe.
set reach(drain) 0
set reach(tail) 0
foreach name {XM1 XM2 XM2 XM1} suffix {a a b b} x [list -$pair_outer -$pair_inner $pair_inner $pair_outer] {
    lassign [half $name] kind count finger length
    set instance [string tolower $name]$suffix
    set half [device $instance $kind $count $finger $length $x $gate(input) $below]
    set stripes [dict get $half stripes]
    set gate_net [expr {$name eq "XM1" ? "inp" : "inn"}]
    set drain_net [expr {$name eq "XM1" ? "drain_n" : "drain_p"}]

    set index 0
    foreach stripe $stripes {
        set role [expr {$index % 2 ? "drain" : "tail"}]
        set net [expr {$index % 2 ? $drain_net : "tail"}]
        drop $stripe [dict get $half middle] $track($net)
        set reach($role) [expr {max($reach($role), abs($stripe))}]
        incr index
    }

    set west [lindex $stripes 0]
    set middle [lindex $stripes [expr {$count / 2}]]
    set east [lindex $stripes end]
    set via_y [expr {$gate(input) - 0.25}]
    rect metal1 [expr {$west - 0.15}] [expr {$gate(input) - 0.4}] \
        [expr {$east + 0.15}] [expr {$gate(input) + 0.08}]
    cut 1 $middle $via_y
    drop $middle $via_y $track($gate_net)
}

# Input and drain tracks
hwire metal3 -$reach(tail) $reach(tail) $track(tail)
hwire metal3 -$edge_x $edge_x $track(inp)
hwire metal3 -$edge_x $edge_x $track(inn)

# Both drain tracks span the whole pair. The six drain_p risers climb 0.7 um
# past the drain_n track, which left drain_p with about 0.02 fF more wiring
# capacitance on the extraction. drain_n runs 0.1 um further at each end to
# match it.
set balance 0.10
hwire metal3 [expr {-$reach(drain) - $balance}] [expr {$reach(drain) + $balance}] $track(drain_n)
hwire metal3 -$reach(drain) $reach(drain) $track(drain_p)

# vss shields around both track pairs, so that the tracks of a pair see the
# same neighbours
foreach y [list $track(under) $track(over) $track(below) $track(above)] {
    hwire metal3 -$vss_strap_x $vss_strap_x $y
    foreach x [list -$vss_strap_x $vss_strap_x] {
        via via2 $x $y
    }
}

# The clkc trunks pass the A halves alone, and their fringe reached the outer
# drain_n stripes with three times the coupling that drain_p saw. Grounded
# Metal4 walls inside the trunks screen the pair.
foreach x [list -$wall_x $wall_x] {
    vwire metal4 $x $track(over) $track(above)
    foreach y [list $track(over) $track(below) $track(above)] {
        via via3 $x $y
    }
}

# ----------------------------------------------------------------------------
# Cross pairs and precharge
# ----------------------------------------------------------------------------

# Cross pairs, XM3 under XM5 west and XM4 under XM6 east
foreach side {-1 1} nmos {XM3 XM4} pmos {XM5 XM6} drain {drain_n drain_p} {
    set x [expr {$side * $cross_x}]
    set lower [single $nmos $x $gate(cross) $above]
    set upper [single $pmos $x $gate(core_p) $below]
    lassign [dict get $lower stripes] west east
    set inner [expr {$side < 0 ? $east : $west}]
    set outer [expr {$side < 0 ? $west : $east}]

    vwire metal2 $outer [dict get $lower middle] [dict get $upper middle] 0.2
    drop $inner [dict get $lower middle] $track($drain)
    strap $inner [dict get $upper middle] $rail(vdd)
    bar $x [expr {$gate(cross) - 0.08}] [expr {$gate(core_p) + 0.08}]
    set core_x($side) $outer
}

# Precharge devices and their clock strap
foreach side {-1 1} core {XM7 XM8} drain {XM9 XM10} drain_net {drain_n drain_p} {
    set x [expr {$side * $reset_drain_x}]
    set device [single $drain $x $gate(core_p) $below]
    lassign [dict get $device stripes] west east
    set inner [expr {$side < 0 ? $east : $west}]
    set outer [expr {$side < 0 ? $west : $east}]
    drop $inner [dict get $device middle] $track($drain_net)
    strap $outer [dict get $device middle] $rail(vdd)

    set x [expr {$side * $reset_core_x}]
    set device [single $core $x $gate(core_p) $below]
    lassign [dict get $device stripes] west east
    set inner [expr {$side < 0 ? $east : $west}]
    set outer [expr {$side < 0 ? $west : $east}]
    strap $inner [dict get $device middle] $rail(vdd)
    set precharge_x($side) $outer
    set precharge_middle($side) [dict get $device middle]

    rect metal1 [expr {$side * ($reset_drain_x - 0.15)}] [expr {$gate(core_p) - 0.4}] \
        [expr {$side * ($clock_x + 0.2)}] [expr {$gate(core_p) + 0.08}]
}
set precharge_y [expr {$gate(core_p) - 0.16}]

# Core tracks. core_n and core_p are mirror images on the high track but
# for the crossing, where core_p takes the low track to the west lane. With
# both on one track each sees the same clock and drain coupling.
foreach side {-1 1} {
    drop $precharge_x($side) $precharge_middle($side) $track(high)
    cut 2 $core_x($side) $track(high)
}
hwire metal3 $precharge_x(-1) $lane_x $track(high)
hwire metal3 $core_x(1) $precharge_x(1) $track(high)
tab $cross_x $lane_x $track(high)
cut 2 $core_x(1) $track(low)
hwire metal3 -$lane_x $core_x(1) $track(low)
tab -$cross_x -$lane_x $track(low)

# ----------------------------------------------------------------------------
# Output inverters and latch
# ----------------------------------------------------------------------------

# Columns from the axis out: PMOS, NMOS, gate net, drain net
set columns {
    {XM11 XM12 core mid}  {XM13 XM14 mid out}  {LM1 LM3 out q}  {LM2 LM4 qn q}
}
set columns_east {
    {XM15 XM16 core mid}  {XM17 XM18 mid out}  {LM5 LM7 out qn}  {LM6 LM8 q qn}
}
foreach side {-1 1} list [list $columns $columns_east] {
    set x [expr {$side * $column_first}]
    set index 0
    foreach column $list {
        lassign $column pmos nmos input output
        set upper [single $pmos $x $gate(upper_p) $above]
        set lower [single $nmos $x $gate(upper_n) $below]
        lassign [dict get $upper stripes] west east
        set inner [expr {$side < 0 ? $east : $west}]
        set outer [expr {$side < 0 ? $west : $east}]
        set lane [expr {$x - $side * $column_pitch / 2.0}]

        bar $x [expr {$gate(upper_p) - 0.08}] [expr {$gate(upper_n) + 0.08}]
        switch $index {
            0 - 1 {
                # Inverter
                strap $inner [dict get $upper middle] $rail(vdd)
                strap $inner [dict get $lower middle] $rail(kit)
                vwire metal2 $outer [dict get $upper middle] [dict get $lower middle] 0.2
                cut 2 $outer $track($output)
                if {$index == 0} {
                    # The 0.3 um NMOS drain needs more Metal1 for its area
                    rect metal1 [expr {$outer - 0.15}] [dict get $lower middle] \
                        [expr {$outer + 0.15}] [expr {[dict get $lower middle] + 0.35}]
                }
                set segment($side,$output) $outer
                set segment_lane($side,$output) [expr {$x + $side * $column_pitch / 2.0}]
            }
            2 {
                # Latch input pair
                strap $inner [dict get $upper middle] $rail(vdd)
                drop $outer [dict get $upper middle] $track($output)
                drop $inner [dict get $lower middle] $track($output)
                strap $outer [dict get $lower middle] $stack_y
                set stack($side) $outer
            }
            3 {
                # Latch feedback pair
                strap $outer [dict get $upper middle] $rail(vdd)
                drop $inner [dict get $upper middle] $track($output)
                strap $outer [dict get $lower middle] $rail(kit)
                strap $inner [dict get $lower middle] $stack_y
                hwire metal1 $stack($side) $inner $stack_y 0.3
                set latch_far($side) $inner
            }
        }

        # Gate from the lane
        if {$index == 0} {
            set core_lane($side) $lane
            hwire metal1 $x $lane $track(mid) 0.3
        } else {
            tab $x $lane $track($input)
            if {$index < 3} {
                hwire metal3 $lane $segment($side,$input) $track($input)
            } else {
                set feedback_lane($side) $lane
            }
        }
        set x [expr {$x + $side * $column_pitch}]
        incr index
    }
}

# core_n and core_p up to the first inverters
foreach side {-1 1} {
    set x $core_x($side)
    via via3 $x $track(high)
    vwire metal4 $x $track(high) $track(mid) 0.3
    hwire metal4 $x $core_lane($side) $track(mid) 0.3
    stack $core_lane($side) $track(mid) 1 4
}

# Latch outputs
set q_west -$q_x
hwire metal3 $q_west $feedback_lane(1) $track(q)
hwire metal3 $latch_far(1) $feedback_lane(-1) $track(qn)

# ----------------------------------------------------------------------------
# Kit rows
# ----------------------------------------------------------------------------

# FF1 and the clock inverter, then FF2 and the clock buffer flipped
foreach name {sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_buf_1} {
    edit $name
    select top cell
    lassign [box values] - - x2
    set cell_width($name) [expr {$x2 - 0.24}]
}
top
set row_one [expr {$cell_width(sg13g2_dfrbp_1) + $cell_width(sg13g2_inv_1)}]
set row_two [expr {$cell_width(sg13g2_dfrbp_1) + $cell_width(sg13g2_buf_1)}]
# Both rows start on the same x, so that the tap contacts under the shared
# rail coincide
set ff1_x [expr {-max($row_one, $row_two) / 2.0}]
set ff2_x $ff1_x
set inv_x [expr {$ff1_x + $cell_width(sg13g2_dfrbp_1)}]
set buf_x $inv_x
set row_vdd [expr {$rail(kit) + $kit_height}]
set row_top [expr {$rail(kit) + 2 * $kit_height}]

place sg13g2_dfrbp_1 xff1 $ff1_x $rail(kit)
place sg13g2_inv_1 xclkinv $inv_x $rail(kit)
place sg13g2_dfrbp_1 xff2 $ff2_x $row_top v
place sg13g2_buf_1 xclkbuf $buf_x $row_top v

# q to FF1
set d1 [pin sg13g2_dfrbp_1 D $ff1_x $rail(kit) 0 0.5 0.5]
pin_via $d1
cut 2 $q_west $track(q)
vwire metal2 $q_west $track(q) [lindex $d1 1] 0.2
hwire metal2 $q_west [lindex $d1 0] [lindex $d1 1] 0.2

# clkb to FF1
set clkb_from [pin sg13g2_inv_1 Y $inv_x $rail(kit) 0 0.5 0.42]
set clkb_to [pin sg13g2_dfrbp_1 CLK $ff1_x $rail(kit) 0 0.5 0.5]
foreach point [list $clkb_from $clkb_to] {
    lassign $point x y
    pin_via $point 0.76
    cut 2 $x $y
}
hwire metal3 [lindex $clkb_to 0] [lindex $clkb_from 0] [lindex $clkb_to 1] 0.3
vwire metal3 [lindex $clkb_from 0] [lindex $clkb_from 1] [lindex $clkb_to 1] 0.3

# clk
set clk_inv [pin sg13g2_inv_1 A $inv_x $rail(kit) 0 0.5 0.5]
set clk_buf [pin sg13g2_buf_1 A $buf_x $row_top 1 0.5 0.5]
pin_via $clk_inv
pin_via $clk_buf
vwire metal2 [lindex $clk_inv 0] [lindex $clk_inv 1] [lindex $clk_buf 1] 0.2
rect metal2 [expr {[lindex $clk_buf 0] - 0.1}] [expr {[lindex $clk_buf 1] - 0.2}] \
    [expr {[lindex $clk_inv 0] + 0.1}] [expr {[lindex $clk_buf 1] + 0.2}]

# rst_n
set reset_one [pin sg13g2_dfrbp_1 RESET_B $ff1_x $rail(kit) 0 0.5 0.5]
set reset_two [pin sg13g2_dfrbp_1 RESET_B $ff2_x $row_top 1 0.5 0.5]
pin_via $reset_one
pin_via $reset_two
set reset_x [snap [expr {([lindex $reset_one 0] + [lindex $reset_two 0]) / 2.0}]]
foreach point [list $reset_one $reset_two] {
    hwire metal2 [lindex $point 0] $reset_x [lindex $point 1] 0.2
}
vwire metal2 $reset_x [lindex $reset_one 1] [lindex $reset_two 1] 0.2

# d to FF2
set d_from [pin sg13g2_dfrbp_1 Q $ff1_x $rail(kit) 0 0.5 0.5]
set d_to [pin sg13g2_dfrbp_1 D $ff2_x $row_top 1 0.5 0.5]
set d_y [expr {$row_vdd - 0.45}]
pin_via $d_from
pin_via $d_to
drop [lindex $d_from 0] [lindex $d_from 1] $d_y
drop [lindex $d_to 0] [lindex $d_to 1] $d_y
hwire metal3 [lindex $d_to 0] [lindex $d_from 0] $d_y 0.3

# Outputs
set dn [pin sg13g2_dfrbp_1 Q_N $ff1_x $rail(kit) 0 0.5 0.6]
set d3 [pin sg13g2_dfrbp_1 Q $ff2_x $row_top 1 0.5 0.5]
set d3n [pin sg13g2_dfrbp_1 Q_N $ff2_x $row_top 1 0.5 0.4]
foreach point [list $dn $d3 $d3n] {
    pin_via $point 0.76
}

# clkc bar and trunks
set buffer_out [pin sg13g2_buf_1 X $buf_x $row_top 1 0.5 0.5]
set ff2_clock [pin sg13g2_dfrbp_1 CLK $ff2_x $row_top 1 0.5 0.5]
set bar_y [lindex $ff2_clock 1]
foreach point [list $buffer_out $ff2_clock] {
    lassign $point x y
    pin_via $point
    via via2 $x $y
    via via3 $x $y
}
vwire metal4 [lindex $buffer_out 0] [lindex $buffer_out 1] $bar_y 0.3
hwire metal4 -$clock_x $clock_x $bar_y 0.3
foreach x [list -$clock_x $clock_x] {
    vwire metal4 $x $strap_y $bar_y 0.3
    stack $x $strap_y 1 4
    stack $x $precharge_y 1 4
}

# ----------------------------------------------------------------------------
# Taps and supplies
# ----------------------------------------------------------------------------

set tap_x [expr {$clock_x + 0.6}]
tap psd psc -$tap_x $tap_x $rail(vss)
tap nsd nsc -$tap_x $tap_x $rail(vdd)
set well_bottom [expr {$gate(core_p) + 0.08 - 0.45}]
set well_top [expr {$gate(upper_p) - 0.08 + 0.45}]
rect nwell [expr {-$tap_x - 0.5}] $well_bottom [expr {$tap_x + 0.5}] $well_top

hwire metal1 -$edge_x $edge_x $rail(vss) 0.6
hwire metal1 -$edge_x $edge_x $rail(vdd) 0.6
foreach y [list $rail(kit) $row_top] {
    hwire metal1 -$vss_strap_x $vss_strap_x $y 0.44
}
hwire metal1 -$vdd_strap_x $vdd_strap_x $row_vdd 0.44

# Supply straps
foreach side {-1 1} {
    set x [expr {$side * $vss_strap_x}]
    vwire metal2 $x $rail(vss) $row_top 0.6
    foreach y [list $rail(vss) $rail(kit) $row_top] {
        via via1 $x $y 0.6
    }
    set x [expr {$side * $vdd_strap_x}]
    vwire metal2 $x $rail(vdd) $row_vdd 0.6
    foreach y [list $rail(vdd) $row_vdd] {
        via via1 $x $y 0.6
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

set pin(clk)   [list metal2 [lindex $clk_inv 0] [expr {([lindex $clk_inv 1] + [lindex $clk_buf 1]) / 2.0}]]
set pin(rst_n) [list metal2 $reset_x [expr {([lindex $reset_one 1] + [lindex $reset_two 1]) / 2.0}]]
set pin(inp)   [list metal3 [expr {-$edge_x + 0.2}] $track(inp)]
set pin(inn)   [list metal3 [expr {$edge_x - 0.2}] $track(inn)]
foreach net {d_from dn d3 d3n} {
    lassign [set $net] x y
    set pin([lindex [split $net _] 0]) [list metal2 $x [expr {$y + 0.15}]]
}
set pin(vdd)   [list metal1 [expr {-$edge_x + 0.1}] $rail(vdd)]
set pin(vss)   [list metal1 [expr {-$edge_x + 0.1}] $rail(vss)]

set index 1
foreach net {clk rst_n inp inn d dn d3 d3n vdd vss} {
    pin_label $net {*}$pin($net) $index
    incr index
}

# Probed inner nets
foreach side {-1 1} name {xdecide_outn xdecide_outp} {
    set x [expr {($segment($side,out) + $segment_lane($side,out)) / 2.0}]
    box values [snap $x] [snap $track(out)] [snap $x] [snap $track(out)]
    label $name c metal3
}
box values [snap [expr {$q_west + 0.6}]] [snap $track(q)] [snap [expr {$q_west + 0.6}]] [snap $track(q)]
label q c metal3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish
