# ==============================================================================
# twotone.tcl: third-order intercept from a two-tone run
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] rfmeas.tcl]

namespace eval twotone {
    namespace export envelope bin intercept from_envelope
    variable pi [expr {acos(-1.0)}]
}

# ==============================================================================
# Envelope samples
# ==============================================================================

# One period of two equal tones at -1 and +1 bin around the carrier, each of
# peak amplitude a: 2 a cos(2 pi n / count), as {re im} samples
proc twotone::envelope {amplitude count} {
    variable pi
    set amplitude [rfmeas::number $amplitude amplitude]
    if {![string is integer -strict $count] || $count < 16} {
        error "twotone: an envelope needs at least 16 samples, not \"$count\""
    }
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [list [expr {2.0*$amplitude*cos(2.0*$pi*$n/$count)}] 0.0]
    }
    return $samples
}

# Coefficient of exp(j 2 pi k n / N) over one period of complex samples
proc twotone::bin {samples k} {
    variable pi
    if {![string is list $samples] || [llength $samples] < 16} {
        error "twotone: fewer than 16 envelope samples"
    }
    set count [llength $samples]
    set sum_re 0.0
    set sum_im 0.0
    set n 0
    foreach sample $samples {
        if {![string is list $sample] || [llength $sample] != 2} {
            error "twotone: sample $n is not {re im}: \"$sample\""
        }
        lassign $sample re im
        set re [rfmeas::number $re "sample $n"]
        set im [rfmeas::number $im "sample $n"]
        set angle [expr {-2.0*$pi*$k*$n/$count}]
        set sum_re [expr {$sum_re + $re*cos($angle) - $im*sin($angle)}]
        set sum_im [expr {$sum_im + $re*sin($angle) + $im*cos($angle)}]
        incr n
    }
    return [list [expr {$sum_re/$count}] [expr {$sum_im/$count}]]
}

# ==============================================================================
# Intercept
# ==============================================================================

# Peak amplitudes in volts across rload of the lower and upper tones and of
# the lower and upper third-order products. The weaker tone and the stronger
# product are taken, and the output intercept follows from the 3:1 slopes.
proc twotone::intercept {rload lower upper lower_im3 upper_im3} {
    set rload [rfmeas::number $rload rload]
    if {$rload <= 0} {
        error "twotone: rload must be positive: $rload"
    }
    set powers {}
    foreach amplitude [list $lower $upper $lower_im3 $upper_im3] \
            what {"lower tone" "upper tone" "lower product" "upper product"} {
        set amplitude [rfmeas::number $amplitude $what]
        if {$amplitude <= 0} {
            error "twotone: $what amplitude must be positive: $amplitude"
        }
        lappend powers [expr {10.0*log10($amplitude**2/(2.0*$rload)/1e-3)}]
    }
    lassign $powers lower_dbm upper_dbm lower_im3_dbm upper_im3_dbm
    set tone [expr {min($lower_dbm, $upper_dbm)}]
    set product [expr {max($lower_im3_dbm, $upper_im3_dbm)}]
    return [dict create tone_dbm $tone im3_dbm $product \
        oip3_dbm [expr {$tone + 0.5*($tone - $product)}]]
}

# Intercept of one period of output envelope samples whose tones sit at -1
# and +1 bin, so the products sit at -3 and +3
proc twotone::from_envelope {samples rload} {
    set amplitudes {}
    foreach k {-1 1 -3 3} {
        lassign [bin $samples $k] re im
        lappend amplitudes [expr {hypot($re, $im)}]
    }
    return [intercept $rload {*}$amplitudes]
}
