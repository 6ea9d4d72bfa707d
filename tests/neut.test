# ==============================================================================
# neut.test: neutralization capacitance checks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl rfmeas.tcl]

set omega [expr {2*acos(-1.0)*2.4e9}]

# Every element relative to itself
proc each {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance*abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch each1e-9 [list each 1e-9]

# Current into a gate held at AC ground, from Cgd to its own drain and Cn to
# the opposite drain: -j omega (Cgd v_own + Cn v_opposite)
proc gate_current {omega cgd cn own opposite} {
    lassign $own own_re own_im
    lassign $opposite opposite_re opposite_im
    set charge_re [expr {$cgd*$own_re + $cn*$opposite_re}]
    set charge_im [expr {$cgd*$own_im + $cn*$opposite_im}]
    return [list [expr {$omega*$charge_im}] [expr {-$omega*$charge_re}]]
}

# Side result of a pair with the drains driven at own = -opposite and at
# own = opposite
proc side {omega cgd cn dm_drive cm_drive} {
    set dm_opposite [list [expr {-[lindex $dm_drive 0]}] [expr {-[lindex $dm_drive 1]}]]
    set dm_current [gate_current $omega $cgd $cn $dm_drive $dm_opposite]
    set cm_current [gate_current $omega $cgd $cn $cm_drive $cm_drive]
    return [rfmeas::neutralization $omega $dm_drive $dm_current $cm_drive $cm_current]
}

proc figures {result} {
    lmap key {c_dm c_cm cgd cn residual_pct} {dict get $result $key}
}

# ==============================================================================
# neutralization
# ==============================================================================

# Cgd 10 fF, Cn 9 fF: C_dm 1 fF, C_cm 19 fF, residual 10%
test neutralization-positive-side {known Cgd and Cn, drain driven +1/2} -body {
    figures [side $omega 10e-15 9e-15 {0.5 0} {1 0}]
} -match each1e-9 -result {1e-15 19e-15 10e-15 9e-15 10}

test neutralization-negative-side {known Cgd and Cn, drain driven -1/2} -body {
    figures [side $omega 10e-15 9e-15 {-0.5 0} {1 0}]
} -match each1e-9 -result {1e-15 19e-15 10e-15 9e-15 10}

# Cgd 30 fF, Cn 36 fF: C_dm -6 fF, residual 20%
test neutralization-overcompensated {Cn above Cgd reads a positive residual} -body {
    figures [side $omega 30e-15 36e-15 {0.5 0} {1 0}]
} -match each1e-9 -result {-6e-15 66e-15 30e-15 36e-15 20}

test neutralization-uncrossed {Cn on the own gate reads 100%} -body {
    set dm_current [gate_current $omega 39e-15 0 {0.5 0} {-0.5 0}]
    set cm_current [gate_current $omega 39e-15 0 {1 0} {1 0}]
    figures [rfmeas::neutralization $omega {0.5 0} $dm_current {1 0} $cm_current]
} -match each1e-9 -result {39e-15 39e-15 39e-15 0 100}

test neutralization-phase {drives with phase and a lossy gate current} -body {
    set result [side $omega 12e-15 10e-15 {0 0.25} {0.6 -0.8}]
    dict with result {}
    set lossy [rfmeas::neutralization $omega {0.5 0} \
        [rfmeas::cadd [gate_current $omega 12e-15 10e-15 {0.5 0} {-0.5 0}] {3e-6 0}] \
        {1 0} [rfmeas::cadd [gate_current $omega 12e-15 10e-15 {1 0} {1 0}] {-2e-6 0}]]
    list $cgd $cn $residual_pct [dict get $lossy cgd] [dict get $lossy cn]
} -match each1e-9 -result [list 12e-15 10e-15 [expr {100.0/6}] 12e-15 10e-15]

test neutralization-sign {a current read out of the gate fails} -body {
    set dm_current [gate_current $omega 10e-15 9e-15 {0.5 0} {-0.5 0}]
    set cm_current [gate_current $omega 10e-15 9e-15 {1 0} {1 0}]
    rfmeas::neutralization $omega {0.5 0} [rfmeas::csub {0 0} $dm_current] \
        {1 0} [rfmeas::csub {0 0} $cm_current]
} -returnCodes error -match glob -result {*Cgd is not positive*}

test neutralization-garbled {missing and garbled input fails} -body {
    set current {0 -1e-4}
    list [catch {rfmeas::neutralization 0 {0.5 0} $current {1 0} $current}] \
         [catch {rfmeas::neutralization -1e10 {0.5 0} $current {1 0} $current}] \
         [catch {rfmeas::neutralization abc {0.5 0} $current {1 0} $current}] \
         [catch {rfmeas::neutralization $omega {0 0} $current {1 0} $current}] \
         [catch {rfmeas::neutralization $omega {0.5 0} {} {1 0} $current}] \
         [catch {rfmeas::neutralization $omega {0.5 0} $current {1} $current}] \
         [catch {rfmeas::neutralization $omega {0.5 0} $current {1 0} {0 NaN}}] \
         [catch {rfmeas::neutralization $omega {0.5 0} {0 x} {1 0} $current}] \
         [catch {rfmeas::neutralization $omega {0.5 0} $current {1 0}}]
} -result {1 1 1 1 1 1 1 1 1}

# ==============================================================================
# worst_side
# ==============================================================================

test worst-side-order {larger residual first and last} -body {
    set small [side $omega 10e-15 9e-15 {0.5 0} {1 0}]
    set large [side $omega 10e-15 7e-15 {-0.5 0} {1 0}]
    set first [rfmeas::worst_side [list p $large n $small]]
    set last [rfmeas::worst_side [list p $small n $large]]
    list [lindex $first 0] [format %.6g [dict get [lindex $first 1] residual_pct]] \
         [lindex $last 0] [format %.6g [dict get [lindex $last 1] residual_pct]]
} -result {p 30 n 30}

test worst-side-sign {an overcompensated side is worse by its magnitude} -body {
    set under [side $omega 10e-15 9e-15 {0.5 0} {1 0}]
    set over [side $omega 10e-15 12e-15 {-0.5 0} {1 0}]
    list [lindex [rfmeas::worst_side [list p $under n $over]] 0] \
         [lindex [rfmeas::worst_side [list p $over n $under]] 0]
} -result {n p}

test worst-side-garbled {empty, odd and incomplete sides fail} -body {
    set good [side $omega 10e-15 9e-15 {0.5 0} {1 0}]
    list [catch {rfmeas::worst_side {}}] \
         [catch {rfmeas::worst_side [list p $good n]}] \
         [catch {rfmeas::worst_side [list p $good n {cgd 1e-14}]}] \
         [catch {rfmeas::worst_side [list p $good n {residual_pct abc}]}] \
         [catch {rfmeas::worst_side [list p $good n {residual_pct}]}]
} -result {1 1 1 1 1}

cleanupTests
