# ==============================================================================
# xfmr.test: transformer impedance and coupling checks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl xfmr.tcl]

# Complex values, error relative to the expected magnitude
proc near {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    set error2 0.0
    set norm2 0.0
    foreach a $actual e $expected {
        if {![string is double -strict $a]} {
            return 0
        }
        set error2 [expr {$error2 + ($a - $e)**2}]
        set norm2 [expr {$norm2 + $e**2}]
    }
    return [expr {sqrt($error2) <= $tolerance*sqrt($norm2)}]
}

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
customMatch complex1e-3 [list near 1e-3]
customMatch complex1e-6 [list near 1e-6]
customMatch each1e-12   [list each 1e-12]

set omega [expr {2*acos(-1.0)*2.4e9}]

# ==============================================================================
# zin
# ==============================================================================

test zin-ideal {k = 1 with a large secondary reflects (L1/L2) ZL} -body {
    xfmr::zin $omega 1e-9 0 10e-6 0 1 {30 20}
} -match complex1e-3 -result {0.003 0.002}

test zin-uncoupled {k = 0 returns Z1 exactly} -body {
    xfmr::zin $omega 1e-9 0.5 2e-9 0.3 0 {50 -10}
} -result [list 0.5 [expr {$omega*1e-9}]]

# Hand case: Q = 10 windings, k = 0.8, ZL = 50 ohm
#   omega         = 2 pi 2.4e9                 = 1.5079644737e10 rad/s
#   X1, R1        = omega 1 nH, X1/10          = 15.079644737, 1.5079644737
#   X2, R2        = omega 2 nH, X2/10          = 30.159289474, 3.0159289474
#   (omega M)^2   = 0.64 * 15.079644737 * 30.159289474
#                 = 0.64 * 454.79137080        = 291.06647731
#   Z2 + ZL       = 53.015928947 + j30.159289474
#   |Z2 + ZL|^2   = 2810.6887222 + 909.58274160 = 3720.2714638
#   reflected     = 291.06647731 * (53.015928947 - j30.159289474) / 3720.2714638
#                 = 4.1478585180 - j2.3596015052
#   Z_in          = 5.6558229917 + j12.720043232
test zin-lossy {hand-worked lossy transformer} -body {
    xfmr::zin $omega 1e-9 [expr {$omega*1e-10}] 2e-9 [expr {$omega*2e-10}] \
        0.8 {50 0}
} -match complex1e-6 -result {5.6558229917 12.720043232}

test zin-k-range {k above one fails} -body {
    xfmr::zin $omega 1e-9 0 2e-9 0 1.01 {50 0}
} -returnCodes error -match glob -result {*k must lie*}

test zin-k-negative {negative k fails} -body {
    xfmr::zin $omega 1e-9 0 2e-9 0 -0.1 {50 0}
} -returnCodes error -match glob -result {*k must lie*}

test zin-negative-l {negative inductance fails} -body {
    xfmr::zin $omega 1e-9 0 -2e-9 0 0.5 {50 0}
} -returnCodes error -match glob -result {*l2 must not be negative*}

test zin-negative-r {negative resistance fails} -body {
    xfmr::zin $omega 1e-9 -0.1 2e-9 0 0.5 {50 0}
} -returnCodes error -match glob -result {*r1 must not be negative*}

test zin-garbled {non-numeric arguments fail} -body {
    set failures 0
    foreach arguments [list \
            [list abc 1e-9 0 2e-9 0 0.5 {50 0}] \
            [list $omega 1e-9 0 2e-9 0 NaN {50 0}] \
            [list $omega Inf 0 2e-9 0 0.5 {50 0}] \
            [list $omega 1e-9 0 2e-9 0 0.5 50] \
            [list $omega 1e-9 0 2e-9 0 0.5 {50 x}] \
            [list $omega 1e-9 0 2e-9 0 0.5 "\{50 0"]] {
        incr failures [catch {xfmr::zin {*}$arguments}]
    }
    set failures
} -result 6

test zin-zero-denominator {Z2 + ZL = 0 fails} -body {
    xfmr::zin $omega 1e-9 0 2e-9 0 0.5 [list 0 [expr {-$omega*2e-9}]]
} -returnCodes error -match glob -result {*is zero*}

# ==============================================================================
# cross_coupling
# ==============================================================================

# Whole-winding L and M from the 4x4 matrix of half windings p1 p2 s1 s2
proc whole_windings {l1 l2 k kh} {
    set kc [xfmr::cross_coupling $k $kh]
    set half [list [expr {$l1/(2*(1 + $kh))}] [expr {$l1/(2*(1 + $kh))}] \
                   [expr {$l2/(2*(1 + $kh))}] [expr {$l2/(2*(1 + $kh))}]]
    set matrix {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            if {$i == $j} {
                set coupling 1.0
            } elseif {($i < 2) == ($j < 2)} {
                set coupling $kh
            } else {
                set coupling $kc
            }
            lappend row [expr {$coupling*sqrt([lindex $half $i]*[lindex $half $j])}]
        }
        lappend matrix $row
    }
    set primary 0.0
    set secondary 0.0
    set mutual 0.0
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set element [lindex $matrix $i $j]
            if {$i < 2 && $j < 2} {
                set primary [expr {$primary + $element}]
            } elseif {$i >= 2 && $j >= 2} {
                set secondary [expr {$secondary + $element}]
            } elseif {$i < 2} {
                set mutual [expr {$mutual + $element}]
            }
        }
    }
    return [list $primary $secondary [expr {$mutual/sqrt($primary*$secondary)}]]
}

test cross-coupling-value {k (1 + kh) / 2} -body {
    xfmr::cross_coupling 0.8 0.5
} -match each1e-12 -result 0.6

test cross-coupling-whole {whole windings keep L1, L2 and k} -body {
    set results {}
    foreach {k kh} {0.8 0.5  0.6 0.0  0.95 0.9} {
        lappend results {*}[whole_windings 1e-9 2e-9 $k $kh]
    }
    set results
} -match each1e-12 -result {1e-9 2e-9 0.8  1e-9 2e-9 0.6  1e-9 2e-9 0.95}

test cross-coupling-kh-one {kh = 1 fails} -body {
    xfmr::cross_coupling 0.8 1.0
} -returnCodes error -match glob -result {*kh must lie*}

test cross-coupling-kh-negative {negative kh fails} -body {
    xfmr::cross_coupling 0.8 -0.2
} -returnCodes error -match glob -result {*kh must lie*}

test cross-coupling-garbled {bad k fails} -body {
    list [catch {xfmr::cross_coupling 1.2 0.5}] [catch {xfmr::cross_coupling x 0.5}]
} -result {1 1}

cleanupTests
