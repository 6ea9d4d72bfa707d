# ==============================================================================
# post_neut.tcl: Cgd, Cn and residual of both pairs
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run   $env(SIGNOFF_DIR)
set pi    [expr {acos(-1.0)}]
set pairs [expr {[llength $argv] ? $argv : {drv pa}}]

proc point {table name} {
    if {![dict exists $table $name]} {
        error "post_neut: no vector $name in the table"
    }
    set values [dict get $table $name]
    if {[llength $values] != 1} {
        error "post_neut: $name has [llength $values] points, not one"
    }
    return [lindex $values 0]
}

# The sources are ideal, so a drain that does not carry the expected drive
# means the deck and this script disagree on the wiring.
proc expect_drive {pair mode side drive opposite} {
    if {$mode eq "dm"} {
        set expected [rfmeas::csub {0 0} $drive]
    } else {
        set expected $drive
    }
    set error [rfmeas::cabs [rfmeas::csub $opposite $expected]]
    if {$error > 1e-6*[rfmeas::cabs $drive]} {
        error "post_neut: $pair $mode drains are not driven as $mode\
            (side $side $drive, opposite $opposite)"
    }
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

set bias [rfmeas::read_table [file join $run neut_op.txt]]
foreach pair $pairs {
    set gate [point $bias v(vb$pair)]
    set drain [expr {-1e3*[point $bias i(v${pair}_dm_dp)]}]
    puts [format "neut: %s pair at %.4f V gate bias, %.3f mA a side" \
        $pair $gate $drain]
}

# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------

set table [rfmeas::read_table [file join $run neut_ac.txt]]
set omega [expr {2.0*$pi*[point $table frequency]}]
set opposite_side {p n n p}

foreach pair $pairs {
    set sides {}
    foreach side {p n} {
        set opposite [dict get $opposite_side $side]
        foreach mode {dm cm} {
            set drive($mode) [point $table v(${pair}_${mode}_d$side)]
            set current($mode) [point $table i(v${pair}_${mode}_g$side)]
            expect_drive $pair $mode $side $drive($mode) \
                [point $table v(${pair}_${mode}_d$opposite)]
        }
        set result [rfmeas::neutralization $omega $drive(dm) $current(dm) \
            $drive(cm) $current(cm)]
        puts [format "neut: %s side %s: C_dm %.3f fF, C_cm %.3f fF,\
            Cgd %.3f fF, Cn %.3f fF, residual %.2f%%" $pair $side \
            [expr {1e15*[dict get $result c_dm]}] \
            [expr {1e15*[dict get $result c_cm]}] \
            [expr {1e15*[dict get $result cgd]}] \
            [expr {1e15*[dict get $result cn]}] \
            [dict get $result residual_pct]]
        lappend sides $side $result
    }

    lassign [rfmeas::worst_side $sides] worst result
    set other [dict get $opposite_side $worst]
    puts [format "neut: %s figures from side %s, residual %.4f%% against\
        %.4f%% on side %s" $pair $worst [dict get $result residual_pct] \
        [dict get $sides $other residual_pct] $other]
    rfmeas::print_figure ${pair}_residual_pct [dict get $result residual_pct]
    rfmeas::print_figure ${pair}_cgd_ff [expr {1e15*[dict get $result cgd]}]
    rfmeas::print_figure ${pair}_cn_ff [expr {1e15*[dict get $result cn]}]
}
