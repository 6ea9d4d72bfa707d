# ==============================================================================
# xfmr.tcl: loaded transformer input impedance and coupling
# ==============================================================================

namespace eval xfmr {
    namespace export zin cross_coupling
}

# ==============================================================================
# Argument checks
# ==============================================================================

proc xfmr::number {value what} {
    if {![string is double -strict $value]
            || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        error "xfmr: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc xfmr::nonnegative {value what} {
    set value [number $value $what]
    if {$value < 0} {
        error "xfmr: $what must not be negative: $value"
    }
    return $value
}

# ==============================================================================
# Input impedance
# ==============================================================================

# Z_in = Z_1 + (omega M)^2 / (Z_2 + Z_L), Z_i = R_i + j omega L_i
proc xfmr::zin {omega l1 r1 l2 r2 k zl} {
    set omega [nonnegative $omega omega]
    set l1 [nonnegative $l1 l1]
    set r1 [nonnegative $r1 r1]
    set l2 [nonnegative $l2 l2]
    set r2 [nonnegative $r2 r2]
    set k [number $k k]
    if {$k < 0 || $k > 1} {
        error "xfmr: coupling k must lie in \[0, 1\]: $k"
    }
    if {![string is list $zl] || [llength $zl] != 2} {
        error "xfmr: zl is not a complex {re im}: \"$zl\""
    }
    set load_re [number [lindex $zl 0] "real part of zl"]
    set load_im [number [lindex $zl 1] "imaginary part of zl"]

    set secondary_re [expr {$r2 + $load_re}]
    set secondary_im [expr {$omega*$l2 + $load_im}]
    set magnitude2 [expr {$secondary_re**2 + $secondary_im**2}]
    if {$magnitude2 == 0} {
        error "xfmr: secondary loop impedance Z_2 + Z_L is zero"
    }
    set coupled [expr {($omega*$k)**2*$l1*$l2}]

    return [list [expr {$r1 + $coupled*$secondary_re/$magnitude2}] \
                 [expr {$omega*$l1 - $coupled*$secondary_im/$magnitude2}]]
}

# ==============================================================================
# Centre-tapped windings
# ==============================================================================

# Each half winding is L/(2(1 + kh)) with its two halves coupled by kh, so a
# half-to-half coupling of k(1 + kh)/2 gives whole windings coupled by k.
proc xfmr::cross_coupling {k kh} {
    set k [number $k k]
    set kh [number $kh kh]
    if {$k < 0 || $k > 1} {
        error "xfmr: coupling k must lie in \[0, 1\]: $k"
    }
    if {$kh < 0 || $kh >= 1} {
        error "xfmr: half-winding coupling kh must lie in \[0, 1): $kh"
    }
    return [expr {$k*(1.0 + $kh)/2.0}]
}

package provide xfmr 1.0
