# ----------------------------------------------------------------------------
# dac.tcl                  Magic layout of the reference DAC
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# dac_switch devices from xschem/dac_switch.sch: kind, W (um), L (um), fingers
set size(M1)  {pmos  12.0  0.13  4}   ;# refh gate, about 350 ohm at 0.9 V, slow
set size(M2)  {nmos   1.0  0.13  1}   ;# refh helper, 0.24 V of drive at 0.9 V
set size(M3)  {nmos   6.0  0.13  2}   ;# refl gate, about 300 ohm at 0.3 V, slow
set size(M4)  {pmos   1.0  0.13  1}   ;# refl helper, 0.3 V of drive at 0.3 V

# Nets of the source and drain stripes from the west, and the gate. The
# output takes the inner stripes of the large devices.
array set stripes {
    M1  {refh out refh out refh}
    M2  {out refh}
    M3  {refl out refl}
    M4  {refl out}
}
array set gates {
    M1  db    M2  d
    M3  db    M4  d
}

# Floorplan (um). A side is drawn west of x = 0 and placed twice, the n side
# mirrored about x = 0.
set riser_x     -1.0
set column_a    -4.0
set inverter_x  -7.2
set column_b    -9.2
set west_edge   -10.5
set rail_gap    1.5
set strap_gap   0.3
set track_pitch 1.2

set top_cell dac_side
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------

# Source and drain stripes on Metal2 from the diffusion to their tracks. A
# stripe runs 0.12 um past its via, which gives Via2 its end enclosure.
proc switch_fet {name x} {
    global size stripes gate_y track net_x span
    lassign $size($name) kind width length fingers
    set device [fet $kind $fingers [expr {$width / $fingers}] $length]
    dict with device {}
    set origin_y [expr {$gate_y($kind) - $gate}]
    place $cell [string tolower $name] [expr {$x - $first}] $origin_y
    set diffusion_y [expr {$origin_y + $centre}]
    set side [expr {$kind eq "pmos" ? -1 : 1}]
    set stripe_x $x
    foreach net $stripes($name) {
        vwire metal2 $stripe_x $diffusion_y [expr {$track($net) + $side * 0.12}] 0.26
        via via2 $stripe_x $track($net) 0.26
        lappend net_x($net) $stripe_x
        set stripe_x [expr {$stripe_x + $pitch}]
    }
    set span($name) [list $x [expr {$x + $count * $pitch}] $pitch]
}

# Gate strap over every gate contact, stretched to the Metal2 line at line_x
proc strap {name kind line_x} {
    global gate_y span
    lassign $span($name) west east pitch
    set side [expr {$kind eq "pmos" ? -1 : 1}]
    set x1 [expr {min($west + $pitch / 2.0 - 0.13, $line_x - 0.2)}]
    set x2 [expr {max($east - $pitch / 2.0 + 0.13, $line_x + 0.2)}]
    rect metal1 $x1 [expr {$gate_y($kind) - $side * 0.105}] $x2 [expr {$gate_y($kind) + $side * 0.405}]
    via via1 $line_x [expr {$gate_y($kind) + $side * 0.15}]
}

# Via on a pin of the inverter, on the pin's own Metal1
proc pin_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Vertical plan
# ----------------------------------------------------------------------------

start

# Reach: from the gate contacts to the far edge of the diffusion
foreach name {M1 M2 M3 M4} {
    lassign $size($name) kind width length fingers
    set device [fet $kind $fingers [expr {$width / $fingers}] $length]
    set extent [expr {abs([dict get $device gate] - [dict get $device centre]) + [dict get $device finger] / 2.0}]
    if {![info exists reach($kind)] || $extent > $reach($kind)} {
        set reach($kind) $extent
    }
}

foreach name {A Y VDD VSS} {
    set inverter($name) [label_box sg13g2_inv_2 $name]
}
lassign $inverter(VSS) - vss_bottom inverter_width vss_top
lassign $inverter(VDD) - vdd_bottom - vdd_top

# vss rail, NMOS, channel with the inverter, PMOS, vdd rail. The gate straps
# pass under and over the inverter's rails, 0.3 um clear of them.
set rail(nmos)   0.0
set gate_y(nmos) [expr {$rail(nmos) + $rail_gap + $reach(nmos)}]
set inverter_y   [expr {$gate_y(nmos) + 0.405 + $strap_gap - $vss_bottom}]
set gate_y(pmos) [expr {$inverter_y + $vdd_top + $strap_gap + 0.405}]
set rail(pmos)   [expr {$gate_y(pmos) + $reach(pmos) + $rail_gap}]
set north        [expr {$rail(pmos) + 1.2}]
set south        [expr {$rail(nmos) - 1.2}]

# Tracks, refh nearest the PMOS row and refl nearest the NMOS row, so that
# each stripe that ends on the middle track meets only its own net
set middle [expr {($gate_y(nmos) + $gate_y(pmos)) / 2.0}]
set track(refl) [expr {$middle - $track_pitch}]
set track(out)  $middle
set track(refh) [expr {$middle + $track_pitch}]

# ----------------------------------------------------------------------------
# Side
# ----------------------------------------------------------------------------

# Large devices east of the inverter, the small pair west of it. M2 sits one
# stripe east of M4, so their output stripes meet on one line and their
# reference stripes pass each other.
switch_fet M1 $column_a
switch_fet M3 [expr {$column_a + [lindex $span(M1) 2]}]
switch_fet M4 $column_b
switch_fet M2 [expr {$column_b + [lindex $span(M4) 2]}]

place sg13g2_inv_2 inverter $inverter_x $inverter_y
lassign $inverter(A) x1 y1 x2 y2
set line(d) [snap [expr {$inverter_x + ($x1 + $x2) / 2.0}]]
set pin_y   [snap [expr {$inverter_y + ($y1 + $y2) / 2.0}]]
lassign $inverter(Y) x1 - x2
set line(db) [snap [expr {$inverter_x + $x1 + 0.7 * ($x2 - $x1)}]]

# d from the block edge to both rows, db from the inverter to both rows
pin_via $line(d) $pin_y
pin_via $line(db) $pin_y
vwire metal2 $line(d) $south [expr {$gate_y(pmos) - 0.15}]
vwire metal2 $line(db) [expr {$gate_y(nmos) + 0.15}] [expr {$gate_y(pmos) - 0.15}]
foreach name {M1 M2 M3 M4} {
    strap $name [lindex $size($name) 0] $line($gates($name))
}

# Inverter supplies: its rails stretched on Metal1 to Metal2 risers, vdd's
# halfway between M2's refh stripe and the d line, vss's in the gap east of
# the inverter
set vdd_x [snap [expr {([lindex $span(M2) 1] + $line(d)) / 2.0}]]
set vss_x [expr {$inverter_x + $inverter_width + 0.6}]
set vdd_y [expr {$inverter_y + ($vdd_bottom + $vdd_top) / 2.0}]
set vss_y [expr {$inverter_y + ($vss_bottom + $vss_top) / 2.0}]
hwire metal1 $vdd_x $inverter_x $vdd_y 0.44
hwire metal1 [expr {$inverter_x + $inverter_width}] $vss_x $vss_y 0.44
foreach x [list $vdd_x $vss_x] y [list $vdd_y $vss_y] rail_y [list $rail(pmos) $rail(nmos)] {
    via via1 $x $y
    vwire metal2 $x $y $rail_y 0.3
    via via1 $x $rail_y
}

# Output track east to the riser, and up to the north edge on Metal4
set out_west [tcl::mathfunc::min {*}$net_x(out)]
hwire metal3 $out_west $riser_x $track(out) 0.4
via via3 $riser_x $track(out)
vwire metal4 $riser_x $track(out) $north 0.5

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

# The west side is xoutp, driven by dn
set top_cell dac
top
place dac_side side_p 0 0
place dac_side side_n 0 0 h

# Rails and taps across both sides
set east_edge [expr {-$west_edge}]
set rail_west [expr {$west_edge - 1.0}]
set rail_east [expr {$east_edge + 1.0}]
tap psd psc $west_edge $east_edge $rail(nmos)
tap nsd nsc $west_edge $east_edge $rail(pmos)
rect nwell [expr {$west_edge - 0.5}] [expr {$gate_y(pmos) - 0.8}] \
    [expr {$east_edge + 0.5}] [expr {$rail(pmos) + 0.7}]
hwire metal1 $rail_west $rail_east $rail(nmos) 0.6
hwire metal1 $rail_west $rail_east $rail(pmos) 0.6

# Reference rails past both sides
hwire metal3 $rail_west $rail_east $track(refh) 0.6
hwire metal3 $rail_west $rail_east $track(refl) 0.6

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# Gate and output labels sit on short pieces of top-cell metal over the
# ends of the sides' lines
set pin(dn)   [list metal2 $line(d) [expr {$south + 0.1}]]
set pin(d)    [list metal2 [expr {-$line(d)}] [expr {$south + 0.1}]]
set pin(outp) [list metal4 $riser_x [expr {$north - 0.2}]]
set pin(outn) [list metal4 [expr {-$riser_x}] [expr {$north - 0.2}]]
foreach net {d dn outp outn} {
    lassign $pin($net) layer x y
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}
set pin(refh) [list metal3 [expr {$rail_west + 0.3}] $track(refh)]
set pin(refl) [list metal3 [expr {$rail_west + 0.3}] $track(refl)]
set pin(vdd)  [list metal1 [expr {$rail_west + 0.3}] $rail(pmos)]
set pin(vss)  [list metal1 [expr {$rail_west + 0.3}] $rail(nmos)]

set index 1
foreach net {d dn refh refl outp outn vdd vss} {
    pin_label $net {*}$pin($net) $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish
