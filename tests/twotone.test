# ==============================================================================
# twotone.test: two-tone intercept
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl twotone.tcl]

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

# Memoryless y = a1 x + a3 x |x|^2 on the envelope of two tones of peak
# amplitude a, x = a (exp(j t) + exp(-j t)). Then x |x|^2 holds
# 3 a^3 at each tone and a^3 at each third-order product.
proc cubic {samples a1 a3} {
    set result {}
    foreach sample $samples {
        lassign $sample re im
        set squared [expr {$re*$re + $im*$im}]
        lappend result [list [expr {$a1*$re + $a3*$re*$squared}] \
                             [expr {$a1*$im + $a3*$im*$squared}]]
    }
    return $result
}

proc dbm {amplitude} {
    return [expr {10*log10($amplitude**2/100.0/1e-3)}]
}

# Samples of a sum of exp(j k t) terms {k re im}
proc lines {count terms} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set re 0.0
        set im 0.0
        foreach term $terms {
            lassign $term k c_re c_im
            set angle [expr {2*acos(-1.0)*$k*$n/$count}]
            set re [expr {$re + $c_re*cos($angle) - $c_im*sin($angle)}]
            set im [expr {$im + $c_re*sin($angle) + $c_im*cos($angle)}]
        }
        lappend samples [list $re $im]
    }
    return $samples
}

# ==============================================================================
# Known answers
# ==============================================================================

test envelope-tones {two tones of the given amplitude, nothing else} -body {
    set samples [twotone::envelope 0.25 64]
    concat [twotone::bin $samples -1] [twotone::bin $samples 1] \
           [twotone::bin $samples 0] [twotone::bin $samples 3]
} -match each1e-9 -result {0.25 0 0.25 0 0 0 0 0}

test bin-sign {a tone at +1 bin is read at +1, not -1} -body {
    set samples [lines 32 {{1 1.0 0.0} {-1 0.5 0.0} {3 0.0 0.2}}]
    concat [twotone::bin $samples 1] [twotone::bin $samples -1] \
           [twotone::bin $samples 3] [twotone::bin $samples -3]
} -match each1e-9 -result {1 0 0.5 0 0 0.2 0 0}

#   a = 0.05, a1 = 10, a3 = -2
#   tone     a1 a + 3 a3 a^3 = 0.5 - 0.00075 = 0.49925
#   product  |a3| a^3 = 0.00025
test intercept-cubic {tones and products of a cubic, and the intercept} -body {
    set result [twotone::from_envelope [cubic [twotone::envelope 0.05 64] 10 -2] 50]
    set tone [dbm 0.49925]
    set product [dbm 0.00025]
    list [expr {[dict get $result tone_dbm] - $tone}] \
         [expr {[dict get $result im3_dbm] - $product}] \
         [expr {[dict get $result oip3_dbm] - ($tone + 0.5*($tone - $product))}]
} -match each1e-9 -result {0 0 0}

# At small drive the intercept of the cubic approaches a tone of output
# amplitude a1 sqrt(a1/|a3|) = 10 sqrt(5) V
test intercept-limit {small-signal intercept of the cubic} -body {
    set result [twotone::from_envelope [cubic [twotone::envelope 0.001 64] 10 -2] 50]
    expr {abs([dict get $result oip3_dbm] - [dbm [expr {10*sqrt(5.0)}]]) < 1e-3}
} -result 1

test intercept-sign {the sign of the cubic term does not change the intercept} -body {
    set falling [twotone::from_envelope [cubic [twotone::envelope 0.001 64] 10 -2] 50]
    set rising [twotone::from_envelope [cubic [twotone::envelope 0.001 64] 10 2] 50]
    expr {abs([dict get $falling oip3_dbm] - [dict get $rising oip3_dbm]) < 1e-3}
} -result 1

# ==============================================================================
# Worst side, in both orders
# ==============================================================================

test intercept-worst-product {the stronger product is taken, either side} -body {
    set lower [twotone::intercept 50 1.0 1.0 0.02 0.01]
    set upper [twotone::intercept 50 1.0 1.0 0.01 0.02]
    list [expr {[dict get $lower im3_dbm] - [dbm 0.02]}] \
         [expr {[dict get $upper im3_dbm] - [dbm 0.02]}]
} -match each1e-9 -result {0 0}

test intercept-worst-tone {the weaker tone is taken, either side} -body {
    set lower [twotone::intercept 50 0.5 1.0 0.01 0.01]
    set upper [twotone::intercept 50 1.0 0.5 0.01 0.01]
    list [expr {[dict get $lower tone_dbm] - [dbm 0.5]}] \
         [expr {[dict get $upper tone_dbm] - [dbm 0.5]}]
} -match each1e-9 -result {0 0}

# ==============================================================================
# Bad input
# ==============================================================================

test bin-bad {too few, garbled or short samples fail} -body {
    list [catch {twotone::bin {} 1}] \
         [catch {twotone::bin [lrepeat 8 {1 0}] 1}] \
         [catch {twotone::bin [lreplace [twotone::envelope 1 32] 5 5 {abc 0}] 1}] \
         [catch {twotone::bin [lreplace [twotone::envelope 1 32] 5 5 {1}] 1}] \
         [catch {twotone::envelope 1 8}]
} -result {1 1 1 1 1}

test intercept-bad {zero, negative or garbled amplitudes fail} -body {
    list [catch {twotone::intercept 50 1 1 0 0.01}] \
         [catch {twotone::intercept 50 1 -1 0.01 0.01}] \
         [catch {twotone::intercept 50 1 1 x 0.01}] \
         [catch {twotone::intercept 0 1 1 0.01 0.01}]
} -result {1 1 1 1}

cleanupTests
