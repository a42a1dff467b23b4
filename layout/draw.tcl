# ----------------------------------------------------------------------------
# draw.tcl                 Drawing procedures shared by the layouts
# ----------------------------------------------------------------------------

# Each layout script sets top_cell before sourcing this file. The OTA rows
# (transistor, transistor_row) read the script's size, nets, track, rail,
# fet_gap and pair_gap.

set root [file dirname [file dirname [file normalize [info script]]]]
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# The box stays in the old cell's coordinates after a load until it is set again
proc edit {cell} {
    load $cell
    box values 0 0 0 0
}

proc top {} {
    global top_cell
    edit $top_cell
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via with a pad on each metal
array set via_metals {
    via1 {metal1 metal2}  via2 {metal2 metal3}  via3 {metal3 metal4}
    via4 {metal4 metal5}  via5 {metal5 metal6}
}
proc via {cut x y {pad 0.4}} {
    global via_metals
    lassign $via_metals($cut) below above
    if {$cut eq "via5"} {
        # TopVia1 needs 0.42 um of TopMetal1 around it and a TopMetal1 pad
        # at least 1.64 um wide
        rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        return
    }
    set half [expr {$pad / 2.0}]
    rect $below [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $above [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked vias from Metal(lower) up to Metal(upper)
proc stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        via via$level $x $y
    }
}

proc label_box {cell name} {
    edit $cell
    findlabel $name
    set area [box values]
    top
    return $area
}

proc label_point {cell name} {
    return [lrange [label_box $cell $name] 0 1]
}

# TopMetal1 down to Metal4 through a Metal5 landing
proc drop {x y step} {
    via via5 $x $y
    via via4 $x [expr {$y + $step}]
    vwire metal5 $x $y [expr {$y + $step}] 0.4
}

proc place {cell name x y {orient 0}} {
    box position [snap $x] [snap $y]
    getcell $cell child 0 0 $orient
    identify $name
}

proc pin_label {name layer x y index} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make $index
}

# Half of a split device: kind, fingers, finger width, length. An even
# finger count is halved and an odd one keeps its count at half width.
proc half {name} {
    global size reported
    lassign $size($name) kind width length fingers
    if {$fingers % 2 == 0} {
        set count [expr {$fingers / 2}]
        set finger [expr {$width / $fingers}]
    } else {
        set count $fingers
        set finger [expr {$width / (2.0 * $fingers)}]
    }
    # Fingers go on the 10 nm grid, and none under 0.3 um, where the PCells
    # draw broken devices
    set finger [expr {round($finger * 100) / 100.0}]
    if {$finger < 0.3} {
        error "$name: finger of $finger um is under 0.3 um"
    }
    set drawn [expr {2 * $count * $finger}]
    if {abs($drawn - $width) > 1e-6 && ![info exists reported($name)]} {
        puts "$name: drawn W [format %.3f $drawn] um for $width um"
        set reported($name) 1
    }
    return [list $kind $count $finger $length]
}

# Generated transistor and its geometry from the cell's labels. By default
# gates are contacted on the channel side: below a PMOS, above an NMOS.
proc fet {kind count finger length {contacts {}}} {
    global fets
    if {$contacts eq ""} {
        set contacts [expr {$kind eq "pmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    }
    set key "$kind $count $finger $length $contacts"
    if {[info exists fets($key)]} {
        return $fets($key)
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $finger l $length \
        nf $count {*}$contacts guard 0 viagate 0]
    if {$count == 1} {
        set names {D S G}
    } else {
        set names {D0 S1 G0}
    }
    lassign [label_point $cell [lindex $names 0]] first centre
    lassign [label_point $cell [lindex $names 1]] second
    lassign [label_point $cell [lindex $names 2]] - gate
    set fets($key) [dict create cell $cell kind $kind count $count finger $finger \
        first $first pitch [expr {$second - $first}] centre $centre gate $gate]
    return $fets($key)
}

# ----------------------------------------------------------------------------
# OTA rows
# ----------------------------------------------------------------------------

# Places a transistor with its first stripe at x and its gate contacts at
# gate_y. Drains and gate go down (PMOS) or up (NMOS) to the channel tracks
# on Metal2, and sources the other way to the rail.
proc transistor {name device x gate_y gate_net drain_net} {
    global track rail track_x
    dict with device {}
    set origin_y [expr {$gate_y - $gate}]
    place $cell $name [expr {$x - $first}] $origin_y
    set diffusion_y [expr {$origin_y + $centre}]
    set side [expr {$kind eq "pmos" ? -1 : 1}]

    for {set stripe 0} {$stripe <= $count} {incr stripe} {
        set stripe_x [expr {$x + $stripe * $pitch}]
        if {$stripe % 2 == 0} {
            set end $track($kind,$drain_net)
            vwire metal2 $stripe_x $diffusion_y $end
            via via2 $stripe_x $end
            lappend track_x($kind,$drain_net) $stripe_x
        } else {
            vwire metal2 $stripe_x $diffusion_y $rail($kind)
            via via1 $stripe_x $rail($kind)
        }
    }

    # Gate strap over every finger's contact, with the via on the middle finger
    set strap_far [expr {$gate_y + $side * 0.405}]
    set strap_near [expr {$gate_y - $side * 0.105}]
    rect metal1 [expr {$x + 0.2}] $strap_near [expr {$x + $count * $pitch - 0.2}] $strap_far
    set gate_x [expr {$x + (($count - 1) / 2 + 0.5) * $pitch}]
    set via_y [expr {$gate_y + $side * 0.15}]
    via via1 $gate_x $via_y
    vwire metal2 $gate_x $via_y $track($kind,$gate_net)
    via via2 $gate_x $track($kind,$gate_net)
    lappend track_x($kind,$gate_net) $gate_x
    return [expr {$x + $count * $pitch}]
}

# Row of common-centroid pairs centred on centre_x; returns its x extent
proc transistor_row {pairs centre_x gate_y} {
    global nets fet_gap pair_gap
    set halves {}
    set span [expr {-$pair_gap}]
    foreach pair $pairs {
        lassign $pair a b
        foreach name [list $a $b $b $a] suffix {a a b b} {
            set device [fet {*}[half $name]]
            lappend halves $name$suffix $name $device
            set span [expr {$span + [dict get $device count] * [dict get $device pitch] + $fet_gap}]
        }
        set span [expr {$span - $fet_gap + $pair_gap}]
    }
    set x [expr {$centre_x - $span / 2.0}]
    set left $x
    set in_pair 0
    foreach {instance name device} $halves {
        lassign $nets($name) gate_net drain_net
        set x [transistor $instance $device $x $gate_y $gate_net $drain_net]
        incr in_pair
        set x [expr {$x + ($in_pair % 4 == 0 ? $pair_gap : $fet_gap)}]
    }
    return [list $left [expr {$x - $pair_gap}]]
}

# ----------------------------------------------------------------------------
# Taps and output
# ----------------------------------------------------------------------------

# Tap strip of psd or nsd with its contact
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.13}] [expr {$x2 - 0.07}] [expr {$y + 0.13}]
}

# Kit standard cells, read with their own layers, and an empty top cell
proc start {} {
    global stdcells
    gds readonly true
    gds read $stdcells
    top
}

# Prints the size and writes build/layout/CELL.gds. The GDS is written
# before anything is saved, because save renames the cell.
proc finish {} {
    global root top_cell
    top
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $top_cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    file mkdir $root/build/layout
    gds write $root/build/layout/$top_cell.gds
    quit -noprompt
}

# ----------------------------------------------------------------------------
# Integrator OTA
# ----------------------------------------------------------------------------

# Both integrators draw the same OTA, reset gates and reset inverter above
# their capacitor row. The OTA's sizes and nets are below, and the
# procedures set rail, gate_y and track.

# OTA devices from xschem/ota.sch and reset switches from the integrators'
# netlists: kind, W (um), L (um), fingers
set size(MP1)  {pmos  72.96   2.75  12}   ;# transconductor, gate area for flicker and PSR
set size(MP2)  {pmos  72.96   2.75  12}   ;# transconductor, pair of MP1
set size(MP3)  {pmos  22.8    1.67   4}   ;# cross load, trip point with INV1
set size(MP6)  {pmos  22.8    1.67   4}   ;# cross load, pair of MP3
set size(MP4)  {pmos  21.44   1.67   4}   ;# diode load, a little under the cross pair
set size(MP5)  {pmos  21.44   1.67   4}   ;# diode load, pair of MP4
set size(MN1)  {nmos  23.72   5.2    4}   ;# transconductor, long for flicker
set size(MN2)  {nmos  23.72   5.2    4}   ;# transconductor, pair of MN1
set size(MN3)  {nmos   4.88   4.1    2}   ;# cross load, trip point with INV1
set size(MN6)  {nmos   4.88   4.1    2}   ;# cross load, pair of MN3
set size(MN4)  {nmos   4.84   4.1    2}   ;# diode load, a little under the cross pair
set size(MN5)  {nmos   4.84   4.1    2}   ;# diode load, pair of MN4
set size(MRN)  {nmos   1.0    0.13   1}   ;# output reset, OTA current only
set size(MRP)  {pmos   2.0    0.13   1}   ;# output reset, PMOS half
set size(MSN)  {nmos   4.0    0.13   1}   ;# summing-node reset, the resistor currents
set size(MSP)  {pmos   6.0    0.13   1}   ;# summing-node reset, even on-resistance at mid-rail

# Gate and drain of each OTA device, sources on the rails
array set nets {
    MP1 {gp   outn}    MN1 {gp   outn}
    MP2 {gn   outp}    MN2 {gn   outp}
    MP3 {outp outn}    MN3 {outp outn}
    MP6 {outn outp}    MN6 {outn outp}
    MP4 {outn outn}    MN4 {outn outn}
    MP5 {outp outp}    MN5 {outp outp}
}

# Rows of pairs, each drawn as halves A B B A. The input pair comes first, at
# the west end, where the gate tracks are joined and labelled.
set row_pmos {{MP1 MP2} {MP3 MP6} {MP4 MP5}}
set row_nmos {{MN1 MN2} {MN3 MN6} {MN4 MN5}}

# Width of a kit cell's fixed bounding box
proc fixed_width {cell} {
    edit $cell
    units internal
    box values {*}[property FIXED_BBOX]
    units microns
    lassign [box values] x1 - x2
    top
    return [expr {$x2 - $x1}]
}

# Resistor row centre, from the integrator's rows_bottom and row_pitch
proc row_y {row} {
    global rows_bottom row_pitch
    return [expr {$rows_bottom + $row * $row_pitch}]
}

# Point on a pin of a placed cell, as parts of the pin's width and height
proc pin_point {area x y x_part y_part} {
    lassign $area x1 y1 x2 y2
    return [list [snap [expr {$x + $x1 + $x_part * ($x2 - $x1)}]] \
        [snap [expr {$y + $y1 + $y_part * ($y2 - $y1)}]]]
}

# Rails, gate contacts and channel tracks from the vss rail up:
# vss rail, NMOS, eight channel tracks, PMOS, vdd rail
proc ota_plan {vss_y} {
    global nets rail gate_y track

    # Reach: from the gate contacts to the far edge of the widest diffusion
    foreach kind {nmos pmos} prefix {MN MP} {
        set reach($kind) 0
        foreach name [array names nets $prefix*] {
            set device [fet {*}[half $name]]
            set extent [expr {abs([dict get $device gate] - [dict get $device centre]) + [dict get $device finger] / 2.0}]
            set reach($kind) [expr {max($reach($kind), $extent)}]
        }
    }
    set rail(nmos) $vss_y
    set gate_y(nmos) [expr {$rail(nmos) + 1.5 + $reach(nmos)}]

    # Each gate track faces only the output that its own inverter drives (gn
    # outp, gp outn), because coupling to the other output is positive
    # feedback around the OTA. Tracks of different nets are 1.1 um apart,
    # which keeps the coupling that adds to the integrating capacitor and to
    # the output load small.
    set first_track [expr {$gate_y(nmos) + 1.2}]
    foreach net {gn outp outn gp} offset {0 1.5 3.0 4.5} {
        set track(nmos,$net) [expr {$first_track + $offset}]
    }
    foreach net {gp outn outp gn} offset {5.4 6.9 8.4 9.9} {
        set track(pmos,$net) [expr {$first_track + $offset}]
    }
    set gate_y(pmos) [expr {$track(pmos,gn) + 1.2}]
    set rail(pmos) [expr {$gate_y(pmos) + $reach(pmos) + 1.5}]

    # Local tracks of the reset block on heights that the gate tracks leave free
    set track(reset,sump) $track(nmos,gn)
    set track(reset,sumn) $track(nmos,gp)
}

# OTA rows centred on centre_x, channel tracks, reset gates, inverter and
# taps. outn rises to its track at outn_x. Returns the points that
# ota_wiring and the script route to.
proc draw_ota {centre_x outn_x} {
    global size gate_y rail track track_x row_pmos row_nmos

    # Transistor rows
    lassign [transistor_row $row_pmos $centre_x $gate_y(pmos)] pmos_left pmos_right
    lassign [transistor_row $row_nmos $centre_x $gate_y(nmos)] nmos_left nmos_right
    set left [expr {min($pmos_left, $nmos_left)}]
    set right [expr {max($pmos_right, $nmos_right)}]

    # Channel tracks, each as long as its vias need, joined across the two
    # channels at the west end
    set jumper_x [expr {$left - 1.5}]
    set track_west [expr {$jumper_x - 4 * 1.0}]
    lappend track_x(nmos,outn) $outn_x
    foreach net {gp gn outn outp} {
        foreach kind {nmos pmos} {
            set track_east($kind,$net) [tcl::mathfunc::max {*}$track_x($kind,$net)]
            hwire metal3 $track_west $track_east($kind,$net) $track($kind,$net) 0.4
        }
        vwire metal2 $jumper_x $track(nmos,$net) $track(pmos,$net)
        via via2 $jumper_x $track(nmos,$net)
        via via2 $jumper_x $track(pmos,$net)
        set jumper_x [expr {$jumper_x - 1.0}]
    }

    # Reset gates: transmission gates, PMOS in the OTA PMOS row and NMOS in
    # its NMOS row, joined on Metal2 across the channel. The summing-node
    # gate is the wider one.
    set reset_x [expr {$right + 4.0}]
    foreach name {out sum} drain {outp sump} source {outn sumn} pmos {MRP MSP} nmos {MRN MSN} {
        lassign $size($pmos) kind width length fingers
        set switch_p [fet $kind $fingers $width $length]
        lassign $size($nmos) kind width length fingers
        set switch_n [fet $kind $fingers $width $length]
        set x $reset_x
        place [dict get $switch_p cell] mrp_$name [expr {$x - [dict get $switch_p first]}] \
            [expr {$gate_y(pmos) - [dict get $switch_p gate]}]
        place [dict get $switch_n cell] mrn_$name [expr {$x - [dict get $switch_n first]}] \
            [expr {$gate_y(nmos) - [dict get $switch_n gate]}]
        set top_y [expr {$gate_y(pmos) - [dict get $switch_p gate] + [dict get $switch_p centre]}]
        set bottom_y [expr {$gate_y(nmos) - [dict get $switch_n gate] + [dict get $switch_n centre]}]
        set pitch [dict get $switch_n pitch]
        set tg_x($name) [list $x [expr {$x + $pitch}]]
        foreach stripe_x [list $x [expr {$x + $pitch}]] net [list $drain $source] {
            vwire metal2 $stripe_x $top_y $bottom_y 0.26
            if {$name eq "out"} {
                via via2 $stripe_x $track(nmos,$net) 0.26
            } else {
                via via2 $stripe_x $track(reset,$net) 0.26
            }
        }
        set reset_x [expr {$reset_x + 6.0}]
    }
    set reset_right [expr {[lindex $tg_x(sum) 1] + 2.0}]

    # Inverter from the kit, east of the well, between the gate straps. Its
    # vias go on the pins' own Metal1: the Y via high on the pin, clear of
    # the A via, and the supply vias at opposite ends of the rails.
    foreach name {A Y VDD VSS} {
        set inverter($name) [label_box sg13g2_inv_1 $name]
    }
    lassign $inverter(VSS) - vss_bottom - vss_top
    lassign $inverter(VDD) - vdd_bottom - vdd_top
    set inverter_x [expr {$reset_right + 2.0}]
    set inverter_y [expr {($gate_y(nmos) + $gate_y(pmos) - $vss_bottom - $vdd_top) / 2.0}]
    place sg13g2_inv_1 rstinv $inverter_x $inverter_y

    # Taps
    set well_left [expr {$left - 1.0}]
    set well_right $reset_right
    tap nsd nsc $well_left $well_right $rail(pmos)
    tap psd psc $well_left $well_right $rail(nmos)
    rect nwell [expr {$well_left - 0.5}] [expr {$gate_y(pmos) - 0.8}] \
        [expr {$well_right + 0.5}] [expr {$rail(pmos) + 0.7}]

    return [dict create \
        track_west   $track_west \
        outn_x       $outn_x \
        outn_east    $track_east(nmos,outn) \
        outp_east    $track_east(nmos,outp) \
        tg_out       $tg_x(out) \
        tg_sum       $tg_x(sum) \
        gate_west    [expr {[lindex $tg_x(out) 0] + $pitch / 2.0}] \
        well_left    $well_left \
        sump_riser   [expr {[lindex $tg_x(out) 1] + 3.0}] \
        pin_a        [pin_point $inverter(A) $inverter_x $inverter_y 0.5 0.5] \
        pin_y        [pin_point $inverter(Y) $inverter_x $inverter_y 0.5 0.8] \
        pin_vdd      [pin_point $inverter(VDD) $inverter_x $inverter_y 0.14 0.5] \
        pin_vss      [pin_point $inverter(VSS) $inverter_x $inverter_y 0.86 0.5]]
}

# Supply rails, reset controls and the OTA's side of the output and
# summing-node routes. vss_x, outp_x and sumn_x are the script's trunks,
# and the outputs rise from the capacitor's Metal5 buses. The script brings
# sumn's trunk up to track(reset,sumn). Returns the OTA's pin labels.
proc ota_wiring {ota vss_x outp_x sumn_x m5_north m5_south tm_north} {
    global rail gate_y track
    dict with ota {}

    # Supply rails
    hwire metal1 $vss_x [expr {[lindex $pin_vss 0] + 0.3}] $rail(nmos) 0.6
    hwire metal1 [expr {$well_left - 3.0}] [expr {[lindex $pin_vdd 0] + 3.0}] $rail(pmos) 0.6

    # Inverter pins
    foreach point [list $pin_a $pin_y $pin_vdd $pin_vss] {
        lassign $point x y
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
    vwire metal2 [lindex $pin_vdd 0] [lindex $pin_vdd 1] $rail(pmos)
    via via1 [lindex $pin_vdd 0] $rail(pmos)
    vwire metal2 [lindex $pin_vss 0] [lindex $pin_vss 1] $rail(nmos)
    via via1 [lindex $pin_vss 0] $rail(nmos)

    # rst on the NMOS switch gates, rstb on the PMOS switch gates
    rect metal1 $gate_west [expr {$gate_y(nmos) - 0.105}] [expr {[lindex $pin_a 0] + 0.2}] [expr {$gate_y(nmos) + 0.105}]
    rect metal1 $gate_west [expr {$gate_y(pmos) - 0.105}] [expr {[lindex $pin_y 0] + 0.2}] [expr {$gate_y(pmos) + 0.105}]
    vwire metal2 [lindex $pin_a 0] [lindex $pin_a 1] $gate_y(nmos)
    via via1 [lindex $pin_a 0] $gate_y(nmos)
    vwire metal2 [lindex $pin_y 0] [lindex $pin_y 1] $gate_y(pmos)
    via via1 [lindex $pin_y 0] $gate_y(pmos)

    # Output tracks to the switches and east to outp's trunk
    hwire metal3 $outn_east [lindex $tg_out 1] $track(nmos,outn) 0.4
    hwire metal3 $outp_east $outp_x $track(nmos,outp) 0.4
    hwire metal3 $sump_riser [lindex $tg_sum 0] $track(reset,sump) 0.4
    hwire metal3 [lindex $tg_sum 1] $sumn_x $track(reset,sumn) 0.4

    # outn: north Metal5 bus up to the OTA
    via via4 $outn_x $m5_north
    vwire metal4 $outn_x $m5_north $track(nmos,outn)
    via via3 $outn_x $track(nmos,outn)

    # outp: south Metal5 bus, east trunk up to the OTA
    via via4 $outp_x $m5_south
    vwire metal4 $outp_x $m5_south $track(nmos,outp)
    via via3 $outp_x $track(nmos,outp)

    # sump from the north TopMetal1 bus up to its switch, sumn onto its track
    drop $sump_riser $tm_north 1.0
    vwire metal4 $sump_riser [expr {$tm_north + 1.0}] $track(reset,sump)
    via via3 $sump_riser $track(reset,sump)
    via via3 $sumn_x $track(reset,sumn)

    foreach net {gp gn outp outn} {
        lappend pins $net [list metal3 [expr {$track_west + 0.1}] $track(nmos,$net)]
    }
    lappend pins rst [list metal1 [expr {[lindex $tg_sum 1] + 1.0}] $gate_y(nmos)]
    lappend pins vdd [list metal1 [expr {[lindex $pin_vdd 0] + 2.0}] $rail(pmos)]
    lappend pins vss [list metal1 [expr {$vss_x + 1.0}] $rail(nmos)]
    return $pins
}

# Capacitor row and OTA heights above the resistor rows: Metal5
# bottom-plate buses next to the plates and TopMetal1 top-plate buses 3 um
# outside them, which keeps their coupling (it adds to the integrating
# capacitor) small, and the OTA above the top-plate bus. Returns the row's
# centre.
proc capacitor_plan {side ring_top} {
    global plate bus_m5_north bus_tm_north bus_m5_south bus_tm_south
    set plate [expr {$side / 2.0 + 0.6}]
    set y [expr {$ring_top + 9.0 + $plate}]
    set bus_m5_north [expr {$y + $plate + 1.5}]
    set bus_tm_north [expr {$y + $plate + 6.0}]
    set bus_m5_south [expr {$y - $plate - 1.5}]
    set bus_tm_south [expr {$y - $plate - 6.0}]
    ota_plan [expr {$bus_tm_north + 4.0}]
    return $y
}

# Capacitor row centred on centre, from the west: dummy (d), sump to outn
# (p), sumn to outp (n). The plates' leads reach the Metal5 and TopMetal1
# buses, and each dummy's plates are joined and taken down to the resistor
# guard ring at ring_top. Returns the x of the p and of the n columns.
proc capacitor_row {cell prefix columns pitch y ring_top} {
    global centre plate bus_m5_north bus_tm_north bus_m5_south bus_tm_south
    set p_columns {}
    set n_columns {}
    set column 0
    foreach kind $columns {
        set x [expr {$centre + ($column - ([llength $columns] - 1) / 2.0) * $pitch}]
        place $cell $prefix$column$kind $x $y
        switch $kind {
            p {
                rect metal6 [expr {$x - 5.5}] [expr {$y + 8.0}] [expr {$x - 2.5}] [expr {$bus_tm_north + 1.0}]
                rect metal5 [expr {$x + 2.5}] [expr {$y + 9.0}] [expr {$x + 5.5}] [expr {$bus_m5_north + 0.5}]
                lappend p_columns $x
            }
            n {
                rect metal6 [expr {$x + 2.5}] [expr {$y - 8.0}] [expr {$x + 5.5}] [expr {$bus_tm_south - 1.0}]
                rect metal5 [expr {$x - 5.5}] [expr {$y - 9.0}] [expr {$x - 2.5}] [expr {$bus_m5_south - 0.5}]
                lappend n_columns $x
            }
            d {
                set outward [expr {$x < $centre ? -1 : 1}]
                set via_x [expr {$x + $outward * ($plate + 1.5)}]
                rect metal6 [expr {$x + $outward * 8.0}] [expr {$y - 1.0}] [expr {$via_x + $outward * 1.0}] [expr {$y + 1.0}]
                rect metal5 [expr {$x + $outward * 9.0}] [expr {$y - 2.1}] [expr {$via_x + $outward * 0.6}] [expr {$y + 0.6}]
                via via5 $via_x $y
                via via4 $via_x [expr {$y - 1.7}]
                set ring_x [expr {$x - $outward * 2.0}]
                set jog_y [expr {$ring_top + 2.0}]
                vwire metal4 $via_x [expr {$y - 1.7}] $jog_y
                hwire metal4 $via_x $ring_x $jog_y
                vwire metal4 $ring_x $jog_y $ring_top
                stack $ring_x $ring_top 1 4
            }
        }
        incr column
    }
    return [list $p_columns $n_columns]
}

# Bottom-plate buses on Metal5 and top-plate buses on TopMetal1, north for
# the p columns and south for the n columns, out to the trunks
proc capacitor_buses {p_columns n_columns sump_x sumn_x outp_x} {
    global bus_m5_north bus_tm_north bus_m5_south bus_tm_south
    hwire metal5 [expr {[lindex $p_columns 0] + 2.5}] [expr {[lindex $p_columns end] + 5.5}] $bus_m5_north 1.0
    hwire metal6 [expr {$sump_x - 1.0}] [expr {[lindex $p_columns end] - 2.5}] $bus_tm_north 2.0
    hwire metal5 [expr {[lindex $n_columns 0] - 5.5}] [expr {$outp_x + 0.5}] $bus_m5_south 1.0
    hwire metal6 [expr {[lindex $n_columns 0] + 2.5}] [expr {$sumn_x + 1.0}] $bus_tm_south 2.0
}
