# ==============================================================================
# biapa_bias.tcl: layout of the replica-mirror bias generator
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

# vias centred on x y between two metals
proc stack {x y to {from metal1}} {
    set sizes {0.26 0.28 0.32}
    for {set n [string index $from end]} {$n < [string index $to end]} {incr n} {
        set half [expr {[lindex $sizes [expr {$n - 1}]] / 2}]
        via via$n [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }

    # a lone via pad is under the metal3 area rule
    if {[string index $from end] < 3 && [string index $to end] >= 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# via1 on a source or drain stripe of a short-gate cell, whose stripes
# are too close for square pads: the pads grow along the stripe only
proc stripe_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# straight wire between two points, ends covered
proc wire {layer x0 y0 x1 y1 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# ------------------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------------------

# One row of single-finger L = 1 units with abutted rings. Each entry of
# order names where a unit's drain goes: D for a dummy, G for the gate bus
# (diode), or one of the metal3 tracks, given by their offsets from the row.
# Sources sit on a metal2 strap at y +-0.4, and the gate bus is metal1 at
# bus above the row. Returns the unit centres.
proc mirror_row {def y bus order tracks} {
    set pitch [expr {2 * [half_width $def]}]
    set stripe 0.645
    set centres {}
    for {set k 0} {$k < [llength $order]} {incr k} {
        lappend centres [expr {($k + 0.5) * $pitch}]
    }
    set active {}
    foreach x $centres net $order {
        if {$net ne "D"} {lappend active $x}
    }

    # devices and their rings on the strap
    set k 0
    foreach x $centres net $order {
        place $def U[incr k]_$net $x $y
        via via1 [expr {$x - $pitch / 2 - 0.13}] [expr {$y - 0.37}] \
            [expr {$x - $pitch / 2 + 0.13}] [expr {$y + 0.37}]
        via via1 [expr {$x - $stripe - 0.13}] [expr {$y - 0.37}] \
            [expr {$x - $stripe + 0.13}] [expr {$y + 0.37}]
    }
    set right [expr {[lindex $centres end] + $pitch / 2}]
    via via1 [expr {$right - 0.13}] [expr {$y - 0.37}] \
        [expr {$right + 0.13}] [expr {$y + 0.37}]
    rect metal2 -0.16 [expr {$y - 0.4}] [expr {$right + 0.16}] [expr {$y + 0.4}]

    # gate bus over the active units
    set bus_y0 [expr {$y + $bus}]
    set bus_y1 [expr {$bus_y0 + 0.23}]
    rect metal1 [expr {[lindex $active 0] - 0.48}] $bus_y0 \
        [expr {[lindex $active end] + 0.48}] $bus_y1

    foreach x $centres net $order {
        set drain [expr {$x + $stripe}]
        switch -- $net {
            D {
                # dummy: gate on the ring, both diffusions on the strap
                rect locali [expr {$x - 0.085}] [expr {$bus_y0 + 0.1}] \
                    [expr {$x + 0.085}] [expr {$bus_y0 + 0.6}]
                via via1 [expr {$drain - 0.13}] [expr {$y - 0.37}] \
                    [expr {$drain + 0.13}] [expr {$y + 0.37}]
            }
            G {
                rect metal1 [expr {$drain - 0.115}] [expr {$bus_y0 - 0.25}] \
                    [expr {$drain + 0.115}] $bus_y1
            }
            default {
                set track [expr {$y + [dict get $tracks $net]}]
                stack $drain $track metal3
            }
        }
    }

    # drain tracks
    dict for {net offset} $tracks {
        set xs {}
        foreach x $centres name $order {
            if {$name eq $net} {lappend xs [expr {$x + $stripe}]}
        }
        wire metal3 [lindex $xs 0] [expr {$y + $offset}] \
            [lindex $xs end] [expr {$y + $offset}] 0.8
    }
    return $centres
}

# ------------------------------------------------------------------------------
# Replicas
# ------------------------------------------------------------------------------

# Dummy, device, dummy with abutted rings, all sources on the metal2 strap
# at y +-0.4 and the device's gates joined to its drain (diode). Dummies
# are copies of the device with gates tied to the ring.
proc replica {def name x0 y stripes gates} {
    set pitch [expr {2 * [half_width $def]}]
    set centres {}
    foreach k {0 1 2} {
        lappend centres [expr {$x0 + ($k + 0.5) * $pitch}]
    }
    place $def ${name}_DL [lindex $centres 0] $y
    place $def $name [lindex $centres 1] $y
    place $def ${name}_DR [lindex $centres 2] $y

    foreach x $centres role {dummy device dummy} {
        foreach ring [list [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}]] {
            via via1 [expr {$ring - 0.13}] [expr {$y - 0.37}] \
                [expr {$ring + 0.13}] [expr {$y + 0.37}]
        }
        foreach {offset kind} $stripes {
            if {$role eq "dummy" || $kind eq "s"} {
                stripe_via [expr {$x + $offset}] [expr {$y - 0.37}] [expr {$y + 0.37}]
            }
        }
        foreach {gx gy0 gy1 side} $gates {
            set gx [expr {$x + $gx}]
            if {$role eq "dummy"} {
                # the generator's lone gate pad is under the metal1 area rule
                if {$side > 0} {
                    rect metal1 [expr {$gx - 0.145}] [expr {$y + $gy0}] \
                        [expr {$gx + 0.145}] [expr {$y + $gy1 + 0.09}]
                    rect locali [expr {$gx - 0.085}] [expr {$y + $gy0 + 0.03}] \
                        [expr {$gx + 0.085}] [expr {$y + $gy1 + 0.35}]
                } else {
                    rect metal1 [expr {$gx - 0.145}] [expr {$y + $gy0 - 0.09}] \
                        [expr {$gx + 0.145}] [expr {$y + $gy1}]
                    rect locali [expr {$gx - 0.085}] [expr {$y + $gy0 - 0.35}] \
                        [expr {$gx + 0.085}] [expr {$y + $gy1 - 0.03}]
                }
            }
        }
    }
    rect metal2 [expr {$x0 - 0.16}] [expr {$y - 0.4}] \
        [expr {$x0 + 3 * $pitch + 0.16}] [expr {$y + 0.4}]
    return [lindex $centres 1]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc bias {} {
    load biapa_bias

    set punit [generate sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 guard 1 \
        topc 1 botc 0 viagl 50 viagr 50]
    set nunit [generate sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 1 \
        topc 1 botc 0 viagl 50 viagr 50]
    set finger [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 1 \
        topc 1 botc 0 viagl 50 viagr 50]
    set pa [generate sky130_fd_pr__nfet_01v8 w 4 l 0.18 nf 2 guard 1 \
        viagl 50 viagr 50]
    set small [generate sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 \
        topc 1 botc 0 viagl 50 viagr 50]
    set hvt [generate sky130_fd_pr__pfet_01v8_hvt w 2 l 0.35 nf 1 guard 1 \
        topc 1 botc 0 viagl 50 viagr 50]
    set res [generate sky130_fd_pr__res_high_po_0p69 l 10 viagl 50 viagr 50]

    # The pfet mirror is the lower row at y = 0 with M10 and M8 at its right
    # end, and every nfet and both resistors sit in the upper row at y = top.
    # Nets between the rows run on metal3 channels across and metal4 up and
    # down, which no device uses.
    set top 9.0

    # pfet mirror, A = M3 (diode), B = M4, C = M5, symmetric about the
    # middle A unit so that every ratio shares one centroid
    set order {D B B A B B C B B A B B C B B A B B A B B A B B C B B A B B C B B A B B D}
    set pmos_order [string map {A G B rep_drv C rep_pa} $order]
    set pcentres [mirror_row $punit 0 2.025 $pmos_order {rep_drv 1.1 rep_pa -1.5}]
    set pright [expr {[lindex $pcentres end] + 1.215}]

    # nfet mirror, M2 M1 M2 between dummies
    mirror_row $nunit $top 2.005 {D pmir G pmir D} {pmir 1.1}

    # channel tracks between the rows
    set t_pmir    3.4
    set t_rep_drv 4.2
    set t_rep_pa  5.0
    set t_pa_en   5.8
    set t_iref    12.4
    set t_pa_en_n 13.2

    # pmir from the pfet gate bus to the nfet row and to M10
    stack 6.0 2.185 metal4
    stack 6.0 [expr {$top + 1.1}] metal4 metal3
    wire metal4 6.0 2.185 6.0 [expr {$top + 1.1}]
    stack 6.0 $t_pmir metal4 metal3

    # iref from the nfet gate bus
    stack 8.0 [expr {$top + 2.165}] metal4
    wire metal4 8.0 [expr {$top + 2.165}] 8.0 $t_iref
    stack 8.0 $t_iref metal4 metal3

    # driver replica M6, one driver finger
    set x6 [replica $finger M6 13.5 $top {-0.22 s 0.22 d} {0 2.005 2.235 1}]
    rect metal1 [expr {$x6 + 0.105}] [expr {$top + 1.8}] \
        [expr {$x6 + 0.335}] [expr {$top + 2.235}]
    rect metal1 [expr {$x6 - 0.145}] [expr {$top + 2.005}] \
        [expr {$x6 + 0.335}] [expr {$top + 2.235}]
    set d6 [expr {$x6 + 0.22}]
    stack $d6 [expr {$top - 1.4}] metal4
    wire metal4 $d6 [expr {$top - 1.4}] $d6 $t_rep_drv
    stack $d6 $t_rep_drv metal4 metal3

    # power replica M7, two power fingers, gates contacted top and bottom
    set x7 [replica $pa M7 19.5 $top {-0.48 s 0 d 0.48 s} \
        {0.24 2.16 2.39 1 -0.24 -2.39 -2.16 -1}]
    rect metal1 [expr {$x7 - 0.115}] [expr {$top + 1.95}] \
        [expr {$x7 + 0.115}] [expr {$top + 2.39}]
    rect metal1 [expr {$x7 - 0.115}] [expr {$top - 2.39}] \
        [expr {$x7 + 0.115}] [expr {$top - 1.95}]
    stack $x7 [expr {$top - 1.3}] metal4
    wire metal4 $x7 [expr {$top - 1.3}] $x7 $t_rep_pa
    stack $x7 $t_rep_pa metal4 metal3

    # tap pull-downs M12 and M13
    foreach {name x net} {M12 28.0 vb_drv M13 31.0 vb_pa} {
        place $finger $name $x $top
        foreach ring [list [expr {$x - 0.79}] [expr {$x + 0.79}]] {
            via via1 [expr {$ring - 0.13}] [expr {$top - 0.37}] \
                [expr {$ring + 0.13}] [expr {$top + 0.37}]
        }
        via via1 [expr {$x + 0.09}] [expr {$top - 0.37}] \
            [expr {$x + 0.35}] [expr {$top + 0.37}]
        stack [expr {$x - 0.22}] [expr {$top + 1.1}] metal4
        stack $x [expr {$top + 2.165}] metal3
        wire metal3 $x [expr {$top + 2.165}] [expr {$x + 1.0}] [expr {$top + 2.165}]
        stack [expr {$x + 1.0}] [expr {$top + 2.165}] metal4 metal3
        wire metal4 [expr {$x + 1.0}] [expr {$top + 2.165}] [expr {$x + 1.0}] $t_pa_en_n
        stack [expr {$x + 1.0}] $t_pa_en_n metal4 metal3
    }

    # enable inverter pull-down M9 and reference clamp M11, sharing a ring
    set x9 34.0
    set x11 35.58
    place $small M9 $x9 $top
    place $small M11 $x11 $top
    via via1 [expr {$x9 - 0.92}] [expr {$top - 0.13}] \
        [expr {$x9 - 0.66}] [expr {$top + 0.13}]
    via via1 [expr {$x11 + 0.66}] [expr {$top - 0.13}] \
        [expr {$x11 + 0.92}] [expr {$top + 0.13}]
    rect metal1 [expr {$x9 + 0.105}] [expr {$top - 0.4}] \
        [expr {$x11 - 0.105}] [expr {$top - 0.2}]
    stack [expr {$x9 - 0.22}] [expr {$top - 0.2}] metal4
    stack [expr {$x11 + 0.22}] [expr {$top - 0.2}] metal4
    foreach {x jog} [list $x9 [expr {$x9 - 1.0}] $x11 [expr {$x11 + 1.02}]] {
        stack $x [expr {$top + 0.665}] metal3
        wire metal3 $x [expr {$top + 0.665}] $jog [expr {$top + 0.665}]
        stack $jog [expr {$top + 0.665}] metal4 metal3
    }
    wire metal4 [expr {$x9 - 0.22}] [expr {$top - 0.2}] [expr {$x9 - 0.22}] $t_pa_en_n
    stack [expr {$x9 - 0.22}] $t_pa_en_n metal4 metal3
    wire metal4 [expr {$x9 - 1.0}] [expr {$top + 0.665}] [expr {$x9 - 1.0}] $t_pa_en
    stack [expr {$x9 - 1.0}] $t_pa_en metal4 metal3
    wire metal4 [expr {$x11 + 0.22}] [expr {$top - 0.2}] [expr {$x11 + 0.22}] $t_iref
    stack [expr {$x11 + 0.22}] $t_iref metal4 metal3
    wire metal4 [expr {$x11 + 1.02}] [expr {$top + 0.665}] [expr {$x11 + 1.02}] $t_pa_en_n
    stack [expr {$x11 + 1.02}] $t_pa_en_n metal4 metal3

    # vss strap of the nfet row, replicas and pull-downs
    rect metal2 -0.16 [expr {$top - 0.4}] [expr {$x9 - 0.63}] [expr {$top + 0.4}]

    # feed resistors, rings abutted and tied to vss through M11's ring
    set r1 40.0
    set r2 [expr {$r1 + 1.82}]
    set ry [expr {$top + 4.2}]
    place $res R1 $r1 $ry
    place $res R2 $r2 $ry
    via via1 [expr {$r1 - 1.04}] [expr {$top + 0.87}] \
        [expr {$r1 - 0.78}] [expr {$top + 1.13}]
    wire metal2 [expr {$x11 + 0.79}] $top [expr {$r1 - 0.91}] $top 0.32
    wire metal2 [expr {$r1 - 0.91}] $top [expr {$r1 - 0.91}] [expr {$top + 1.0}] 0.32
    foreach {x tap} [list $r1 $t_rep_drv $r2 $t_rep_pa] {
        stack $x [expr {$ry - 6.0}] metal4
        wire metal4 $x [expr {$ry - 6.0}] $x $tap
        stack $x $tap metal4 metal3
    }

    # taps: R1 and R2 far ends to the pull-down drains
    set t_vb_drv [expr {$ry + 6.0}]
    set t_vb_pa  [expr {$ry + 5.2}]
    stack $r1 $t_vb_drv metal3
    wire metal3 27.78 $t_vb_drv $r1 $t_vb_drv
    stack 27.78 $t_vb_drv metal4 metal3
    wire metal4 27.78 [expr {$top + 1.1}] 27.78 $t_vb_drv
    stack $r2 $t_vb_pa metal3
    wire metal3 30.78 $t_vb_pa $r2 $t_vb_pa
    stack 30.78 $t_vb_pa metal4 metal3
    wire metal4 30.78 [expr {$top + 1.1}] 30.78 $t_vb_pa

    # enable inverter pull-up M8 and mirror clamp M10, hvt, sharing a ring
    set x10 [expr {$pright + 3.5}]
    set x8 [expr {$x10 + 1.78}]
    place $hvt M10 $x10 0
    place $hvt M8 $x8 0
    foreach ring [list [expr {$x10 - 0.89}] [expr {$x10 + 0.89}] [expr {$x8 + 0.89}]] {
        via via1 [expr {$ring - 0.13}] -0.37 [expr {$ring + 0.13}] 0.37
    }
    rect metal1 [expr {$x10 + 0.205}] -0.3 [expr {$x8 - 0.205}] 0.3
    rect metal2 -0.16 -0.4 [expr {$x8 + 1.05}] 0.4
    rect metal1 [expr {$x10 - 0.155}] 1.025 [expr {$x8 + 0.155}] 1.255
    stack [expr {$x10 + 0.89}] 1.185 metal4
    wire metal4 [expr {$x10 + 0.89}] 1.185 [expr {$x10 + 0.89}] $t_pa_en
    stack [expr {$x10 + 0.89}] $t_pa_en metal4 metal3
    stack [expr {$x10 - 0.32}] -0.85 metal4
    wire metal4 [expr {$x10 - 0.32}] -0.85 [expr {$x10 - 0.32}] $t_pmir
    stack [expr {$x10 - 0.32}] $t_pmir metal4 metal3
    stack [expr {$x8 + 0.32}] -0.85 metal4
    wire metal4 [expr {$x8 + 0.32}] -0.85 [expr {$x8 + 0.32}] $t_pa_en_n
    stack [expr {$x8 + 0.32}] $t_pa_en_n metal4 metal3

    # replica feeds from the pfet row to the channel
    set feed_drv [expr {$pright + 0.6}]
    set feed_pa [expr {$pright + 1.4}]
    wire metal3 [lindex $pcentres 1] 1.1 $feed_drv 1.1 0.8
    stack $feed_drv 1.1 metal4 metal3
    wire metal4 $feed_drv 1.1 $feed_drv $t_rep_drv
    stack $feed_drv $t_rep_drv metal4 metal3
    wire metal3 [lindex $pcentres 1] -1.5 $feed_pa -1.5 0.8
    stack $feed_pa -1.5 metal4 metal3
    wire metal4 $feed_pa -1.5 $feed_pa $t_rep_pa
    stack $feed_pa $t_rep_pa metal4 metal3

    # channel tracks
    wire metal3 6.0 $t_pmir [expr {$x10 - 0.32}] $t_pmir
    wire metal3 $d6 $t_rep_drv $feed_drv $t_rep_drv
    wire metal3 $x7 $t_rep_pa $feed_pa $t_rep_pa
    wire metal3 [expr {$x9 - 1.0}] $t_pa_en [expr {$x10 + 0.89}] $t_pa_en
    wire metal3 8.0 $t_iref [expr {$x11 + 0.22}] $t_iref
    wire metal3 29.0 $t_pa_en_n [expr {$x8 + 0.32}] $t_pa_en_n

    # ports
    label_port iref   metal3 10.0 $t_iref
    label_port pa_en  metal3 40.0 $t_pa_en
    label_port vb_drv metal3 33.0 $t_vb_drv
    label_port vb_pa  metal3 33.0 $t_vb_pa
    label_port vdd    metal2 0.5 0
    label_port vss    metal2 0.5 $top
}

draw biapa_bias.tcl {
    bias
}
