# ==============================================================================
# biapa_pairs.tcl: layout of the driver and power pairs
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Every shape of the gp and dp side is painted again turned by 180 degrees
# about the centre, where it becomes the matching shape of the gn and dn side.
proc both {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]
}

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

# One row of tapped units, dummy, A B A B ... A B, dummy, with the two Cn
# outside its ends. A units are M1 (gp, dp), B units M2 (gn, dn). Heights
# are fixed by the 4 um finger, so both pairs share them.
#
#   y  3.20 .. 3.70   outer gate bus, metal3 (gp above, gn below)
#      2.65 .. 3.02   inner gate bus, metal2 (gn above, gp below)
#      2.16 .. 2.48   gate contact bar, metal1
#      0.60 .. 1.80   drain band, metal3 and metal4 (dp above, dn below)
#     -0.40 .. 0.40   source strap to the tap ring, metal2
proc pair {cell length fingers units side} {
    load $cell
    set pitch 0.48

    set unit [generate sky130_fd_pr__nfet_01v8 w 4 l $length nf $fingers \
        guard 1 viagl 50 viagr 50]
    set dummy [generate sky130_fd_pr__nfet_01v8 w 4 l $length nf 2 \
        guard 1 viagl 50 viagr 50]
    set cap [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]

    lassign [cellname property $unit FIXED_BBOX] ux0 - ux1
    lassign [cellname property $dummy FIXED_BBOX] dx0 - dx1
    set unit_width [expr {$ux1 - $ux0}]
    set dummy_width [expr {$dx1 - $dx0}]
    if {abs($unit_width - $dummy_width - ($fingers - 2) * $pitch) > 0.001} {
        error "$cell: the finger pitch is not $pitch um"
    }

    # the guard rings of neighbouring units overlap exactly
    set left [expr {-($dummy_width + $units * $unit_width)}]
    set centres {}
    for {set k 0} {$k < 2 * $units} {incr k} {
        lappend centres [expr {$left + $dummy_width + ($k + 0.5) * $unit_width}]
    }
    set dummy_centre [expr {$left + $dummy_width / 2}]

    # devices
    place $dummy DL $dummy_centre 0
    place $dummy DR [expr {-$dummy_centre}] 0
    set a_centres {}
    for {set k 0} {$k < 2 * $units} {incr k} {
        set x [lindex $centres $k]
        if {$k % 2} {
            place $unit B[expr {$k / 2 + 1}] $x 0
        } else {
            place $unit A[expr {$k / 2 + 1}] $x 0
            lappend a_centres $x
        }
    }

    # dummies tied to vss
    foreach x [list $left [expr {$dummy_centre - $pitch}] $dummy_centre \
            [expr {$dummy_centre + $pitch}]] {
        via via1 [expr {$x - 0.13}] -0.37 [expr {$x + 0.13}] 0.37 both
    }
    both metal1 [expr {$dummy_centre + 0.095}] 2.16 [expr {$dummy_centre + 0.385}] 2.48
    both locali [expr {$dummy_centre + 0.155}] 2.19 [expr {$dummy_centre + 0.325}] 2.75
    both metal1 [expr {$dummy_centre - 0.385}] -2.48 [expr {$dummy_centre - 0.095}] -2.16
    both locali [expr {$dummy_centre - 0.325}] -2.75 [expr {$dummy_centre - 0.155}] -2.19

    # source strap
    both metal2 [expr {$left - 0.16}] -0.4 [expr {-$left + 0.16}] 0.4

    set half [expr {$fingers / 2}]
    set bar [expr {($half - 1) * $pitch + 0.145}]
    foreach x $a_centres {
        foreach ring [list [expr {$x - $unit_width / 2}] [expr {$x + $unit_width / 2}]] {
            via via1 [expr {$ring - 0.13}] -0.37 [expr {$ring + 0.13}] 0.37 both
        }

        for {set j 0} {$j <= $fingers} {incr j} {
            set stripe [expr {$x + ($j - $half) * $pitch}]
            if {$j % 2 == 0} {
                via via1 [expr {$stripe - 0.13}] -0.37 [expr {$stripe + 0.13}] 0.37 both
                if {$j > 0 && $j < $fingers} {
                    via via3 [expr {$stripe - 0.16}] 0.7 [expr {$stripe + 0.16}] 1.7 both
                    if {$x != [lindex $centres 0]} {
                        via via3 [expr {$stripe - 0.16}] -1.7 [expr {$stripe + 0.16}] -0.7 both
                    }
                }
            } else {
                via via1 [expr {$stripe - 0.13}] 0.66 [expr {$stripe + 0.13}] 1.74 both
                via via2 [expr {$stripe - 0.14}] 0.645 [expr {$stripe + 0.14}] 1.755 both
            }
        }

        # Below 0.26 um the generator contacts alternate gates at the top and
        # the others at the bottom, without joining them, so both rows are wired.

        # gate, top row up to the outer bus
        set gate [expr {$x + 0.24}]
        both metal1 [expr {$gate - $bar}] 2.16 [expr {$gate + $bar}] 2.48
        via via1 [expr {$gate - 0.13}] 2.19 [expr {$gate + 0.13}] 2.45 both
        via via2 [expr {$gate - 0.14}] 2.18 [expr {$gate + 0.14}] 2.46 both
        both metal3 [expr {$gate - 0.2}] 2.155 [expr {$gate + 0.2}] 3.7

        # gate, bottom row down to the inner bus
        set gate [expr {$x - 0.24}]
        both metal1 [expr {$gate - $bar}] -2.48 [expr {$gate + $bar}] -2.16
        via via1 [expr {$gate - 0.13}] -2.45 [expr {$gate + 0.13}] -2.19 both
        both metal2 [expr {$gate - 0.16}] -3.02 [expr {$gate + 0.16}] -2.16
    }

    # gate buses, joined at the far end by the connector
    set first [lindex $a_centres 0]
    set last [lindex $a_centres end]
    both metal3 [expr {$first + 0.04}] 3.2 [expr {-$left + 0.9}] 3.7
    both metal2 [expr {$first - 0.4}] -3.02 [expr {-$left + 0.835}] -2.65
    both metal3 [expr {$left - 0.9}] -3.7 [expr {$left - 0.4}] 3.02
    via via2 [expr {$left - 0.79}] 2.695 [expr {$left - 0.51}] 2.975 both

    # drain band
    set first_drain [expr {$first - ($half - 1) * $pitch}]
    set last_drain [expr {$last + ($half - 1) * $pitch}]
    both metal3 [expr {$first_drain - 0.2}] 0.6 [expr {$last_drain + 0.2}] 1.8

    # Cn outside each end, mirror images of each other. Magic keeps every
    # metal3 edge but the plate's own outline 1.34 um from the MIM (capm.11),
    # so the plate runs on at full height to the connector, and only metal4
    # reaches the top plate. The generator leaves 0.2 um of plate around it.
    place $cap C1 0 0 h
    lassign [box values] - - plate_edge plate_top
    select cell C1
    delete
    set shift [expr {$left - 2.09 - $plate_edge}]
    place $cap C1 $shift 0 h
    place $cap C2 [expr {-$shift}] 0
    both metal3 [expr {$left - 2.19}] [expr {-$plate_top}] [expr {$left - 0.9}] $plate_top
    both metal4 $shift 0.6 [expr {$last_drain + 0.2}] 1.8

    # ports
    label_port gp metal3 0 3.45
    label_port gn metal3 0 -3.45
    label_port dp metal4 $first_drain 1.2
    label_port dn metal4 [expr {-$first_drain}] -1.2
    label_port vss metal2 $first_drain 0
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

draw biapa_pairs.tcl {
    pair biapa_drv_pair 0.15 4 3 2.26
    pair biapa_pa_pair 0.18 8 5 4.35
}
