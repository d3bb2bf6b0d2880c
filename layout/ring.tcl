# ==============================================================================
# ring.tcl  drawn ring: four stages, replica bias and ports
# ==============================================================================

# ------------------------------------------------------------------------------
# Band bank
# ------------------------------------------------------------------------------

namespace eval ring_bank {

    # ------------------------------------------------------------------------------
    # Floorplan, um
    # ------------------------------------------------------------------------------
    # Units of one bit that sit side by side in a row share one bottom plate.
    # Magic keeps a MiM 1.34 um from any metal3 it does not sit on, so units
    # of different bits stand 2.48 um apart back to back and 2.98 um apart
    # where their plate contacts face each other.
    variable column_x     {2.29 4.13 6.61 9.59 12.07 15.05 17.53 19.37}
    variable column_side  {-1 -1 1 -1 1 -1 1 1}
    variable row_pitch    2.48
    variable row_origin   0.75
    variable centre_gap   3.41
    variable width        21.66
    variable height       25.50

    # bit of every unit, bottom row first; -1 is the empty position
    variable bits {
        { 5  5  5  5  5  5  5  5}
        { 5  5  5  5  5  5  5  5}
        { 4  4  4  4  4  4  4  4}
        { 3  3  2  1 -1  2  3  3}
        { 3  3  2  0  1  2  3  3}
        { 4  4  4  4  4  4  4  4}
        { 5  5  5  5  5  5  5  5}
        { 5  5  5  5  5  5  5  5}
    }

    # full-width band stripes as bit and lower edge; the first of a bit is its pin
    variable stripes {
        {5  0.62} {5  5.38} {4  5.78}
        {3  9.94} {2 10.34} {1 10.74} {0 11.14}
        {4 18.71} {5 19.11} {5 23.87}
    }

    # short stripes above the keepers: bit, lower edge, left, right
    variable short_stripes {
        {5 11.54 0.61  1.66}
        {4 11.54 19.00 21.05}
        {3 14.15 2.12  4.30}
        {3 14.15 17.36 19.54}
        {0 14.55 9.42  10.96}
    }

    # keepers: bit, centre, mirrored; bits 0 to 3 reach up to a plate in the row above
    variable keeper_y     12.50
    variable keepers {
        {5  1.49 0}
        {3  4.07 0}
        {2  8.15 0}
        {0  9.53 0}
        {1 13.61 0}
        {4 20.17 1}
    }

    # vertical band joins from the lower stripes to the upper row of gates
    variable band_joins {0 10.79  1 12.07  2 6.61  2 15.05  3 2.29  3 19.37}

    # edge tracks and the two unit spines on metal3
    variable vss_track    0.20
    variable band5_track  0.65
    variable band4_track  20.75
    variable vdd_track    21.20
    variable spine5       0.15
    variable spine4       21.21

    variable node_stack_x 15.05

    # metal3 risers from the plates of row 3: bit, centre, top (a plate of row 4 or a height)
    variable risers {
        3  3.33 plate
        3 18.33 plate
        2  7.41 plate
        2 14.25 plate
        1  8.79 11.90
        1 12.87 plate
    }

    # metal2 links across the centre gap: bit, lower edge, riser centres
    variable links {
        1 11.54 {8.79 12.87}
        3 12.00 {3.33 18.33}
        2 13.45 {7.41 14.25}
    }
}

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

proc ring_bank::snap_um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ring_bank::rect {layer x1 y1 x2 y2} {
    set left   [snap_um [expr {min($x1, $x2)}]]
    set right  [snap_um [expr {max($x1, $x2)}]]
    set bottom [snap_um [expr {min($y1, $y2)}]]
    set top    [snap_um [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc ring_bank::column_x {column} {
    variable column_x
    return [lindex $column_x $column]
}

proc ring_bank::column_side {column} {
    variable column_side
    return [lindex $column_side $column]
}

# tap behind every row pair; odd rows face their stripes upwards
proc ring_bank::tap_y {pair} {
    variable row_pitch
    variable row_origin
    variable centre_gap
    set y [expr {$row_origin + (2 * $pair + 1) * $row_pitch}]
    if {$pair >= 2} {
        set y [expr {$y + $centre_gap}]
    }
    return $y
}

proc ring_bank::row_y {row local} {
    set tap [tap_y [expr {$row / 2}]]
    if {$row % 2} {
        return [expr {$tap + $local}]
    }
    return [expr {$tap - $local}]
}

proc ring_bank::unit_rect {column row layer dx1 y1 dx2 y2} {
    set x [column_x $column]
    set s [column_side $column]
    rect $layer [expr {$x + $s * $dx1}] [row_y $row $y1] [expr {$x + $s * $dx2}] [row_y $row $y2]
}

# metal3 of one unit's bottom plate, contact side included
proc ring_bank::plate_span {column} {
    set x [column_x $column]
    if {[column_side $column] > 0} {
        return [list [expr {$x - 0.64}] [expr {$x + 1.135}]]
    }
    return [list [expr {$x - 1.135}] [expr {$x + 0.64}]]
}

proc ring_bank::place {cell x y {flip ""}} {
    box [snap_um $x]um [snap_um $y]um [snap_um $x]um [snap_um $y]um
    getcell $cell
    if {$flip ne ""} {
        $flip
    }
    select clear
}

# the generator places one instance; keep its cell and remove the instance
proc ring_bank::generate {instance args} {
    set before [cellname list children ring_bank]
    box 0 0 0 0
    magic::gencell {*}$args
    set made ""
    foreach child [cellname list children ring_bank] {
        if {[lsearch -exact $before $child] < 0} {
            set made $child
        }
    }
    select cell $instance
    delete
    select clear
    return $made
}

proc ring_bank::pin_stripe {bit} {
    variable stripes
    foreach stripe $stripes {
        if {[lindex $stripe 0] == $bit} {
            return [lindex $stripe 1]
        }
    }
}

proc ring_bank::nearest_stripe {row column bit} {
    variable stripes
    variable short_stripes
    set x [column_x $column]
    set gate [row_y $row 1.63]
    set best ""
    foreach stripe $stripes {
        lassign $stripe b y
        if {$b == $bit && ($best eq "" || abs($y + 0.13 - $gate) < abs($best + 0.13 - $gate))} {
            set best $y
        }
    }
    foreach stripe $short_stripes {
        lassign $stripe b y left right
        if {$b == $bit && $x > $left && $x < $right && abs($y + 0.13 - $gate) < abs($best + 0.13 - $gate)} {
            set best $y
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Units: capacitor, switch and their local wiring
# ------------------------------------------------------------------------------

proc ring_bank::draw_units {capacitor switch} {
    variable bits
    variable band_joins

    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set bit [lindex $bits $row $column]
            if {$bit < 0} continue
            set x [column_x $column]
            set s [column_side $column]

            # capacitor
            set y [row_y $row 1.24]
            if {$s > 0} {
                place $capacitor [expr {$x - 0.64}] [expr {$y - 0.64}]
            } else {
                place $capacitor [expr {$x - 1.135}] [expr {$y - 0.64}] sideways
            }

            # switch
            set y [row_y $row 1.30]
            place $switch [expr {$x - 0.365}] [expr {$y - 0.495}] [expr {$row % 2 ? "" : "upsidedown"}]

            # drain straight up to the plate
            unit_rect $column $row metal1 0.09 0.935 0.35  1.355
            unit_rect $column $row via1   0.09 1.00  0.35  1.26
            unit_rect $column $row metal2 0.06 0.99  0.925 1.27
            unit_rect $column $row via2   0.60 0.99  0.88  1.27

            # source to tap
            unit_rect $column $row locali -0.305 0.0 -0.135 0.935

            # gate to stripe, or along a band join
            set gate [row_y $row 1.515]
            set joined 0
            foreach {join_bit join_x} $band_joins {
                if {$join_bit == $bit && abs($join_x - $x) < 0.01 && ($row == 3 || $row == 4)} {
                    set joined 1
                }
            }
            if {$joined} continue
            set stripe [nearest_stripe $row $column $bit]
            set far [expr {$stripe > $gate ? $stripe + 0.26 : $stripe}]
            rect metal1 [expr {$x - 0.16}] $gate [expr {$x + 0.16}] $far
            rect via1   [expr {$x - 0.13}] $stripe [expr {$x + 0.13}] [expr {$stripe + 0.26}]
        }
    }

    # bottom plates, one for every run of a bit along a row
    for {set row 0} {$row < 8} {incr row} {
        set runs {}
        set previous -2
        for {set column 0} {$column < 8} {incr column} {
            set bit [lindex $bits $row $column]
            if {$bit < 0} {
                set previous -2
                continue
            }
            lassign [plate_span $column] left right
            if {$bit == $previous} {
                lset runs end 2 $right
            } else {
                lappend runs [list $bit $left $right]
            }
            set previous $bit
        }
        foreach run $runs {
            lassign $run bit left right
            if {$bit == 5} {
                set left $ring_bank::spine5
            } elseif {$bit == 4} {
                set right [expr {$ring_bank::spine4 + 0.30}]
            }
            rect metal3 $left [row_y $row 0.60] $right [row_y $row 1.88]
        }
    }
}

# ------------------------------------------------------------------------------
# Taps, rails, stripes and edge tracks
# ------------------------------------------------------------------------------

proc ring_bank::draw_rails {} {
    variable width
    variable height
    variable stripes
    variable short_stripes
    variable vss_track
    variable band5_track
    variable band4_track
    variable spine5
    variable spine4

    # taps behind the row pairs
    foreach pair {0 1 2 3} {
        set y [tap_y $pair]
        rect psubdiff 0.20 [expr {$y - 0.165}] [expr {$width - 0.20}] [expr {$y + 0.165}]
        rect psc      0.32 [expr {$y - 0.085}] [expr {$width - 0.32}] [expr {$y + 0.085}]
        rect locali   0.24 [expr {$y - 0.10}]  [expr {$width - 0.24}] [expr {$y + 0.10}]
        rect mcon     [expr {$vss_track + 0.045}] [expr {$y - 0.085}] \
            [expr {$vss_track + 0.215}] [expr {$y + 0.085}]
    }
    rect metal1 $vss_track 0.0 [expr {$vss_track + 0.26}] [expr {[tap_y 3] + 0.15}]

    # vss rail
    rect metal1   0.0  0.0   $width 0.48
    rect psubdiff 0.20 0.135 [expr {$width - 0.20}] 0.415
    rect psc      0.32 0.19  [expr {$width - 0.32}] 0.36
    rect locali   0.24 0.175 [expr {$width - 0.24}] 0.375
    rect mcon     0.40 0.19  [expr {$width - 0.40}] 0.36

    # vdd rail
    rect metal1 0.0 [expr {$height - 0.48}] $width $height

    # band stripes
    foreach stripe $stripes {
        set y [lindex $stripe 1]
        rect metal2 0.0 $y $width [expr {$y + 0.26}]
    }
    foreach stripe $short_stripes {
        lassign $stripe bit y left right
        rect metal2 $left $y $right [expr {$y + 0.26}]
    }

    # band 5 and band 4 tracks join their stripes along the edges
    foreach {bit x} [list 5 $band5_track 4 $band4_track] {
        set ys {}
        foreach stripe [concat $stripes $short_stripes] {
            lassign $stripe b y left right
            if {$b == $bit && ($left eq "" || ($left <= $x && $right >= $x + 0.26))} {
                lappend ys $y
            }
        }
        foreach y $ys {
            rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
        }
        rect metal1 [expr {$x - 0.03}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.29}] [expr {[tcl::mathfunc::max {*}$ys] + 0.26}]
    }

    # unit spines: bit 5 on the left, bit 4 on the right
    set bottom5 [row_y 0 1.88]
    set top5    [row_y 7 1.88]
    rect metal3 $spine5 $bottom5 [expr {$spine5 + 0.30}] $top5
    rect metal3 $spine4 [row_y 2 1.88] [expr {$spine4 + 0.30}] [row_y 5 1.88]
}

# ------------------------------------------------------------------------------
# Keepers in the centre gap
# ------------------------------------------------------------------------------

proc ring_bank::draw_keepers {keeper} {
    variable keepers
    variable keeper_y
    variable stripes
    variable short_stripes
    variable height
    variable vdd_track
    variable spine5
    variable spine4
    variable node_stack_x

    set y $keeper_y
    set node_low  [expr {$y + 0.55}]
    set node_high [expr {$y + 0.81}]
    set plate_bottom [row_y 4 1.88]

    foreach item $keepers {
        lassign $item bit x mirrored
        set s [expr {$mirrored ? -1 : 1}]
        place $keeper [expr {$x - 0.545}] [expr {$y - 0.53}] [expr {$mirrored ? "sideways" : ""}]

        # gate down to its stripe
        set stripe ""
        foreach entry [concat $stripes $short_stripes] {
            if {[lindex $entry 0] == $bit && [lindex $entry 1] < $y
                && ([llength $entry] == 2 || ($x > [lindex $entry 2] && $x < [lindex $entry 3]))} {
                if {$stripe eq "" || [lindex $entry 1] > $stripe} {
                    set stripe [lindex $entry 1]
                }
            }
        }
        rect metal1 [expr {$x - 0.16}] $stripe [expr {$x + 0.16}] [expr {$y - 0.30}]
        rect via1   [expr {$x - 0.13}] $stripe [expr {$x + 0.13}] [expr {$stripe + 0.26}]

        # drain up to the node line
        rect metal1 [expr {$x + $s * 0.09}] [expr {$y - 0.03}] [expr {$x + $s * 0.35}] [expr {$node_high + 0.04}]
        rect via1   [expr {$x + $s * 0.09}] $node_low [expr {$x + $s * 0.35}] $node_high

        # source up to metal3
        rect metal1 [expr {$x - $s * 0.09}] [expr {$y - 0.03}] [expr {$x - $s * 0.35}] [expr {$y + 0.39}]
        rect via1   [expr {$x - $s * 0.09}] [expr {$y + 0.05}] [expr {$x - $s * 0.35}] [expr {$y + 0.31}]
        rect metal2 [expr {$x - $s * 0.06}] [expr {$y + 0.04}] [expr {$x - $s * 0.925}] [expr {$y + 0.32}]
        rect via2   [expr {$x - $s * 0.60}] [expr {$y + 0.04}] [expr {$x - $s * 0.88}] [expr {$y + 0.32}]
        set left  [expr {$x - $s * 0.93}]
        set right [expr {$x - $s * 0.55}]
        switch $bit {
            5       {rect metal3 $spine5 [expr {$y - 0.05}] $right [expr {$y + 0.41}]}
            4       {rect metal3 [expr {min($left, $right)}] [expr {$y - 0.05}] [expr {$spine4 + 0.30}] [expr {$y + 0.41}]}
            default {rect metal3 $left [expr {$y - 0.05}] $right [expr {$plate_bottom + 0.10}]}
        }
    }

    # node line and its way up to the top plates
    set first [lindex $keepers 0 1]
    set last  [lindex $keepers end 1]
    rect metal2 [expr {$first + 0.06}] $node_low [expr {$last - 0.06}] $node_high
    set x $node_stack_x
    rect metal2 [expr {$x - 0.20}] [expr {$node_low - 0.02}] [expr {$x + 0.20}] [expr {$node_high + 0.02}]
    rect via2   [expr {$x - 0.14}] [expr {$node_low - 0.01}] [expr {$x + 0.14}] [expr {$node_high + 0.01}]
    rect metal3 [expr {$x - 0.30}] [expr {$node_low - 0.17}] [expr {$x + 0.30}] [expr {$node_high + 0.17}]
    rect via3   [expr {$x - 0.16}] [expr {$node_low - 0.03}] [expr {$x + 0.16}] [expr {$node_high + 0.03}]
    rect metal4 [expr {$x - 0.20}] [expr {$node_low - 0.07}] [expr {$x + 0.20}] [expr {$node_high + 0.07}]

    # well and its tap, tied to vdd along the right edge
    set tap_low [expr {$y + 1.00}]
    rect nwell    [expr {$first - 0.95}] [expr {$y - 0.55}] [expr {$last + 0.60}] [expr {$tap_low + 0.45}]
    rect nsubdiff [expr {$first - 0.65}] $tap_low [expr {$last + 0.30}] [expr {$tap_low + 0.25}]
    rect nsc      [expr {$first - 0.53}] [expr {$tap_low + 0.04}] [expr {$last + 0.18}] [expr {$tap_low + 0.21}]
    rect locali   [expr {$first - 0.61}] [expr {$tap_low + 0.02}] [expr {$vdd_track + 0.26}] [expr {$tap_low + 0.23}]
    rect mcon     [expr {$vdd_track + 0.045}] [expr {$tap_low + 0.04}] [expr {$vdd_track + 0.215}] [expr {$tap_low + 0.21}]
    rect metal1   $vdd_track [expr {$tap_low - 0.04}] [expr {$vdd_track + 0.26}] $height
}

# ------------------------------------------------------------------------------
# Centre gap: band joins, plate risers and links
# ------------------------------------------------------------------------------

proc ring_bank::draw_centre {} {
    variable bits
    variable column_x
    variable stripes
    variable short_stripes
    variable band_joins
    variable keeper_y
    variable risers
    variable links

    set y $keeper_y
    set plate_top    [row_y 3 1.88]
    set plate_bottom [row_y 4 1.88]

    # band joins from the lower stripes up to the gates of row 4
    foreach {bit x} $band_joins {
        set low ""
        foreach entry $stripes {
            if {[lindex $entry 0] == $bit && [lindex $entry 1] > [row_y 3 1.515] && [lindex $entry 1] < $y} {
                set low [lindex $entry 1]
            }
        }
        set high ""
        set column [lsearch -exact $column_x $x]
        foreach entry $short_stripes {
            lassign $entry b sy left right
            if {$b == $bit && $sy > $y && $x > $left && $x < $right} {
                set high [expr {$sy + 0.26}]
                rect via1 [expr {$x - 0.13}] $sy [expr {$x + 0.13}] [expr {$sy + 0.26}]
            }
        }
        if {$column >= 0 && [lindex $bits 4 $column] == $bit} {
            set high [row_y 4 1.515]
        }
        rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 0.26}]
        if {$column >= 0 && [lindex $bits 3 $column] == $bit} {
            set low [row_y 3 1.515]
        }
        rect metal1 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    }

    # risers between the plates of rows 3 and 4, and links across the gap
    foreach {bit x top} $risers {
        if {$top eq "plate"} {
            set top [expr {$plate_bottom + 0.10}]
        }
        rect metal3 [expr {$x - 0.19}] [expr {$plate_top - 0.10}] [expr {$x + 0.19}] $top
    }
    foreach {bit low xs} $links {
        set left  [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$left - 0.20}] $low [expr {$right + 0.20}] [expr {$low + 0.32}]
        foreach x $xs {
            rect via2 [expr {$x - 0.14}] [expr {$low + 0.02}] [expr {$x + 0.14}] [expr {$low + 0.30}]
        }
    }
}

# ------------------------------------------------------------------------------
# Top plates and node pin
# ------------------------------------------------------------------------------

proc ring_bank::draw_node {} {
    variable width
    variable height
    set centre [expr {$width / 2.0}]
    set top [row_y 7 1.88]

    # one bar a column, joined above the top row; each bar leans away from the
    # plate contact beside it, which is bottom-plate metal4
    for {set column 0} {$column < 8} {incr column} {
        set x [expr {[column_x $column] - [column_side $column] * 0.15}]
        rect metal4 [expr {$x - 0.15}] [row_y 0 1.24] [expr {$x + 0.15}] [expr {$top + 0.60}]
    }
    rect metal4 [expr {[column_x 0] - 0.15}] [expr {$top + 0.30}] [expr {[column_x 7] + 0.15}] [expr {$top + 0.60}]

    # pin, clear of the MiM spacing to unrelated metal3
    set pad [expr {$top + 1.20}]
    rect metal2 [expr {$centre - 0.5}] [expr {$pad - 0.20}] [expr {$centre + 0.5}] $height
    rect via2   [expr {$centre - 0.14}] [expr {$pad + 0.16}] [expr {$centre + 0.14}] [expr {$pad + 0.44}]
    rect metal3 [expr {$centre - 0.30}] $pad [expr {$centre + 0.30}] [expr {$pad + 0.60}]
    rect via3   [expr {$centre - 0.16}] [expr {$pad + 0.14}] [expr {$centre + 0.16}] [expr {$pad + 0.46}]
    rect metal4 [expr {$centre - 0.26}] [expr {$top + 0.30}] [expr {$centre + 0.26}] [expr {$pad + 0.56}]
}

proc ring_bank::draw_ports {} {
    variable width
    variable height
    global bank_pins

    set centre [expr {$width / 2.0}]
    set bank_pins [dict create]
    dict set bank_pins node [list metal2 [expr {$centre - 0.5}] [expr {$height - 1.0}] [expr {$centre + 0.5}] $height]
    for {set bit 0} {$bit < 6} {incr bit} {
        set y [pin_stripe $bit]
        dict set bank_pins band$bit [list metal2 0.0 $y $width [expr {$y + 0.26}]]
    }
    dict set bank_pins vdd [list metal1 0.0 [expr {$height - 0.48}] $width $height]
    dict set bank_pins vss [list metal1 0.0 0.0 $width 0.48]

    set index 1
    foreach name {node band0 band1 band2 band3 band4 band5 vdd vss} {
        lassign [dict get $bank_pins $name] layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name FreeSans 0.1 0 0 0 c $layer
        port make $index
        incr index
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_ring_bank {} {
    global bank_w bank_h
    set saved_snap [snap]
    set saved_drc [drc status]

    # start from an empty cell, even if one was read from disk
    load ring_bank
    snap internal
    drc off
    box -100um -100um 100um 100um
    select area
    delete
    select clear

    set capacitor [ring_bank::generate mim_unit sky130::sky130_fd_pr__cap_mim_m3_1 mim_unit \
        w 1 l 1 nx 1 ny 1 wmin 1 lmin 1 end_spacing 0 bot_surround 0.14]
    set switch [ring_bank::generate switch_unit sky130::sky130_fd_pr__nfet_01v8 switch_unit \
        w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set keeper [ring_bank::generate keeper_unit sky130::sky130_fd_pr__pfet_01v8 keeper_unit \
        w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]

    ring_bank::draw_units $capacitor $switch
    ring_bank::draw_rails
    ring_bank::draw_keepers $keeper
    ring_bank::draw_centre
    ring_bank::draw_node
    ring_bank::draw_ports

    set bank_w $ring_bank::width
    set bank_h $ring_bank::height
    box 0 0 0 0
    snap $saved_snap
    if {$saved_drc} {
        drc on
    }
    return
}


namespace eval ring {
    variable pending {}
}

# ------------------------------------------------------------------------------
# Primitives, all coordinates in um
# ------------------------------------------------------------------------------

proc ring::units {value} {
    return [expr {int(round($value * 200.0))}]
}

proc ring::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [units $x1] [units $y1] [units $x2] [units $y2]
}

proc ring::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Contacts are painted last, so that no later wire lands on a cut.
proc ring::contact {layer x1 y1 x2 y2} {
    variable pending
    lappend pending [list $layer $x1 $y1 $x2 $y2]
}

proc ring::flush {} {
    variable pending
    foreach item $pending {
        rect {*}$item
    }
    set pending {}
}

proc ring::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc ring::via1 {x y {wide 0.32} {tall 0.32}} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $wide / 2.0}] [expr {$y - $tall / 2.0}] [expr {$x + $wide / 2.0}] [expr {$y + $tall / 2.0}]
    }
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ring::via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ring::via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc ring::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# via1 cuts along a source or drain stripe
proc ring::stripe_via {x y1 y2} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    }
    contact via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# tap strip with its supply rail on metal1
proc ring::tap_strip {kind x1 x2 y} {
    rect $kind   [expr {$x1 + 0.25}] [expr {$y - 0.25}] [expr {$x2 - 0.25}] [expr {$y + 0.25}]
    rect locali  [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    rect metal1  $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    contact ${kind}c [expr {$x1 + 0.45}] [expr {$y - 0.085}] [expr {$x2 - 0.45}] [expr {$y + 0.085}]
    contact viali    [expr {$x1 + 0.55}] [expr {$y - 0.085}] [expr {$x2 - 0.55}] [expr {$y + 0.085}]
}

# side of a tap ring, on local interconnect only so that metal1 may cross it
proc ring::tap_side {kind x1 x2 y1 y2} {
    rect $kind $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect locali  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        contact ${kind}c [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect locali  [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        contact ${kind}c [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    }
}

proc ring::label_port {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Places a generated MOSFET with its diffusion centred on (x, y) and returns
# the stripe and finger positions. A generator cell with gate contacts on one
# side only is centred on its extent, not on its diffusion, hence the shift.
proc ring::fet {type name w l nf x y {pads both} {flip 0}} {
    set pmos [string match pfet* $type]
    set topc [expr {$pads ne "bottom"}]
    set botc [expr {$pads ne "top"}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set origin $y
    if {$pads eq "top"}    {set origin [expr {$y + $shift}]}
    if {$pads eq "bottom"} {set origin [expr {$y - $shift}]}

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc $topc botc $botc
    place $name $x $origin $flip

    set pitch [expr {($nf > 1 && $l < 0.19) ? 0.48 : $l + 0.29}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set pad [expr {$pmos ? 0.32 : 0.275}]
    return [dict create stripes $stripes fingers $fingers \
        y0 [expr {$y - $w / 2.0}] y1 [expr {$y + $w / 2.0}] \
        top [expr {$y + $w / 2.0 + $pad}] bottom [expr {$y - $w / 2.0 - $pad}] \
        half [expr {$nf * $pitch / 2.0 + 0.145}]]
}

# MIM capacitor centred on (x, y), turned so that the top plate faces +x
proc ring::mim {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    place $name $x $y 1
}

# The generator drops a device by its extent; it is placed again by its origin.
proc ring::place {name x y flip} {
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell child 0 0 parent [units $x]i [units $y]i
    identify $name
    if {$flip} {sideways}
    select clear
}

# ==============================================================================
# Stage core
# ==============================================================================
# The core is symmetric about its centre line: the outp half above, the outn
# half below as its mirror image. Each half has its nMOS row next to the centre
# line and its pMOS row towards its own bank. Heights below are those of the
# outp half, in um from the centre line.

namespace eval ring {
    # name  type            w     l     nf  pads    gap before
    variable nmos_devices {
        tail  nfet_01v8       1.6   0.3   12  bottom  0.8
        in    nfet_01v8       1.6   0.15  8   both    0.5
        lat   nfet_01v8       1.6   0.15  4   both    1.6
        bst   nfet_01v8       1.26  0.15  2   both    0.4
        bsts  nfet_01v8       1.26  0.15  1   bottom  0.4
        hold  nfet_01v8       0.84  0.15  1   bottom  1.6
    }
    variable pmos_devices {
        lf    pfet_01v8_lvt   2.0   0.35  8   bottom  0.5
        lc    pfet_01v8_lvt   0.8   0.35  4   bottom  0.5
        lb    pfet_01v8_lvt   0.8   0.35  4   bottom  0.5
        inj   pfet_01v8       2.0   0.15  4   both    0.5
    }
    variable names {
        1  {tail xtaila in xinn lat xlatn bst xbstn bsts xbstsa hold xholdp lf xlfp lc xlcp lb xlbp inj xinja}
        -1 {tail xtailb in xinp lat xlatp bst xbstp bsts xbstsb hold xholdn lf xlfn lc xlcn lb xlbn inj xinjb}
    }

    # heights
    variable y_ntail   0.0
    variable y_boost   0.6
    variable y_hold    1.2
    variable y_gate    1.9
    variable y_nmos    2.2
    variable y_source  2.43
    variable y_drain   3.23
    variable y_vss     4.75
    variable y_well    5.3
    variable y_lines   {vctrl 5.75 biasn 6.35 vfix 6.95 injb 7.55}
    variable y_pmos    8.2
    variable y_out     8.5
    variable y_cross   9.5
    variable y_vdd     11.1
    variable edge      11.6

    # ring tracks, the n tracks mirrored; p0 and p2 never overlap, so they share one
    variable tracks    {p0 3.0 p2 3.0 p1 4.1 p3 5.2}

    # Tracks are stretched past their far end (left where negative) by these
    # lengths, so that every ring net carries the same capacitance in the
    # extracted netlist. Unstretched, p0 and p2 extracted about 3.8 and 2.0 fF
    # below p1.
    variable stretch   {p0 16 p1 0 p2 6 p3 0}
}

proc ring::side_y {y} {
    variable side
    return [expr {$side * $y}]
}

proc ring::half_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 [side_y $y1] $x2 [side_y $y2]
}

# device x positions, shared by both halves
proc ring::core_plan {} {
    variable nmos_devices
    variable pmos_devices
    variable at
    variable core_w
    variable x_in
    variable x_ip
    variable x_n
    variable x_p
    set at [dict create]
    set x 0.0
    foreach {key type w l nf pads gap} $nmos_devices {
        set pitch [expr {($nf > 1 && $l < 0.19) ? 0.48 : $l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set x [expr {$x + $gap + $half}]
        dict set at $key $x
        set x [expr {$x + $half}]
        dict set at $key,right $x
        dict set at $key,left [expr {$x - 2 * $half}]
    }
    set core_w [expr {$x + 0.3}]
    set x_in [expr {[dict get $at in,right] + 0.4}]
    set x_ip [expr {$x_in + 0.8}]
    set x_n  [expr {[dict get $at bsts,right] + 0.4}]
    set x_p  [expr {$x_n + 0.8}]

    # pMOS row ends next to the risers
    set x [expr {$x_n - 0.4}]
    foreach {key type w l nf pads gap} [lreverse_groups $pmos_devices 7] {
        set pitch [expr {($nf > 1 && $l < 0.19) ? 0.48 : $l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set x [expr {$x - $half}]
        dict set at $key $x
        dict set at $key,left [expr {$x - $half}]
        dict set at $key,right [expr {$x + $half}]
        set x [expr {$x - $half - $gap}]
    }
}

proc ring::indices {count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out $i
    }
    return $out
}

proc ring::lreverse_groups {items size} {
    set out {}
    for {set i [expr {[llength $items] - $size}]} {$i >= 0} {incr i -$size} {
        lappend out {*}[lrange $items $i [expr {$i + $size - 1}]]
    }
    return $out
}

proc ring::half_fet {key type w l nf pads row} {
    variable side
    variable names
    variable at
    set name [dict get [dict get $names $side] $key]
    if {$side < 0 && $pads ne "both"} {
        set pads [expr {$pads eq "bottom" ? "top" : "bottom"}]
    }
    set y [side_y [expr {$row + $w / 2.0}]]
    return [fet $type $name $w $l $nf [dict get $at $key] $y $pads]
}

# gate bar under every finger, poly joining fingers whose contacts alternate
proc ring::gate_bar {g row pmos l nf x2} {
    set x1 [expr {[lindex [dict get $g stripes] 0] - 0.04}]
    set low  [expr {$pmos ? 0.435 : 0.39}]
    half_rect metal1 $x1 [expr {$row - $low}] $x2 [expr {$row - 0.16}]
    if {$l < 0.19 && $nf > 1} {
        set f1 [lindex [dict get $g fingers] 0]
        set f2 [lindex [dict get $g fingers] end]
        half_rect poly [expr {$f1 - 0.075}] [expr {$row - 0.26}] [expr {$f2 + 0.075}] [expr {$row - 0.08}]
    }
}

proc ring::gate_stub {x from to} {
    half_rect metal1 [expr {$x - 0.16}] $from [expr {$x + 0.16}] $to
    via1 $x [side_y $to]
}

proc ring::half_stripe_via {x y} {
    set a [side_y [expr {$y - 0.13}]]
    set b [side_y [expr {$y + 0.13}]]
    stripe_via $x [tcl::mathfunc::min $a $b] [tcl::mathfunc::max $a $b]
}

proc ring::draw_half {} {
    variable side
    variable nmos_devices
    variable pmos_devices
    variable at
    variable core_w
    variable x_in
    variable x_ip
    variable x_n
    variable x_p
    variable y_ntail
    variable y_boost
    variable y_hold
    variable y_gate
    variable y_nmos
    variable y_source
    variable y_drain
    variable y_vss
    variable y_lines
    variable y_pmos
    variable y_out
    variable y_cross
    variable y_vdd
    set own   [expr {$side > 0 ? $x_p : $x_n}]
    set other [expr {$side > 0 ? $x_n : $x_p}]
    set input [expr {$side > 0 ? $x_in : $x_ip}]
    set far   [expr {$x_p + 0.2}]

    # nMOS row
    foreach {key type w l nf pads gap} $nmos_devices {
        set g($key) [half_fet $key $type $w $l $nf $pads $y_nmos]
    }
    set top [expr {$y_nmos + 1.6}]

    # tail: drains to the tail bus, sources up to the vss rail, gates to ntail
    foreach x [dict get $g(tail) stripes] i [indices 13] {
        if {$i % 2} {
            half_stripe_via $x $y_source
        } else {
            half_rect metal1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $y_vss
        }
    }
    set right [expr {[lindex [dict get $g(tail) stripes] end] + 0.04}]
    gate_bar $g(tail) $y_nmos 0 0.3 12 $right
    gate_stub [lindex [dict get $g(tail) fingers] 0] [expr {$y_nmos - 0.3}] $y_ntail

    # input pair and latch: sources on the tail bus, drains on the output bus
    foreach key {in lat} {
        foreach x [dict get $g($key) stripes] i [indices [llength [dict get $g($key) stripes]]] {
            half_stripe_via $x [expr {$i % 2 ? $y_drain : $y_source}]
        }
    }
    set x1 [expr {[lindex [dict get $g(tail) stripes] 1] - 0.13}]
    set x2 [expr {[lindex [dict get $g(lat) stripes] end] + 0.13}]
    half_rect metal2 $x1 [expr {$y_source - 0.16}] $x2 [expr {$y_source + 0.16}]

    # contacts on the far side of the alternating gates
    foreach key {in lat bst} w {1.6 1.6 1.26} {
        set stripes [dict get $g($key) stripes]
        half_rect metal1 [expr {[lindex $stripes 0] - 0.04}] [expr {$y_nmos + $w + 0.16}] \
            [expr {[lindex $stripes end] + 0.04}] [expr {$y_nmos + $w + 0.39}]
    }

    # input gate to its riser
    gate_bar $g(in) $y_nmos 0 0.15 8 [expr {$input + 0.16}]
    half_rect metal1 [expr {$input - 0.16}] [expr {$y_gate - 0.16}] [expr {$input + 0.16}] [expr {$y_gate + 0.16}]
    stack $input [side_y $y_gate]
    half_rect metal3 [expr {$input - 0.2}] [expr {$y_gate - 0.4}] [expr {$input + 0.2}] [expr {$y_gate + 0.4}]

    # latch and boost gates, joined, over to the other output
    set xv [expr {[lindex [dict get $g(bst) stripes] end] + 0.19}]
    gate_bar $g(lat) $y_nmos 0 0.15 4 [expr {$xv + 0.16}]
    gate_bar $g(bst) $y_nmos 0 0.15 2 [expr {$xv + 0.16}]
    via1 $xv [side_y $y_gate]
    half_rect metal2 [expr {$xv - 0.16}] [expr {$y_gate - 0.16}] $far [expr {$y_gate + 0.16}]
    via2 $other [side_y $y_gate]

    # boost pair: sources on the boost source bus, drains on the output bus
    foreach x [dict get $g(bst) stripes] i {0 1 2} {
        half_stripe_via $x [expr {$i % 2 ? $y_drain : $y_source}]
    }
    lassign [dict get $g(bsts) stripes] xs xd
    half_rect metal1 [expr {$xs - 0.115}] [expr {$y_nmos + 1.26}] [expr {$xs + 0.115}] $y_vss
    half_stripe_via $xd $y_source
    set x1 [expr {[lindex [dict get $g(bst) stripes] 0] - 0.13}]
    half_rect metal2 $x1 [expr {$y_source - 0.16}] [expr {$xd + 0.13}] [expr {$y_source + 0.16}]
    gate_stub [lindex [dict get $g(bsts) fingers] 0] [expr {$y_nmos - 0.3}] $y_boost

    # hold device
    lassign [dict get $g(hold) stripes] xs xd
    half_rect metal1 [expr {$xs - 0.115}] [expr {$y_nmos + 0.84}] [expr {$xs + 0.115}] $y_vss
    half_rect metal1 [expr {$xd - 0.115}] [expr {$y_nmos + 0.84}] [expr {$xd + 0.115}] [expr {$y_drain + 0.16}]
    half_stripe_via $xd $y_drain
    gate_stub [lindex [dict get $g(hold) fingers] 0] [expr {$y_nmos - 0.3}] $y_hold

    # nMOS output bus
    set x1 [expr {[lindex [dict get $g(in) stripes] 1] - 0.13}]
    half_rect metal2 $x1 [expr {$y_drain - 0.16}] [expr {$xd + 0.13}] [expr {$y_drain + 0.16}]
    via2 $own [side_y $y_drain]

    # centre lines and the vss rail
    half_rect metal2 0.25 [expr {$y_boost - 0.15}] [expr {$core_w - 0.35}] [expr {$y_boost + 0.15}]
    half_rect metal2 0.25 [expr {$y_hold - 0.15}] [expr {$core_w - 0.35}] [expr {$y_hold + 0.15}]
    tap_strip ptap 0 $core_w [side_y $y_vss]

    # pMOS row
    foreach {key type w l nf pads gap} $pmos_devices {
        set g($key) [half_fet $key $type $w $l $nf $pads $y_pmos]
        set height($key) $w
    }
    foreach key {lf lc lb} line {vfix vctrl biasn} {
        set stripes [dict get $g($key) stripes]
        foreach x $stripes i [indices [llength $stripes]] {
            if {$i % 2} {
                half_stripe_via $x $y_out
            } else {
                half_rect metal1 [expr {$x - 0.115}] [expr {$y_pmos + $height($key)}] [expr {$x + 0.115}] $y_vdd
            }
        }
        gate_bar $g($key) $y_pmos 1 0.35 4 [expr {[lindex $stripes end] + 0.04}]
        gate_stub [lindex [dict get $g($key) fingers] 0] [expr {$y_pmos - 0.4}] [dict get $y_lines $line]
    }

    # injection switch: even stripes on this output, odd ones on the other
    foreach x [dict get $g(inj) stripes] i {0 1 2 3 4} {
        half_stripe_via $x [expr {$i % 2 ? $y_cross : $y_out}]
    }
    set stripes [dict get $g(inj) stripes]
    gate_bar $g(inj) $y_pmos 1 0.15 4 [expr {[lindex $stripes end] + 0.04}]
    half_rect metal1 [expr {[lindex $stripes 0] - 0.04}] [expr {$y_pmos + 2.205}] \
        [expr {[lindex $stripes end] + 0.04}] [expr {$y_pmos + 2.435}]
    gate_stub [lindex [dict get $g(inj) fingers] 0] [expr {$y_pmos - 0.4}] [dict get $y_lines injb]
    half_rect metal2 [expr {[lindex $stripes 1] - 0.13}] [expr {$y_cross - 0.16}] $far [expr {$y_cross + 0.16}]
    via2 $other [side_y $y_cross]

    # pMOS output bus
    set x1 [expr {[lindex [dict get $g(lf) stripes] 1] - 0.13}]
    half_rect metal2 $x1 [expr {$y_out - 0.16}] $far [expr {$y_out + 0.16}]
    via2 $own [side_y $y_out]

    # gate lines, well and vdd rail
    dict for {line y} $y_lines {
        set x1 [expr {$line eq "injb" ? 0.25 : 0.0}]
        set x2 [expr {$line eq "injb" ? $core_w - 0.35 : $core_w}]
        half_rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    variable y_well
    variable edge
    half_rect nwell 0 $y_well $core_w $edge
    tap_strip ntap 0 $core_w [side_y $y_vdd]
}

proc ring::draw_core {} {
    variable side
    variable core_w
    variable x_n
    variable x_p
    variable y_out
    variable y_cross
    variable y_source
    variable y_hold
    variable y_vss
    variable at
    load ring_core
    core_plan

    foreach side {1 -1} {
        draw_half
    }
    set side 1

    # ntail line across the centre
    rect metal2 0 -0.15 $core_w 0.15

    # outn dummy hold gate to vss
    rect metal1 0.3 [expr {-$y_vss}] 0.6 [expr {-$y_hold}]
    via1 0.45 [expr {-$y_hold}]

    # risers of the two outputs
    rect metal3 [expr {$x_p - 0.2}] [expr {-$y_cross}] [expr {$x_p + 0.2}] $y_out
    rect metal3 [expr {$x_n - 0.2}] [expr {-$y_out}] [expr {$x_n + 0.2}] $y_cross

    # tail and boost source nodes of the two halves joined
    set tail_x [expr {[dict get $at tail,right] - 0.145 - 0.295 - 0.59}]
    set bsrc_x [expr {([dict get $at bst,right] + [dict get $at bsts,left]) / 2.0}]
    foreach x [list $tail_x $bsrc_x] {
        rect metal3 [expr {$x - 0.15}] [expr {-$y_source}] [expr {$x + 0.15}] $y_source
        via2 $x $y_source
        via2 $x [expr {-$y_source}]
    }
    flush
}
# ==============================================================================
# Stage: core between its two banks
# ==============================================================================
# The outn bank sits below the core and the outp bank above it, turned upside
# down, so that both node pins face the core.

proc ring::draw_stage {} {
    variable pitch
    variable edge
    variable y_out
    variable stage_h
    variable centre_y
    global bank_w bank_h bank_pins
    load ring_stage
    set P $pitch
    set bx [expr {($P - $bank_w) / 2.0}]
    set yc [expr {$bank_h + $edge}]
    set top [expr {2.0 * $yc}]
    set stage_h $top
    set centre_y $yc

    # banks and core
    box values 0 0 0 0
    getcell ring_bank child 0 0 parent [units $bx]i 0i
    identify xbankn
    box values 0 0 0 0
    getcell ring_bank v child 0 0 parent [units $bx]i [units $top]i
    identify xbankp
    box values 0 0 0 0
    getcell ring_core child 0 0 parent 0i [units $yc]i
    identify xcore
    select clear

    # band stripes and rails across any margin beside the banks
    if {$bx > 0.001} {
        dict for {name shape} $bank_pins {
            if {$name eq "node"} continue
            lassign $shape layer x1 y1 x2 y2
            foreach {a b} [list $y1 $y2 [expr {$top - $y2}] [expr {$top - $y1}]] {
                rect $layer 0 $a [expr {$bx + 0.01}] $b
                rect $layer [expr {$bx + $bank_w - 0.01}] $a $P $b
            }
        }
    }

    # outputs down to the bank nodes, vdd rails of banks and core joined
    lassign [dict get $bank_pins node] layer x1 y1 x2 y2
    set node [expr {$bx + ($x1 + $x2) / 2.0}]
    rect metal2 [expr {$node - 0.15}] [expr {$y2 - 0.5}] [expr {$node + 0.15}] [expr {$yc - $y_out}]
    rect metal2 [expr {$node - 0.15}] [expr {$top - $y2 + 0.5}] [expr {$node + 0.15}] [expr {$yc + $y_out}]
    lassign [dict get $bank_pins vdd] layer x1 y1 x2 y2
    rect metal1 0 $y1 $P [expr {$yc - 10.86}]
    rect metal1 0 [expr {$yc + 10.86}] $P [expr {$top - $y1}]
    flush
}
# ==============================================================================
# Bias, replica, replica amplifier, injection driver and enable
# ==============================================================================
# Every device sits in one of two rows and reaches horizontal metal3 lines, one
# per net: sources and drains through metal2 towards the channel between the
# rows, gates away from it. Lines of one net meet on its riser in the column
# between this block and the first stage.

namespace eval ring {
    # name     type            w     l     nf  drain    gate    source
    variable nmos_row {
        xbias   nfet_01v8       1.0   1.0   1   ib       ib      vss
        xsinkf  nfet_01v8       1.0   1.0   1   vfixc    ib      vss
        xcascf  nfet_01v8_lvt   4.0   0.5   1   vfix     ntail   vfixc
        xsinkr  nfet_01v8       0.5   0.5   1   swing    ib      vss
        xsinka  nfet_01v8       2.0   1.0   1   amptail  ib      vss
        xrepon  nfet_01v8       4.8   0.15  1   rep      vdd     reptail
        xrept   nfet_01v8       4.8   0.3   2   reptail  ntail   vss
        xampr   nfet_01v8_lvt   2.0   0.5   1   ampd     rep     amptail
        xamps   nfet_01v8_lvt   2.0   0.5   1   ntail    swing   amptail
        xinjn   nfet_01v8       2.0   0.15  1   injb     inj     vss
        xinjn2  nfet_01v8       2.0   0.15  1   injb     inj     vss
        xenn    nfet_01v8       0.42  0.15  1   hold     en      vss
    }
    variable pmos_row {
        xdiodef pfet_01v8_lvt   0.42  0.47  1   vfix     vfix    vdd
        xdiodes pfet_01v8_lvt   0.42  0.5   1   swing    swing   vdd
        xreplc  pfet_01v8_lvt   0.8   0.35  1   rep      vctrl   vdd
        xreplb  pfet_01v8_lvt   0.8   0.35  1   rep      biasn   vdd
        xreplf  pfet_01v8_lvt   4.0   0.35  1   rep      vfix    vdd
        xampm   pfet_01v8       2.0   0.5   1   ampd     ampd    vdd
        xampo   pfet_01v8       2.0   0.5   1   ntail    ampd    vdd
        xinjp   pfet_01v8       4.0   0.15  1   injb     inj     vdd
        xinjp2  pfet_01v8       4.0   0.15  1   injb     inj     vdd
        xenp    pfet_01v8       0.84  0.15  1   hold     en      vdd
    }
    # name     w     l     top     bottom
    variable caps {
        xcapt   10    10    ntail   vss
        xcapf   8     8     vfix    vdd
        xcaps   5     5     swing   vdd
    }
    variable risers {vss vdd ib rep ampd swing vfix ntail vctrl biasn en hold injb inj}
    variable channels {
        gaten   {ib ntail swing rep vdd inj en}
        nmos    {vss ib vfixc vfix swing amptail rep reptail ampd ntail injb hold}
        pmos    {vdd vfix swing rep ampd ntail injb hold}
        gatep   {vfix swing vctrl biasn ampd inj en}
    }
    variable line_pitch 0.75
}

# y of every line, by channel and net
proc ring::bias_plan {} {
    variable channels
    variable line_pitch
    variable lines
    variable rows
    set lines [dict create]
    set y 1.0
    dict for {channel nets} $channels {
        foreach net $nets {
            dict set lines $channel $net $y
            set y [expr {$y + $line_pitch}]
        }
        switch $channel {
            gaten {
                set y [expr {$y + 0.6}];  dict set rows ptap $y
                set y [expr {$y + 3.4}];  dict set rows nmos $y
                set y [expr {$y + 3.6}]
            }
            nmos  {set y [expr {$y + 0.3}]}
            pmos  {
                set y [expr {$y + 2.9}];  dict set rows pmos $y
                set y [expr {$y + 3.0}];  dict set rows ntap $y
                set y [expr {$y + 1.0}]
            }
            gatep {set y [expr {$y + 1.2}]; dict set rows caps $y}
        }
    }
}

proc ring::terminal {channel net x from} {
    variable lines
    variable ends
    set y [dict get $lines $channel $net]
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y
    via2 $x $y
    dict lappend ends $channel,$net $x
}

proc ring::draw_bias {} {
    variable nmos_row
    variable pmos_row
    variable caps
    variable lines
    variable rows
    variable ends
    variable bias_w
    variable risers
    variable riser
    variable spans
    variable cuts
    load ring_bias
    set ends [dict create]

    # nMOS row: sources and drains up, gates down
    set x 1.0
    set y [dict get $rows nmos]
    foreach {name type w l nf drain gate source} $nmos_row {
        set half [expr {$nf * ((($nf > 1 && $l < 0.19) ? 0.48 : $l + 0.29)) / 2.0 + 0.145}]
        set x [expr {$x + $half}]
        set g [fet $type $name $w $l $nf $x $y bottom]
        set nets [expr {$nf == 1 ? [list $source $drain] : [list $source $drain $source]}]
        foreach stripe [dict get $g stripes] net $nets {
            set yv [expr {[dict get $g y1] - 0.2}]
            via1 $stripe $yv 0.26
            terminal nmos $net $stripe $yv
        }
        foreach finger [dict get $g fingers] {
            set yv [expr {[dict get $g bottom] - 0.03}]
            via1 $finger $yv 0.26
            terminal gaten $gate $finger $yv
        }
        set x [expr {$x + $half + 1.0}]
    }
    set width $x
    set bottom [dict get $rows ptap]
    set top [expr {$y + 2.9}]
    tap_strip ptap 0 $width $bottom
    tap_side ptap 0.25 [expr {$width - 0.25}] [expr {$top - 0.17}] [expr {$top + 0.17}]
    tap_side ptap 0.25 0.59 [expr {$bottom - 0.25}] [expr {$top + 0.17}]
    tap_side ptap [expr {$width - 0.59}] [expr {$width - 0.25}] [expr {$bottom - 0.25}] [expr {$top + 0.17}]

    # pMOS row: sources and drains down, gates up
    set x 1.0
    set y [dict get $rows pmos]
    foreach {name type w l nf drain gate source} $pmos_row {
        set half [expr {($l + 0.29) / 2.0 + 0.145}]
        set x [expr {$x + $half}]
        set g [fet $type $name $w $l $nf $x $y top]
        foreach stripe [dict get $g stripes] net [list $source $drain] {
            set yv [expr {[dict get $g y0] + 0.2}]
            via1 $stripe $yv 0.26
            terminal pmos $net $stripe $yv
        }
        set yv [dict get $g top]
        set finger [lindex [dict get $g fingers] 0]
        via1 $finger $yv 0.26
        terminal gatep $gate $finger $yv
        set x [expr {$x + $half + 1.0}]
    }
    if {$x > $width} {set width $x}
    set ntap [dict get $rows ntap]
    rect nwell 0 [expr {$y - 2.7}] $width [expr {$ntap + 0.5}]
    tap_strip ntap 0 $width $ntap

    # capacitors, stacked, plates towards the risers
    set y [dict get $rows caps]
    set x 7.0
    foreach {name w l top bottom} $caps {
        set y [expr {$y + $l / 2.0 + 0.2}]
        mim $name $w $l $x $y
        dict set rows cap,$name [list $x $y $w $l]
        set y [expr {$y + $l / 2.0 + 0.2 + 1.5}]
        set right [expr {$x + $w / 2.0 + 0.93}]
        if {$right + 0.5 > $width} {set width [expr {$right + 0.5}]}
    }
    set bias_w $width

    # one riser a net, in the column right of the block
    set riser [dict create]
    set x [expr {$bias_w + 0.8}]
    foreach net $risers {
        dict set riser $net $x
        set x [expr {$x + 0.8}]
    }
    set spans [dict create]
    set cuts [dict create]

    # bias lines out to their risers
    dict for {key xs} $ends {
        lassign [split $key ,] channel net
        set y [dict get $lines $channel $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $riser $net]} {
            set x2 [expr {[dict get $riser $net] + 0.2}]
            riser_via $net via2 $y
        }
        if {$net in {ib vctrl biasn en inj}} {set x1 0}
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    foreach {kind net} {ptap vss ntap vdd} {
        set y [dict get $rows $kind]
        rect metal1 [expr {$bias_w - 0.5}] [expr {$y - 0.24}] [expr {[dict get $riser $net] + 0.2}] [expr {$y + 0.24}]
        riser_via $net via1 $y
    }

    # capacitor plates out to their risers
    foreach {name w l top bottom} $caps {
        lassign [dict get $rows cap,$name] x y
        set xt [dict get $riser $top]
        rect metal4 [expr {$x + $w / 2.0}] [expr {$y - 0.5}] [expr {$xt + 0.2}] [expr {$y + 0.5}]
        square metal3 $xt $y 0.5
        via3 $xt $y
        riser_via $top via2 $y
        set xb [dict get $riser $bottom]
        set yb [expr {$y - $l / 2.0 + 0.3}]
        rect metal3 [expr {$x + $w / 2.0}] [expr {$yb - 0.3}] [expr {$xb + 0.2}] [expr {$yb + 0.3}]
        riser_via $bottom via2 $yb
    }

    flush
}

# Cuts onto one riser at one level closer than 0.6 um would overlap, possibly
# across cells; the later connection is bridged to the earlier cut instead.
proc ring::riser_via {net kind y} {
    variable riser
    variable spans
    variable cuts
    set x [dict get $riser $net]
    dict lappend spans $net $y
    if {[dict exists $cuts $net,$kind]} {
        foreach other [dict get $cuts $net,$kind] {
            if {abs($other - $y) < 0.6} {
                set layer [expr {$kind eq "via1" ? "metal1" : "metal3"}]
                rect $layer [expr {$x - 0.2}] [tcl::mathfunc::min $y $other] \
                    [expr {$x + 0.2}] [tcl::mathfunc::max $y $other]
                return
            }
        }
    }
    dict lappend cuts $net,$kind $y
    $kind $x $y
}
# ==============================================================================
# Top cell
# ==============================================================================

proc ring::draw_top {} {
    variable pitch
    variable stage_h
    variable centre_y
    variable lines
    variable risers
    variable riser
    variable spans
    variable x_in
    variable x_ip
    variable x_n
    variable x_p
    variable y_gate
    variable y_vss
    variable y_vdd
    variable y_boost
    variable y_hold
    variable tracks
    global bank_w bank_h bank_pins
    load ring
    set P $pitch
    set yc $centre_y
    set top $stage_h

    # columns: bias block, risers, then the stage slots
    box values 0 0 0 0
    getcell ring_bias child 0 0 parent 0i 0i
    identify xbias_block
    set X0 [expr {[dict get $riser [lindex $risers end]] + 1.4}]

    # Slots from the left hold stages 0, 1, 3 and 2, so that the hop from
    # stage 3 to stage 0 spans two slots like the hop from stage 1 to stage 2.
    foreach stage {0 1 3 2} slot {0 1 2 3} {
        set left($stage) [expr {$X0 + $slot * $P}]
        box values 0 0 0 0
        getcell ring_stage child 0 0 parent [units $left($stage)]i 0i
        identify xstage$stage
    }
    set row_end [expr {$X0 + 4 * $P}]

    # stage 0 lines out to their risers, on metal1, which the bias block leaves free here
    set xa [expr {$X0 + 0.45}]
    foreach {net dy} {ntail 0.0  inj 0.6  inj -0.6  hold 1.2
                      vctrl 5.75  vctrl -5.75  biasn 6.35  biasn -6.35
                      vfix 6.95  vfix -6.95  injb 7.55  injb -7.55} {
        set y [expr {$yc + $dy}]
        via1 $xa $y
        rect metal1 [expr {[dict get $riser $net] - 0.2}] [expr {$y - 0.115}] $xa [expr {$y + 0.115}]
        riser_via $net via1 $y
    }
    lassign [dict get $bank_pins vss] layer x1 y1 x2 y2
    foreach {net y1 y2} [list vss [expr {$yc - $y_vss - 0.24}] [expr {$yc - $y_vss + 0.24}] \
                             vss [expr {$yc + $y_vss - 0.24}] [expr {$yc + $y_vss + 0.24}] \
                             vss $y1 $y2  vss [expr {$top - $y2}] [expr {$top - $y1}] \
                             vdd [expr {$yc - $y_vdd - 0.24}] [expr {$yc - $y_vdd + 0.24}] \
                             vdd [expr {$yc + $y_vdd - 0.24}] [expr {$yc + $y_vdd + 0.24}]] {
        rect metal1 [expr {[dict get $riser $net] - 0.2}] $y1 [expr {$X0 + 0.1}] $y2
        riser_via $net via1 [expr {($y1 + $y2) / 2.0}]
    }
    dict for {net ys} $spans {
        set xr [dict get $riser $net]
        rect metal2 [expr {$xr - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$xr + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # stages 1 to 3 hold the switch, the boost source and the hold device off
    foreach stage {1 2 3} {
        set x [expr {$left($stage) + 0.45}]
        rect metal1 [expr {$x - 0.15}] [expr {$yc - $y_vss}] [expr {$x + 0.15}] [expr {$yc + $y_vss}]
        foreach dy [list $y_boost -$y_boost $y_hold] {
            via1 $x [expr {$yc + $dy}]
        }
        foreach s {1 -1} {
            rect metal1 [expr {$x - 0.15}] [expr {$yc + $s * 7.55}] [expr {$x + 0.15}] [expr {$yc + $s * $y_vdd}]
            via1 $x [expr {$yc + $s * 7.55}]
        }
    }

    # ring wiring
    # Every output rises on its own riser to its track, which runs to the next
    # stage and down to its input gate.
    set hops {
        p0 0 p 1 ip   n0 0 n 1 in
        p1 1 p 2 ip   n1 1 n 2 in
        p2 2 p 3 ip   n2 2 n 3 in
        p3 3 p 0 in   n3 3 n 0 ip
    }
    set out  [dict create p $x_p n $x_n]
    set gate [dict create ip [list $x_ip -$y_gate] in [list $x_in $y_gate]]
    foreach {net from o to i} $hops {
        set xo [expr {$left($from) + [dict get $out $o]}]
        lassign [dict get $gate $i] xg yg
        set xi [expr {$left($to) + $xg}]
        set sign [expr {[string index $net 0] eq "p" ? 1 : -1}]
        set yt [expr {$yc + $sign * [dict get $tracks p[string index $net 1]]}]
        set hop($net) [list $xo $xi $yt [expr {$yc + $yg}]]
    }
    variable wiring {}
    variable stretch
    foreach net {p0 p1 p2 p3 n0 n1 n2 n3} {
        lassign $hop($net) xo xi yt yg
        set x1 [tcl::mathfunc::min $xo $xi]
        set x2 [tcl::mathfunc::max $xo $xi]
        set extra [dict get $stretch p[string index $net 1]]
        if {$extra > 0} {
            set x2 [expr {$x2 + $extra}]
        } else {
            set x1 [expr {$x1 + $extra}]
        }
        rect metal4 [expr {$x1 - 0.2}] [expr {$yt - 0.15}] [expr {$x2 + 0.2}] [expr {$yt + 0.15}]
        via3 $xo $yt
        via3 $xi $yt
        rect metal3 [expr {$xi - 0.2}] [tcl::mathfunc::min $yt $yg] [expr {$xi + 0.2}] [tcl::mathfunc::max $yt $yg]
        dict set ports $net [list metal4 [expr {$x1 - 0.2}] [expr {$yt - 0.15}] [expr {$x1 + 0.4}] [expr {$yt + 0.15}]]
        lappend wiring [list $net [expr {$x2 - $x1}] [expr {abs($yt - $yg)}] $x2]
    }

    # band stripes of the two bank rows joined past the last stage
    # Each pin stripe ends in a pad widened away from the stripes still running,
    # so that the pads clear their neighbours.
    set x [expr {$row_end + 0.8}]
    foreach bit {0 1 2 3 4 5} {
        lassign [dict get $bank_pins band$bit] layer x1 y1 x2 y2
        foreach {a b pa pb} [list $y1 $y2 $y1 [expr {$y1 + 0.4}] \
                                 [expr {$top - $y2}] [expr {$top - $y1}] [expr {$top - $y1 - 0.4}] [expr {$top - $y1}]] {
            rect metal2 [expr {$row_end - 0.01}] $a [expr {$x + 0.2}] $b
            rect metal2 [expr {$x - 0.2}] $pa [expr {$x + 0.2}] $pb
            contact via2 [expr {$x - 0.14}] [expr {($pa + $pb) / 2.0 - 0.14}] [expr {$x + 0.14}] [expr {($pa + $pb) / 2.0 + 0.14}]
            square metal3 $x [expr {($pa + $pb) / 2.0}] 0.4
        }
        rect metal3 [expr {$x - 0.15}] [expr {$y1 + 0.2}] [expr {$x + 0.15}] [expr {$top - $y1 - 0.2}]
        dict set ports band$bit [list metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 0.4}]]
        set x [expr {$x + 0.8}]
    }
    set width [expr {$x + 0.4}]
    foreach item $wiring {
        set width [expr {max($width, [lindex $item 3] + 0.4)}]
    }
    flush

    # ports, in the order of the subcircuit
    foreach {net channel} {vctrl gatep  biasn gatep  inj gatep  en gatep  ib gaten} {
        set y [dict get $lines $channel $net]
        dict set ports $net [list metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]]
    }
    dict set ports vdd [list metal1 [expr {$row_end - 0.6}] [expr {$yc + $y_vdd - 0.24}] $row_end [expr {$yc + $y_vdd + 0.24}]]
    dict set ports vss [list metal1 [expr {$row_end - 0.6}] [expr {$yc + $y_vss - 0.24}] $row_end [expr {$yc + $y_vss + 0.24}]]
    foreach net {vctrl biasn band0 band1 band2 band3 band4 band5 inj en ib
                 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss} {
        label_port $net {*}[dict get $ports $net]
    }
    select top cell
    variable block [list $width [expr {[lindex [box size] 1] / 200.0}]]
}

# ==============================================================================
# Build
# ==============================================================================

drc off
load ring_bank
draw_ring_bank

# every box below is given in internal units of 5 nm
units internal
ring::core_plan
set ring::pitch [expr {max($bank_w, $ring::core_w)}]
ring::draw_core
ring::draw_stage
ring::bias_plan
ring::draw_bias
ring::draw_top

foreach item $ring::wiring {
    lassign $item net run drop
    puts [format "ring net %-3s  track %6.2f um  drop to the gate %5.2f um" $net $run $drop]
}
puts [format "block %.2f x %.2f um" {*}$ring::block]

load ring
file mkdir build/layout
gds write build/layout/ring.gds
quit -noprompt
