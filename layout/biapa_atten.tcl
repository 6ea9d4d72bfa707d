# ==============================================================================
# biapa_atten.tcl: layout of the three-cell gain step
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

# vias from metal1 up to the given metal, centred on x y
proc stack {x y top {half 0.14}} {
    set cuts [lrange {via1 via2 via3} 0 [expr {[string index $top end] - 2}]]
    foreach cut $cuts {
        set size [dict get [list via1 [expr {min($half, 0.13)}] via2 $half \
            via3 [expr {max($half, 0.16)}]] $cut]
        via $cut [expr {$x - $size}] [expr {$y - $size}] \
            [expr {$x + $size}] [expr {$y + $size}]
    }
    if {$top eq "metal4"} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    }
}

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------

# One generated nfet at xc yc, finger width w. Even source/drain stripes join
# a metal2 band in the lower half, odd stripes a metal2 and metal3 band in
# the upper half. Below 0.26 um the generator contacts alternate gates at the
# top and the others at the bottom, without joining them, so both rows run
# out over the ring's left side (no metal1 there) to a gate column, which is
# taken up to metal3 past the ring at the side given (below or above).
proc rf_switch {name def nf w xc yc side} {
    place $def $name $xc $yc
    set pitch 0.48
    set fb [half_width $def]
    set half [expr {$nf / 2.0}]
    set first [expr {$xc - $half * $pitch}]
    set last [expr {$xc + $half * $pitch}]
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]

    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$first + $j * $pitch}]
        if {$j % 2 == 0} {
            via via1 [expr {$x - 0.13}] [expr {$bottom + 0.26}] \
                [expr {$x + 0.13}] [expr {$yc - 0.36}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$yc + 0.36}] \
                [expr {$x + 0.13}] [expr {$top - 0.26}]
            via via2 [expr {$x - 0.14}] [expr {$yc + 0.36}] \
                [expr {$x + 0.14}] [expr {$top - 0.26}]
        }
    }
    rect metal2 [expr {$first - 0.16}] [expr {$bottom + 0.2}] \
        [expr {$last + 0.16}] [expr {$yc - 0.3}]
    set odd [expr {$first + ($nf % 2 ? $nf : $nf - 1) * $pitch}]
    rect metal2 [expr {$first + $pitch - 0.185}] [expr {$yc + 0.315}] \
        [expr {$odd + 0.185}] [expr {$top - 0.215}]
    rect metal3 [expr {$first + $pitch - 0.165}] [expr {$yc + 0.335}] \
        [expr {$odd + 0.165}] [expr {$top - 0.235}]

    set column [expr {$xc - $fb - 0.55}]
    set bar_end [expr {$last - 0.5 * $pitch + 0.145}]
    rect metal1 [expr {$column - 0.2}] [expr {$top + 0.16}] $bar_end [expr {$top + 0.48}]
    rect metal1 [expr {$column - 0.2}] [expr {$bottom - 0.48}] $bar_end [expr {$bottom - 0.16}]
    set ring [expr {$w / 2.0 + 0.785}]
    if {$side eq "below"} {
        set tap [expr {$yc - $ring - 0.7}]
        rect metal1 [expr {$column - 0.2}] [expr {$tap - 0.2}] \
            [expr {$column + 0.2}] [expr {$top + 0.48}]
    } else {
        set tap [expr {$yc + $ring + 0.7}]
        rect metal1 [expr {$column - 0.2}] [expr {$bottom - 0.48}] \
            [expr {$column + 0.2}] [expr {$tap + 0.2}]
    }
    stack $column $tap metal3
    return [dict create column $column tap $tap first $first last $last \
        ring [expr {$xc + $fb}] top $top bottom $bottom]
}

# ------------------------------------------------------------------------------
# Resistor cell
# ------------------------------------------------------------------------------

proc unit_centre {x0 i} {
    return [expr {$x0 + 1.565 + 2.21 * $i}]
}

# pad of unit i on side top or bottom, as x0 y0 x1 y1
proc pad {x0 i side} {
    set cx [unit_centre $x0 $i]
    if {$side eq "top"} {
        return [list [expr {$cx - 0.95}] 1.925 [expr {$cx + 0.95}] 4.03]
    }
    return [list [expr {$cx - 0.95}] -4.03 [expr {$cx + 0.95}] -1.925]
}

proc other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# metal1 across the pads of units i and k on one side
proc link {x0 i k side} {
    lassign [pad $x0 $i $side] a y0 - y1
    lassign [pad $x0 $k $side] - - b -
    rect metal1 $a $y0 $b $y1
}

# vias from the pad to the cell's bar: metal4 on top, metal3 below
proc tap_bar {x0 i side} {
    lassign [pad $x0 $i $side] a y0 b y1
    set cuts [expr {$side eq "top" ? {via1 via2 via3} : {via1 via2}}]
    foreach cut $cuts {
        via $cut [expr {$a + 0.2}] [expr {$y0 + 0.2}] [expr {$b - 0.2}] [expr {$y1 - 0.2}]
    }
}

# One row of unit resistors: dummy, input arm, series arm, output arm, dummy.
# The input arm hangs from the unit next to the series arm, on the side of
# the cell's input, and its units alternate ends in series. The output arm
# is its mirror image. The input side's pads join a metal4 bar on top or a
# metal3 bar below, the output side's the other one.
proc resistor_cell {name def x0 parallel arm input_side} {
    set units [expr {2 + 2 * $arm + $parallel}]
    set fb [half_width $def]
    place $def $name [expr {$x0 + $fb}] 0
    set output_side [other $input_side]

    # dummies shorted to the ring, which is tapped to the substrate
    foreach i [list 0 [expr {$units - 1}]] {
        set cx [unit_centre $x0 $i]
        rect metal1 [expr {$cx - 0.95}] 3.9 [expr {$cx + 0.95}] 4.6
        rect metal1 [expr {$cx - 0.95}] -4.6 [expr {$cx + 0.95}] -3.9
    }

    # series arm
    set p0 [expr {1 + $arm}]
    set p1 [expr {$p0 + $parallel - 1}]
    for {set i $p0} {$i <= $p1} {incr i} {
        tap_bar $x0 $i top
        tap_bar $x0 $i bottom
    }

    # input arm, from unit p0 - 1 outwards
    set side $input_side
    set a1 [expr {$p0 - 1}]
    tap_bar $x0 $a1 $side
    for {set k 1} {$k < $arm} {incr k} {
        set side [other $side]
        link $x0 [expr {$a1 - $k}] [expr {$a1 - $k + 1}] $side
    }
    set in_leg [list [expr {$a1 - $arm + 1}] [other $side]]

    # output arm, from unit p1 + 1 outwards
    set side $output_side
    set b1 [expr {$p1 + 1}]
    tap_bar $x0 $b1 $side
    for {set k 1} {$k < $arm} {incr k} {
        set side [other $side]
        link $x0 [expr {$b1 + $k - 1}] [expr {$b1 + $k}] $side
    }
    set out_leg [list [expr {$b1 + $arm - 1}] [other $side]]

    # bars over the tapped pads
    foreach side {top bottom} layer {metal4 metal3} {
        set from [expr {$input_side eq $side ? $a1 : $p0}]
        set to [expr {$input_side eq $side ? $p1 : $b1}]
        lassign [pad $x0 $from $side] a y0 - y1
        lassign [pad $x0 $to $side] - - b -
        rect $layer $a [expr {$y0 + 0.075}] $b [expr {$y1 - 0.075}]
        dict set bars $side [list $a $b]
    }
    return [dict create units $units p0 $p0 p1 $p1 a1 $a1 b1 $b1 \
        in_leg $in_leg out_leg $out_leg bars $bars]
}

# metal2 from an arm's last pad down into the shunt switch's upper band
proc leg {x0 leg_unit switch_info} {
    lassign $leg_unit i side
    set cx [unit_centre $x0 $i]
    lassign [pad $x0 $i $side] - y0 - y1
    via via1 [expr {$cx - 0.4}] [expr {$y0 + 0.2}] [expr {$cx + 0.4}] [expr {$y1 - 0.2}]
    set top [dict get $switch_info top]
    rect metal2 [expr {$cx - 0.4}] [expr {$top - 1.2}] [expr {$cx + 0.4}] [expr {$y1 - 0.2}]
    set first [dict get $switch_info first]
    set last [dict get $switch_info last]
    set a [expr {min($cx - 0.4, $first + 0.3)}]
    set b [expr {max($cx + 0.4, $last - 0.3)}]
    rect metal2 $a [expr {$top - 1.2}] $b [expr {$top - 0.215}]
}

# shunt switch source to its ring, which is on vss
proc ground {switch_info yc} {
    set ring [dict get $switch_info ring]
    set last [dict get $switch_info last]
    set bottom [dict get $switch_info bottom]
    via via1 [expr {$ring - 0.13}] [expr {$bottom + 0.3}] [expr {$ring + 0.13}] [expr {$yc - 0.4}]
    rect metal2 [expr {$last - 0.16}] [expr {$bottom + 0.2}] [expr {$ring + 0.16}] [expr {$yc - 0.3}]
}

# ------------------------------------------------------------------------------
# Attenuator
# ------------------------------------------------------------------------------

proc atten {} {
    load biapa_atten

    set gap 1.0
    set y_switch -16.5
    set y_track -29.1
    set track_pitch 0.8
    set y_bank -39.1
    set y_thru -56.0
    set bank_x 54.6
    set thru_x 48.0

    set cell0 [generate sky130_fd_pr__res_generic_po w 2 l 3.8 nx 17 \
        guard 1 viagt 100 viagb 100]
    set cell12 [generate sky130_fd_pr__res_generic_po w 2 l 3.8 nx 11 \
        guard 1 viagt 100 viagb 100]
    set bypass [generate sky130_fd_pr__nfet_01v8 w 20 l 0.15 nf 6 guard 1 viagr 100]
    set shunt [generate sky130_fd_pr__nfet_01v8 w 12.5 l 0.15 nf 2 guard 1 viagr 100]
    set thru [generate sky130_fd_pr__nfet_01v8 w 20 l 0.15 nf 14 guard 1 viagr 100]
    set feeds [generate sky130_fd_pr__res_high_po_0p69 l 60 nx 7 guard 1]
    set pfet [generate sky130_fd_pr__pfet_01v8_hvt w 2 l 0.35 nf 1 guard 1 viagt 100]
    set nfet [generate sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 viagb 100]

    set x0 0.0
    set x1 [expr {$x0 + 2 * [half_width $cell0] + $gap}]
    set x2 [expr {$x1 + 2 * [half_width $cell12] + $gap}]

    # resistor cells, the middle one flipped so that node1 runs along the
    # bottom and node2 along the top without crossing
    set r0 [resistor_cell RA0 $cell0 $x0 9 3 top]
    set r1 [resistor_cell RA1 $cell12 $x1 5 2 bottom]
    set r2 [resistor_cell RA2 $cell12 $x2 5 2 top]

    # node1 and node2 between the cells
    lassign [dict get $r0 bars bottom] - a
    lassign [dict get $r1 bars bottom] b -
    rect metal3 [expr {$a - 0.5}] -3.4 [expr {$b + 0.5}] -2.6
    lassign [dict get $r1 bars top] - a
    lassign [dict get $r2 bars top] b -
    rect metal4 [expr {$a - 0.5}] 2.6 [expr {$b + 0.5}] 3.4

    # switches of each cell: shunt, bypass, shunt
    set gates {}
    set mids {}
    set shunt_rings {}
    foreach r [list $r0 $r1 $r2] x [list $x0 $x1 $x2] k {0 1 2} {
        set bypass_half [half_width $bypass]
        set shunt_half [half_width $shunt]
        set p_mid [expr {([unit_centre $x [dict get $r p0]] + [unit_centre $x [dict get $r p1]]) / 2}]
        set left_leg [unit_centre $x [lindex [dict get $r in_leg] 0]]
        set right_leg [unit_centre $x [lindex [dict get $r out_leg] 0]]
        set bypass_left [expr {$p_mid - $bypass_half - 0.75}]
        set left_x [expr {min($left_leg, $bypass_left - 0.5 - $shunt_half)}]
        set right_x [expr {max($right_leg, $p_mid + $bypass_half + 0.5 + 0.75 + $shunt_half)}]

        set left [rf_switch MS${k}A $shunt 2 12.5 $left_x $y_switch below]
        set mid [rf_switch MB$k $bypass 6 20 $p_mid $y_switch below]
        set right [rf_switch MS${k}B $shunt 2 12.5 $right_x $y_switch below]
        leg $x [dict get $r in_leg] $left
        leg $x [dict get $r out_leg] $right
        ground $left $y_switch
        ground $right $y_switch
        lappend shunt_rings [dict get $left ring] [dict get $right ring]
        lappend gates [list [dict get $left column] [dict get $left tap] \
            [dict get $right column] [dict get $right tap]]
        lappend gates [list [dict get $mid column] [dict get $mid tap]]
        if {$k == 0} {lappend gates thru}
        lappend mids $p_mid

        # bottom bar down into the bypass upper band, top bar down the right
        # half to its lower band, leaving the left half for the out strap
        set sx [expr {$p_mid + 0.7}]
        set low [expr {[dict get $mid bottom] + 0.6}]
        rect metal3 [expr {$p_mid - 1.1}] [expr {$y_switch + 0.4}] [expr {$p_mid + 1.1}] -2.1
        rect metal4 [expr {$sx - 0.5}] [expr {$low - 0.1}] [expr {$sx + 0.5}] 3.8
        via via3 [expr {$sx - 0.3}] $low [expr {$sx + 0.3}] [expr {$y_switch - 0.6}]
        via via2 [expr {$sx - 0.3}] $low [expr {$sx + 0.3}] [expr {$y_switch - 0.6}]
    }

    # thru switch, in along its lower band and out along its upper band
    set thru_info [rf_switch MT $thru 14 20 $thru_x $y_thru above]
    set first [dict get $thru_info first]
    set last [dict get $thru_info last]
    set in_x [expr {[lindex $mids 0] + 0.7}]
    set out_x [expr {[lindex $mids 2] - 0.7}]
    rect metal4 [expr {$in_x - 0.5}] [expr {$y_thru - 1.6}] [expr {$in_x + 0.5}] [expr {$y_switch - 1.0}]
    rect metal4 [expr {$in_x - 0.5}] [expr {$y_thru - 1.6}] [expr {$last + 0.2}] [expr {$y_thru - 0.5}]
    via via3 [expr {$out_x - 0.3}] [expr {$y_switch + 0.6}] [expr {$out_x + 0.3}] [expr {$y_switch + 1.5}]
    rect metal4 [expr {$out_x - 0.5}] [expr {$y_thru + 0.5}] [expr {$out_x + 0.5}] [expr {$y_switch + 1.6}]
    rect metal4 [expr {$first - 0.2}] [expr {$y_thru + 0.5}] [expr {$out_x + 0.5}] [expr {$y_thru + 1.6}]
    for {set x [expr {$first + 1.2}]} {$x < $last - 0.5} {set x [expr {$x + 1.92}]} {
        via via3 [expr {$x - 0.3}] [expr {$y_thru + 0.6}] [expr {$x + 0.3}] [expr {$y_thru + 1.5}]
        set xl [expr {$x + 1.92}]
        if {$xl < $last - 0.5} {
            via via3 [expr {$xl - 0.3}] [expr {$y_thru - 1.5}] [expr {$xl + 0.3}] [expr {$y_thru - 0.6}]
            via via2 [expr {$xl - 0.3}] [expr {$y_thru - 1.5}] [expr {$xl + 0.3}] [expr {$y_thru - 0.6}]
        }
    }

    # gate feeds, one strip each, gate end on the right and control end on
    # the left, in the order of the gates list
    place $feeds RF $bank_x $y_bank 90
    set strips {}
    for {set r 0} {$r < 7} {incr r} {
        lappend strips [expr {$y_bank + (3 - $r) * 1.17}]
    }

    # gate tracks, metal2, with metal3 drops from the gate columns
    for {set r 0} {$r < 7} {incr r} {
        set y_t [expr {$y_track - $r * $track_pitch}]
        set y_s [lindex $strips $r]
        set fan [expr {$bank_x + 33.2 + 0.75 * $r}]
        set entry [lindex $gates $r]
        if {$entry eq "thru"} {
            set entry [list [dict get $thru_info column] [dict get $thru_info tap]]
        }
        set xs {}
        foreach {column tap} $entry {
            lappend xs $column
            rect metal3 [expr {$column - 0.165}] [expr {min($tap, $y_t) - 0.165}] \
                [expr {$column + 0.165}] [expr {max($tap, $y_t) + 0.165}]
            via via2 [expr {$column - 0.14}] [expr {$y_t - 0.14}] [expr {$column + 0.14}] [expr {$y_t + 0.14}]
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] [expr {$y_t - 0.15}] \
            [expr {$fan + 0.185}] [expr {$y_t + 0.15}]
        via via2 [expr {$fan - 0.14}] [expr {$y_t - 0.14}] [expr {$fan + 0.14}] [expr {$y_t + 0.14}]
        rect metal3 [expr {$fan - 0.165}] [expr {$y_s - 0.165}] [expr {$fan + 0.165}] [expr {$y_t + 0.165}]
        rect metal1 [expr {$bank_x + 31.8}] [expr {$y_s - 0.16}] [expr {$fan + 0.16}] [expr {$y_s + 0.16}]
        stack $fan $y_s metal3
    }

    # inverters, pfet above nfet, their wells merged
    set y_p [expr {$y_bank + 2.2}]
    set y_n [expr {$y_p - 4.465}]
    set y_g [expr {($y_p - 1.205 + $y_n + 0.66) / 2}]
    set inverters {}
    foreach k {0 1 2} {
        set xi [expr {4.0 + 3.5 * $k}]
        place $pfet MP$k $xi $y_p
        place $nfet MN$k $xi $y_n
        rect metal1 [expr {$xi - 0.145}] [expr {$y_n + 0.66}] [expr {$xi + 0.145}] [expr {$y_p - 1.205}]
        via via1 [expr {$xi - 0.13}] [expr {$y_g - 0.13}] [expr {$xi + 0.13}] [expr {$y_g + 0.13}]
        rect metal2 [expr {$xi - 0.9}] [expr {$y_g - 0.15}] $xi [expr {$y_g + 0.15}]
        rect metal1 [expr {$xi - 0.155}] [expr {$y_p + 1.205}] [expr {$xi + 0.155}] [expr {$y_p + 1.5}]
        rect metal1 [expr {$xi - 0.145}] [expr {$y_n - 0.96}] [expr {$xi + 0.145}] [expr {$y_n - 0.66}]
        via via1 [expr {$xi + 0.19}] [expr {$y_p + 0.55}] [expr {$xi + 0.45}] [expr {$y_p + 0.81}]
        via via1 [expr {$xi + 0.09}] [expr {$y_n - 0.33}] [expr {$xi + 0.35}] [expr {$y_n - 0.07}]
        rect metal2 [expr {$xi + 0.16}] [expr {$y_p + 0.53}] [expr {$xi + 0.95}] [expr {$y_p + 0.83}]
        rect metal2 [expr {$xi + 0.06}] [expr {$y_n - 0.35}] [expr {$xi + 0.95}] [expr {$y_n - 0.05}]

        # sources round the gate contacts to the rings
        rect metal1 [expr {$xi - 0.6}] [expr {$y_p + 0.7}] [expr {$xi - 0.205}] [expr {$y_p + 1.0}]
        rect metal1 [expr {$xi - 0.6}] [expr {$y_p + 0.7}] [expr {$xi - 0.4}] [expr {$y_p + 1.915}]
        rect metal1 [expr {$xi - 0.55}] [expr {$y_n - 0.5}] [expr {$xi - 0.105}] [expr {$y_n - 0.2}]
        rect metal1 [expr {$xi - 0.55}] [expr {$y_n - 1.37}] [expr {$xi - 0.35}] [expr {$y_n - 0.2}]
        lappend inverters [expr {$xi - 0.75}] [expr {$xi + 0.8}]
    }
    rect nwell 2.845 [expr {$y_p - 2.095}] 12.155 [expr {$y_p + 2.095}]
    rect metal1 3.2 [expr {$y_p + 1.745}] 11.8 [expr {$y_p + 1.915}]
    rect metal1 0.74 [expr {$y_n - 1.37}] 11.8 [expr {$y_n - 1.2}]

    # vss bus on metal4 below the switches, stepping down to metal3 under
    # the in and out straps
    set y_vss [expr {$y_switch - 11.9}]
    set jumps [list $in_x $out_x]
    set ends [list 0.5]
    foreach x $jumps {
        lappend ends [expr {$x - 0.85}] [expr {$x + 0.85}]
    }
    lappend ends [expr {$x2 + 2 * [half_width $cell12]}]
    foreach {a b} $ends {
        rect metal4 $a [expr {$y_vss - 0.3}] $b [expr {$y_vss + 0.3}]
    }
    foreach x $jumps {
        rect metal3 [expr {$x - 1.2}] [expr {$y_vss - 0.2}] [expr {$x + 1.2}] [expr {$y_vss + 0.2}]
        foreach dx {-1.0 1.0} {
            via via3 [expr {$x + $dx - 0.16}] [expr {$y_vss - 0.16}] \
                [expr {$x + $dx + 0.16}] [expr {$y_vss + 0.16}]
        }
    }
    foreach ring $shunt_rings {
        stack $ring [expr {$y_switch - 2.0}] metal4
        rect metal4 [expr {$ring - 0.165}] [expr {$y_vss - 0.3}] \
            [expr {$ring + 0.165}] [expr {$y_switch - 1.835}]
    }
    stack 0.9 [expr {$y_n - 1.285}] metal4
    rect metal4 0.6 [expr {$y_n - 1.285}] 1.2 $y_vss

    # control ends, metal3 from each strip to its inverter's input or output
    set columns {}
    foreach r {0 1 2 3 4 5 6} column [list 0 1 1 2 3 4 5] {
        set x [lindex $inverters $column]
        set y_s [lindex $strips $r]
        set fan [expr {$bank_x - 33.2 - 0.75 * $r}]
        rect metal1 [expr {$fan - 0.16}] [expr {$y_s - 0.16}] [expr {$bank_x - 31.8}] [expr {$y_s + 0.16}]
        stack $fan $y_s metal3
        rect metal3 [expr {$x - 0.165}] [expr {$y_s - 0.165}] [expr {$fan + 0.165}] [expr {$y_s + 0.165}]
        via via2 [expr {$x - 0.14}] [expr {$y_s - 0.14}] [expr {$x + 0.14}] [expr {$y_s + 0.14}]
        dict lappend columns $column $y_s
    }
    foreach column {0 1 2 3 4 5} {
        set x [lindex $inverters $column]
        set ys [dict get $columns $column]
        if {$column % 2} {
            lappend ys [expr {$y_n - 0.35}] [expr {$y_p + 0.83}]
        } else {
            lappend ys [expr {$y_g - 0.15}] [expr {$y_g + 0.15}]
        }
        rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
    }

    # ports
    label_port in metal4 [unit_centre $x0 [dict get $r0 a1]] 3.0
    label_port out metal3 [unit_centre $x2 [dict get $r2 b1]] -3.0
    foreach k {0 1 2} {
        label_port att$k metal2 [lindex $inverters [expr {2 * $k}]] $y_g
    }
    label_port vdd metal1 5.75 [expr {$y_p + 1.83}]
    label_port vss metal1 5.75 [expr {$y_n - 1.285}]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

draw biapa_atten.tcl {
    atten
}
