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

# ==============================================================================
# Netlist values
# ==============================================================================

namespace eval xfmr {
    namespace export spice_number read_subckt network windings mim_capacitance \
        poly_resistance winding_of

    # cap_mim_m3_1 at the typical corner of libs.tech/combined, the models
    # that the benches simulate. continuous/models_capacitors.spice gives
    # C = sw_cap_mim_ca (W + sw_cap_mim_dw)(L + sw_cap_mim_dw), and
    # continuous/parameters_cap_nom.spice sets sw_cap_mim_ca = 2e-15 F/um^2 and
    # sw_cap_mim_dw = 0.15 um. The growth dw takes the place of a perimeter
    # term. The libs.tech/ngspice model (camimc = 2.00e-15 F/um^2 and
    # cpmimc = 0.19e-15 F/um in r+c/res_typical__cap_typical__lin.spice) reads
    # 1% higher for 7 um sides and 0.4% higher for 20 um sides.
    variable mim_area  2e-15
    variable mim_grow  0.15

    # parameters_cap_low.spice and parameters_cap_high.spice move the area
    # term by -0.22e-15 and +0.23e-15 F/um^2 and the growth by -0.095 and
    # +0.095 um, about -12% and +13% for a 20 um square.
    #   corner    area F/um^2   growth um
    variable mim_corners {
        typical   2e-15         0.15
        low       1.78e-15      0.055
        high      2.23e-15      0.245
    }

    # Poly resistors at tt and 27 C in libs.tech/combined. The fixed widths of
    # rescap/sky130_fd_pr__model__res.model.spice call res_high_po of
    # continuous/models_resistors.spice, which gives
    #   R = rhead_ps / (weff + 0.1558) + rs (L + 0.247) / weff
    #   weff = W + rbody_dw - 0.0672 max(0.69 - W, 0)
    # with rhead_ps = 345.8312 ohm, rbody_dw = -0.001 um at sw_polycd = 0 and
    # rs = sw_sky130_fd_pr__res_high_po_rs = 325 ohm from
    # continuous/parameters_res_nom.spice, the body scaled by tc1 = 0.514e-3
    # and tc2 = 0.122e-5 from tnom = 30 C. res_generic_po is
    # sw_rp1 L / (W - 0.056) with sw_rp1 = 48.2 ohm, its tc1 and tc2 taken at
    # the default tnom of 27 C. The DC resistance in ngspice 45 with the
    # combined tt models is 1232.16 ohm for res_high_po_0p69 at L = 1.5 and
    # 5235.46 ohm at L = 10, as this formula gives to within 0.01 ohm, which
    # also holds for 0p35, 5p73, res_high_po at W = 1.41 and res_generic_po.
    # The libs.tech/ngspice models (libs.ref res_high_po_0p69 with
    # rcon = 389.9 ohm, rsheet = 491.36 ohm/um and voltage coefficients on the
    # ends) read 1287.56 and 5327.60 ohm, 4.5% and 1.8% higher.
    variable poly_head       345.8312
    variable poly_head_grow  0.1558
    variable poly_sheet      325.0
    variable poly_body_dw    -0.001
    variable poly_narrow     0.0672
    variable poly_body_dl    0.247
    variable poly_tc1        0.514e-3
    variable poly_tc2        0.122e-5
    variable poly_tnom       30.0
    variable generic_sheet   48.2
    variable generic_dw      0.056
    variable temperature     27.0

    # model and its {fixed W, node count}
    variable poly_models {
        sky130_fd_pr__res_high_po_0p35   {0.35  3}
        sky130_fd_pr__res_high_po_0p69   {0.69  3}
        sky130_fd_pr__res_high_po_1p41   {1.41  3}
        sky130_fd_pr__res_high_po_2p85   {2.85  3}
        sky130_fd_pr__res_high_po_5p73   {5.73  3}
        sky130_fd_pr__res_high_po        {-     3}
        sky130_fd_pr__res_generic_po     {-     2}
    }

    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6
                     n 1e-9 p 1e-12 f 1e-15}
}

# Plain SPICE number with an optional scale suffix. Expressions and trailing
# units are refused, so that a value is never read differently from ngspice.
proc xfmr::spice_number {text what} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?$}
    if {![regexp $pattern [string tolower $text] -> mantissa suffix]} {
        error "xfmr: $what is not a plain SPICE number: \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value*[dict get $scales $suffix]}]
    }
    return [number $value $what]
}

# One subcircuit of a SPICE file: ports, default parameters and element lines,
# in lower case. Each element is a dict of name, nodes, model and params, where
# model is the last bare token of an X line and empty for other elements.
proc xfmr::read_subckt {path name} {
    if {![file isfile $path]} {
        error "xfmr: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set name [string tolower $name]

    # logical lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(;|\s\$\s|//).*$} $line {} line
        set line [string trim [string tolower $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "xfmr: $path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    # subcircuit body
    set body {}
    set inside 0
    set found 0
    foreach entry $lines {
        lassign $entry number line
        regsub -all {\s*=\s*} $line = line
        set tokens [regexp -all -inline {[^\s=]+=\{[^\}]*\}|\S+} $line]
        set first [lindex $tokens 0]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "xfmr: $path:$number: .subckt inside .subckt"
            }
            if {[lindex $tokens 1] eq $name} {
                if {$found} {
                    error "xfmr: $path:$number: second .subckt $name"
                }
                set inside 1
                set found 1
                set header [list $number [lrange $tokens 2 end]]
            } else {
                set inside 2
            }
        } elseif {$first eq ".ends"} {
            if {!$inside} {
                error "xfmr: $path:$number: .ends with no .subckt"
            }
            set inside 0
        } elseif {$inside == 1} {
            lappend body [list $number $tokens]
        }
    }
    if {!$found} {
        error "xfmr: no .subckt $name in $path"
    }
    if {$inside} {
        error "xfmr: .subckt in $path has no .ends"
    }

    lassign $header number tokens
    lassign [split_tokens $tokens "$path:$number"] ports params
    set elements {}
    foreach entry $body {
        lassign $entry number tokens
        set where "$path:$number"
        lassign [split_tokens [lrange $tokens 1 end] $where] nodes element_params
        set model ""
        if {[string index [lindex $tokens 0] 0] eq "x"} {
            if {[llength $nodes] < 2} {
                error "xfmr: $where: instance [lindex $tokens 0] has no model"
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        }
        lappend elements [dict create name [lindex $tokens 0] nodes $nodes \
            model $model params $element_params where $where]
    }
    return [dict create ports $ports params $params elements $elements]
}

# Bare tokens, then key=value pairs, each key once
proc xfmr::split_tokens {tokens where} {
    set bare {}
    set params [dict create]
    foreach token $tokens {
        if {$token eq "params:"} {
            continue
        }
        set equals [string first = $token]
        if {$equals < 0} {
            if {[dict size $params] > 0} {
                error "xfmr: $where: \"$token\" after the parameters"
            }
            lappend bare $token
            continue
        }
        set key [string range $token 0 $equals-1]
        set value [string range $token $equals+1 end]
        if {$key eq "" || $value eq ""} {
            error "xfmr: $where: garbled parameter \"$token\""
        }
        if {[dict exists $params $key]} {
            error "xfmr: $where: parameter $key given twice"
        }
        dict set params $key $value
    }
    return [list $bare $params]
}

# A matching network: exactly one biapa_xfmr with lp, ls and k, MIM
# capacitors with W and L in um, and poly resistors across a winding. Any other
# element fails, because the network would then hold something that its
# impedance leaves out.
proc xfmr::network {path name} {
    variable poly_models
    set subckt [read_subckt $path $name]
    set transformer {}
    set capacitors {}
    set resistors {}
    foreach element [dict get $subckt elements] {
        set where [dict get $element where]
        set nodes [dict get $element nodes]
        set params [dict get $element params]
        switch -- [dict get $element model] {
            biapa_xfmr {
                if {[llength $transformer]} {
                    error "xfmr: $where: second biapa_xfmr in $name"
                }
                if {[llength $nodes] != 6} {
                    error "xfmr: $where: biapa_xfmr needs 6 nodes, has [llength $nodes]"
                }
                set transformer [dict create name [dict get $element name]]
                foreach port {p1 p2 pct s1 s2 sct} node $nodes {
                    dict set transformer $port $node
                }
                foreach key [dict keys $params] {
                    if {$key ni {lp ls k kh qw fq}} {
                        error "xfmr: $where: unknown biapa_xfmr parameter $key"
                    }
                    dict set transformer $key \
                        [spice_number [dict get $params $key] "$where $key"]
                }
                foreach key {lp ls k} {
                    if {![dict exists $params $key]} {
                        error "xfmr: $where: biapa_xfmr has no $key"
                    }
                }
            }
            sky130_fd_pr__cap_mim_m3_1 {
                if {[llength $nodes] != 2} {
                    error "xfmr: $where: MIM capacitor needs 2 nodes, has [llength $nodes]"
                }
                set capacitor [dict create name [dict get $element name] \
                    nodes $nodes m 1.0]
                foreach key [dict keys $params] {
                    if {$key ni {w l m}} {
                        error "xfmr: $where: unknown MIM parameter $key"
                    }
                    dict set capacitor $key \
                        [spice_number [dict get $params $key] "$where $key"]
                }
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        error "xfmr: $where: MIM capacitor has no [string toupper $key]"
                    }
                }
                lappend capacitors $capacitor
            }
            default {
                if {![dict exists $poly_models [dict get $element model]]} {
                    error "xfmr: $where: [dict get $element name] is not biapa_xfmr,\
                        a MIM capacitor or a poly resistor"
                }
                lappend resistors [poly_resistor $element]
            }
        }
    }
    if {![llength $transformer]} {
        error "xfmr: no biapa_xfmr in $name of $path"
    }

    # Series resistors first, because each moves its winding's end outward
    # and the shunt elements are placed across the moved ends.
    set shunt {}
    set placed {}
    foreach resistor $resistors {
        set series [series_end $transformer $resistor \
            [concat $capacitors $resistors] [dict get $subckt ports]]
        if {$series eq ""} {
            lappend shunt $resistor
            continue
        }
        lassign $series port outer
        dict set transformer $port $outer
        dict set resistor winding [expr {[string index $port 0] eq "p" ?
            "primary" : "secondary"}]
        dict set resistor placement series
        lappend placed $resistor
    }
    foreach resistor $shunt {
        set winding [winding_of $transformer [dict get $resistor nodes]]
        if {$winding eq ""} {
            error "xfmr: [dict get $resistor where]: [dict get $resistor name] on\
                [join [dict get $resistor nodes] -] is across neither winding of\
                [dict get $transformer name]"
        }
        dict set resistor winding $winding
        dict set resistor placement shunt
        lappend placed $resistor
    }
    return [dict create transformer $transformer capacitors $capacitors \
        resistors $placed]
}

# A resistor in series with one winding end: that end is on no other element
# and no port of the subcircuit, and the resistor's far node is no winding end.
# Returns the end's port and the far node, or empty.
proc xfmr::series_end {transformer resistor elements ports} {
    set ends {}
    foreach port {p1 p2 s1 s2} {
        lappend ends [dict get $transformer $port]
    }
    foreach port {p1 p2 s1 s2} {
        set end [dict get $transformer $port]
        set position [lsearch -exact [dict get $resistor nodes] $end]
        if {$position < 0} {
            continue
        }
        set outer [lindex [dict get $resistor nodes] [expr {1 - $position}]]
        if {$outer in $ends || $end in $ports} {
            return ""
        }
        foreach element $elements {
            if {[dict get $element name] ne [dict get $resistor name]
                    && $end in [dict get $element nodes]} {
                return ""
            }
        }
        return [list $port $outer]
    }
    return ""
}

# The winding whose two ends are the given nodes, in either order: primary,
# secondary, or empty for neither.
proc xfmr::winding_of {transformer nodes} {
    set ends [lsort $nodes]
    if {$ends eq [lsort [list [dict get $transformer p1] [dict get $transformer p2]]]} {
        return primary
    }
    if {$ends eq [lsort [list [dict get $transformer s1] [dict get $transformer s2]]]} {
        return secondary
    }
    return ""
}

# One poly resistor line: its two ends, W and L in um and the typical
# resistance. The body must be vss. Multipliers other than 1 fail, because the
# combined and ngspice models disagree on them (mult=2 m=2 on res_high_po_0p69
# at L = 1.5 reads 1232 ohm in one and 644 ohm in the other).
proc xfmr::poly_resistor {element} {
    variable poly_models
    set where [dict get $element where]
    set name  [dict get $element name]
    set model [dict get $element model]
    set nodes [dict get $element nodes]
    set params [dict get $element params]
    lassign [dict get $poly_models $model] fixed_width node_count

    if {[llength $nodes] != $node_count} {
        error "xfmr: $where: $model needs $node_count nodes, has [llength $nodes]"
    }
    if {$node_count == 3 && [lindex $nodes 2] ne "vss"} {
        error "xfmr: $where: body of $name is on [lindex $nodes 2], not vss"
    }

    set required [expr {$fixed_width eq "-" ? {w l} : {l}}]
    set values [dict create]
    foreach key [dict keys $params] {
        if {$key ni [concat $required m mult]} {
            error "xfmr: $where: unknown $model parameter $key"
        }
        dict set values $key [spice_number [dict get $params $key] "$where $key"]
    }
    foreach key {m mult} {
        if {[dict exists $values $key] && [dict get $values $key] != 1} {
            error "xfmr: $where: $key of $name must be 1: [dict get $values $key]"
        }
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            error "xfmr: $where: poly resistor $name has no [string toupper $key]"
        }
    }

    set width [expr {$fixed_width eq "-" ? [dict get $values w] : $fixed_width}]
    set length [dict get $values l]
    return [dict create name $name model $model nodes [lrange $nodes 0 1] \
        w $width l $length resistance [poly_resistance $model $width $length] \
        where $where]
}

# Winding values of one instance, with kh, qw and fq from the model's defaults
# where the instance leaves them out. Returns lp ls k kh qw fq and the series
# resistance rp, rs of each whole winding, 2 pi fq L / qw.
proc xfmr::windings {transformer model_path} {
    set defaults [dict get [read_subckt $model_path biapa_xfmr] params]
    set result [dict create]
    foreach key {lp ls k kh qw fq} {
        if {[dict exists $transformer $key]} {
            set value [dict get $transformer $key]
        } elseif {[dict exists $defaults $key]} {
            set value [spice_number [dict get $defaults $key] "biapa_xfmr default $key"]
        } else {
            error "xfmr: biapa_xfmr in $model_path has no default $key"
        }
        dict set result $key $value
    }
    foreach key {lp ls qw fq} {
        if {[dict get $result $key] <= 0} {
            error "xfmr: biapa_xfmr $key must be positive: [dict get $result $key]"
        }
    }
    set k [dict get $result k]
    set kh [dict get $result kh]
    if {$k < 0 || $k > 1} {
        error "xfmr: coupling k must lie in \[0, 1\]: $k"
    }
    if {$kh < 0 || $kh >= 1} {
        error "xfmr: half-winding coupling kh must lie in \[0, 1): $kh"
    }
    set scale [expr {2*acos(-1.0)*[dict get $result fq]/[dict get $result qw]}]
    dict set result rp [expr {$scale*[dict get $result lp]}]
    dict set result rs [expr {$scale*[dict get $result ls]}]
    return $result
}

# Typical capacitance in farads of m parallel MIM capacitors, sides in um
proc xfmr::mim_capacitance {w l {m 1} {corner typical}} {
    variable mim_corners
    set found 0
    foreach {name mim_area mim_grow} $mim_corners {
        if {$name eq $corner} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "xfmr: unknown MIM corner \"$corner\", known are typical, low and high"
    }
    foreach side [list $w $l] what {W L} {
        set side [number $side $what]
        if {$side < 1 || $side > 1000} {
            error "xfmr: MIM $what = $side is not a side in um"
        }
    }
    set m [number $m m]
    if {$m < 1 || $m != round($m)} {
        error "xfmr: MIM multiplier must be a whole number of 1 or more: $m"
    }
    return [expr {$mim_area*($w + $mim_grow)*($l + $mim_grow)*$m}]
}

# Typical resistance in ohms of one poly resistor, W and L in um. A
# fixed-width model takes only its own W.
proc xfmr::poly_resistance {model w l} {
    variable poly_models
    variable poly_head
    variable poly_head_grow
    variable poly_sheet
    variable poly_body_dw
    variable poly_narrow
    variable poly_body_dl
    variable poly_tc1
    variable poly_tc2
    variable poly_tnom
    variable generic_sheet
    variable generic_dw
    variable temperature
    if {![dict exists $poly_models $model]} {
        error "xfmr: $model is not a poly resistor model"
    }
    foreach side [list $w $l] what {W L} {
        set side [number $side $what]
        if {$side < 0.15 || $side > 1000} {
            error "xfmr: poly resistor $what = $side is not a size in um"
        }
    }
    set fixed_width [lindex [dict get $poly_models $model] 0]
    if {$fixed_width ne "-" && $w != $fixed_width} {
        error "xfmr: $model is $fixed_width um wide, not $w"
    }

    if {$model eq "sky130_fd_pr__res_generic_po"} {
        return [expr {$generic_sheet*$l/($w - $generic_dw)}]
    }
    set weff [expr {$w + $poly_body_dw - $poly_narrow*max(0.69 - $w, 0.0)}]
    set rise [expr {$temperature - $poly_tnom}]
    set body [expr {$poly_sheet*($l + $poly_body_dl)/$weff
                    *(1 + $poly_tc1*$rise + $poly_tc2*$rise*$rise)}]
    return [expr {$poly_head/($weff + $poly_head_grow) + $body}]
}

package provide xfmr 1.0
