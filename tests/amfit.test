# ==============================================================================
# amfit.test: AM-AM and AM-PM curve fit
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl rfmeas.tcl]
source [file join $here .. tcl amfit.tcl]

proc each {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch each1e-9 [list each 1e-9]

# Rapp amplifier, 20 dB and smoothness p, with its input 1 dB compression
# point at pin1 dBm: gain in dB at pin
proc rapp_gain {smoothness pin1 pin} {
    set knee [expr {(10**($smoothness/10.0) - 1)**(1.0/(2*$smoothness))}]
    set vin1 [expr {sqrt(100*1e-3*10**($pin1/10.0))}]
    set vsat [expr {10.0*$vin1/$knee}]
    set vin [expr {sqrt(100*1e-3*10**($pin/10.0))}]
    set vout [expr {10.0*$vin/(1 + (10.0*$vin/$vsat)**(2*$smoothness))
                    **(1.0/(2*$smoothness))}]
    return [expr {20*log10($vout/$vin)}]
}

# Fit points a step apart, the model's layout: 1 dB above the reference,
# then half a step above each ladder level
proc rapp_points {smoothness pin1 ladder step} {
    set pins [list -24.0]
    foreach pin [lrange $ladder 1 end] {
        lappend pins [expr {$pin + 0.5*$step}]
    }
    set points {}
    foreach pin $pins {
        lappend points [list $pin [rapp_gain $smoothness $pin1 $pin] \
            [expr {-3.0*($pin + 25)}]]
    }
    return $points
}

proc temporary {name text} {
    return [makeFile $text $name]
}

# ==============================================================================
# Known answers
# ==============================================================================

# Three points 0, -1, -4 dB at 0, 2, 4 dBm. The middle secants are -0.5
# and -1.5, so the harmonic-mean slope there is 2/(1/0.5 + 1/1.5) = -0.75,
# and halfway through the first segment the Hermite cubic reads
# 0.5 (0) + 0.125 (2)(0) + 0.5 (-1) + (-0.125)(2)(-0.75) = -0.3125.
test fit-known {slopes and a midpoint by hand} -body {
    set rows [amfit::fit {{0 0 0} {2 -1 10} {4 -4 40}}]
    list {*}[lmap row $rows {lindex $row 3}] \
        [lindex [amfit::evaluate $rows 1] 0] [lindex [amfit::evaluate $rows 1] 1]
} -match each1e-9 -result {0 -0.75 -1.5 -0.3125 3.125}

test fit-through {the curve passes through every point} -body {
    set points [rapp_points 2 -3 {-25 -23 -13 -11 -9 -7 -5 -3} 2]
    set rows [amfit::fit $points]
    set worst 0.0
    foreach point $points {
        lassign $point pin gain phase
        lassign [amfit::evaluate $rows $pin] fitted_gain fitted_phase
        set worst [expr {max($worst, abs($fitted_gain - $gain), abs($fitted_phase - $phase))}]
    }
    set worst
} -match each1e-9 -result 0

test fit-slope-continuous {slope is the same on both sides of a knot} -body {
    set rows [amfit::fit [rapp_points 2 -3 {-25 -23 -13 -11 -9 -7 -5 -3} 2]]
    set knot [lindex $rows 4 0]
    set delta 1e-6
    lassign [amfit::evaluate $rows [expr {$knot - $delta}]] left
    lassign [amfit::evaluate $rows $knot] middle
    lassign [amfit::evaluate $rows [expr {$knot + $delta}]] right
    set slope_left [expr {($middle - $left)/$delta}]
    set slope_right [expr {($right - $middle)/$delta}]
    expr {abs($slope_left - $slope_right) < 1e-4 && abs($slope_left) > 1e-3}
} -result 1

test fit-ends {small-signal hold below, last secant above} -body {
    set rows [amfit::fit {{-24 20 5} {-10 19.8 6} {-6 19 8} {-4 18 12}}]
    set below [amfit::evaluate $rows -40]
    set above [amfit::evaluate $rows -1]
    concat $below $above
} -match each1e-9 -result {20 5 16.5 18}

# The knee of a Rapp curve moved across the ladder: the fitted curve, read at
# the ladder levels through rfmeas::compression as the model bench reads it,
# gives the exact OCP1dB within 0.1 dB (0.072 dB worst). Read through
# straight lines in dB, the same points err by up to 0.2 dB.
test fit-rapp {OCP1dB of the fitted Rapp curve within 0.1 dB} -body {
    set worst 0.0
    foreach smoothness {1 2 3} {
        for {set shift 0} {$shift <= 8} {incr shift} {
            set pin1 [expr {-6 + 0.25*$shift}]
            set ladder {-25 -23 -13 -11 -9 -7 -5 -3}
            set rows [amfit::fit [rapp_points $smoothness $pin1 $ladder 2]]
            set levels {}
            foreach pin $ladder {
                lappend levels [list $pin [expr {$pin + [lindex [amfit::evaluate $rows $pin] 0]}] 1.0]
            }
            set result [rfmeas::compression $levels]
            set worst [expr {max($worst, abs([dict get $result icp1db_dbm] - $pin1))}]
        }
    }
    expr {$worst < 0.1}
} -result 1

test fit-monotone {no overshoot between falling points} -body {
    set rows [amfit::fit {{-24 20 0} {-12 19.9 0} {-10 19.89 0} {-8 17 0} {-6 12 0}}]
    set rising 0
    set previous Inf
    for {set step 0} {$step <= 180} {incr step} {
        set gain [lindex [amfit::evaluate $rows [expr {-24 + 0.1*$step}]] 0]
        if {$gain > $previous + 1e-12} {
            incr rising
        }
        set previous $gain
    }
    set rising
} -result 0

test unwrap {phase steps taken as the shortest turn} -body {
    amfit::unwrap {170 -175 -150 179}
} -match each1e-9 -result {170 185 210 179}

# ==============================================================================
# Order and bad input
# ==============================================================================

test fit-order {points in swapped order give the same table} -body {
    set points [rapp_points 2 -3 {-25 -23 -13 -11 -9 -7 -5 -3} 2]
    set swapped [lreplace $points 2 3 [lindex $points 3] [lindex $points 2]]
    expr {[amfit::fit $points] eq [amfit::fit $swapped]
          && [amfit::fit $points] eq [amfit::fit [lreverse $points]]}
} -result 1

test fit-bad {too few, garbled or repeated points fail} -body {
    list [catch {amfit::fit {{0 0 0} {1 -1 0}}}] \
         [catch {amfit::fit {{0 0 0} {1 abc 0} {2 -2 0}}}] \
         [catch {amfit::fit {{0 0 0} {1 -1} {2 -2 0}}}] \
         [catch {amfit::fit {{0 0 0} {1 -1 0} {1 -2 0}}}] \
         [catch {amfit::fit {{0 0 0} {1 NaN 0} {2 -2 0}}}]
} -result {1 1 1 1 1}

test evaluate-bad {a garbled input power fails} -body {
    amfit::evaluate [amfit::fit {{0 0 0} {1 -1 0} {2 -2 0}}] abc
} -returnCodes error -match glob -result {*not a finite number*}

# ==============================================================================
# Table file
# ==============================================================================

test table-round-trip {a written table reads back} -body {
    set rows [amfit::fit {{-24 20 5} {-10 19.8 6} {-6 19 8} {-4 18 12}}]
    set path [makeFile {} round.tab]
    amfit::write_table $path $rows {"corner tt"}
    set back [amfit::read_table $path]
    set worst 0.0
    foreach row $rows again $back {
        foreach a $row b $again {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    set worst
} -match each1e-9 -result 0

test table-missing {a missing table fails} -body {
    amfit::read_table [file join [tcltest::temporaryDirectory] none.tab]
} -returnCodes error -match glob -result {*no such table*}

test table-garbled {short rows, wrong counts and text fail} -body {
    set head "# pin_dbm gain_db phase_deg gain_slope phase_slope\n3\n"
    list [catch {amfit::read_table [temporary short.tab "$head-24 20 5 0 0\n-10 19 6 0\n-6 18 8 0 0\n"]}] \
         [catch {amfit::read_table [temporary count.tab "$head-24 20 5 0 0\n-10 19 6 0 0\n"]}] \
         [catch {amfit::read_table [temporary text.tab "$head-24 20 5 0 0\n-10 x 6 0 0\n-6 18 8 0 0\n"]}] \
         [catch {amfit::read_table [temporary nocount.tab "-24 20 5 0 0\n-10 19 6 0 0\n-6 18 8 0 0\n"]}]
} -result {1 1 1 1}

test table-order {a table whose rows are swapped fails} -body {
    amfit::read_table [temporary swapped.tab \
        "3\n-24 20 5 0 0\n-6 18 8 0 0\n-10 19 6 0 0\n"]
} -returnCodes error -match glob -result {*not strictly increasing*}

cleanupTests
