# ==============================================================================
# match.tcl: matching networks and their impedances at 2.4 GHz
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here xfmr.tcl]
source [file join $here rfmeas.tcl]

# ==============================================================================
# Loads
# ==============================================================================

# Each load can be given on the command line as "name value". The pair loads
# are per side, to AC ground, and come from one .ac at 2.4 GHz with the
# combined models at tt, 27 C and 1.8 V, of the netlisted schematic pairs
# alone and biased by biapa_bias, each once with its gates driven
# differentially and its drains at AC ground and once the other way round.
# The driver pair was W = 48 um, nf = 12, L = 0.15 um at 4.29 mA a side and
# the power pair W = 160 um, nf = 40, L = 0.18 um at 1.94 mA a side, Cn
# included. The attenuator at full gain is a pi fitted to the Y parameters of
# one .sp at 2.4 GHz of the extracted biapa_atten alone at tt, mostly the
# junctions of its thru and bypass switches.
#   name           default   unit   meaning
set load_table {
    drv_gate_c     71.7e-15  F      "driver pair gate capacitance, per side"
    drv_gate_r     742e3     ohm    "driver pair gate parallel resistance, per side"
    drv_drain_c    34.2e-15  F      "driver pair drain capacitance, per side"
    drv_drain_r    913       ohm    "driver pair drain parallel resistance, per side"
    pa_gate_c      259e-15   F      "power pair gate capacitance, per side"
    pa_gate_r      87.7e3    ohm    "power pair gate parallel resistance, per side"
    pa_drain_c     115e-15   F      "power pair drain capacitance, per side"
    pa_drain_r     1870      ohm    "power pair drain parallel resistance, per side"
    atten_in_c     610e-15   F      "attenuator at full gain, shunt at rfin"
    atten_r        2.24      ohm    "attenuator at full gain, in series"
    atten_out_c    553e-15   F      "attenuator at full gain, shunt at T1"
}

set frequency 2.4e9
set port      50.0
set omega     [expr {2*acos(-1.0)*$frequency}]

# ==============================================================================
# Complex arithmetic
# ==============================================================================

proc inverse {z} {
    return [rfmeas::cdiv {1.0 0.0} $z]
}

proc capacitor_admittance {capacitance} {
    global omega
    return [list 0.0 [expr {$omega*$capacitance}]]
}

# Differential admittance of a pair whose sides each load their node to AC
# ground, so the two sides are in series across the winding.
proc pair_admittance {loads prefix} {
    set conductance [expr {1.0/[dict get $loads ${prefix}_r]}]
    set side [rfmeas::cadd [list $conductance 0.0] \
        [capacitor_admittance [dict get $loads ${prefix}_c]]]
    return [list [expr {[lindex $side 0]/2}] [expr {[lindex $side 1]/2}]]
}

# Lines are held until every network has been read, so a failure prints
# nothing but its message.
proc say {line} {
    global report
    lappend report $line
}

proc format_impedance {z} {
    lassign $z re im
    set sign [expr {$im < 0 ? "-" : "+"}]
    return [format "%8.2f %s j%.2f ohm" $re $sign [expr {abs($im)}]]
}

# ==============================================================================
# Networks
# ==============================================================================

# Admittance across each winding and one printed row per capacitor and
# resistor. A capacitor across neither winding fails, because its effect on
# the impedance is not modelled here. xfmr::network has already placed each
# resistor on its winding.
proc winding_admittance {network {corner typical}} {
    set transformer [dict get $network transformer]
    set totals [dict create primary {0.0 0.0} secondary {0.0 0.0}]
    set series [dict create primary 0.0 secondary 0.0]
    set rows {}

    # capacitors
    foreach capacitor [dict get $network capacitors] {
        set nodes [lsort [dict get $capacitor nodes]]
        set side [xfmr::winding_of $transformer $nodes]
        if {$side eq ""} {
            error "[dict get $capacitor name] on [join $nodes -] is across\
                neither winding of [dict get $transformer name]"
        }
        set value [xfmr::mim_capacitance [dict get $capacitor w] \
            [dict get $capacitor l] [dict get $capacitor m] $corner]
        dict set totals $side [rfmeas::cadd [dict get $totals $side] \
            [capacitor_admittance $value]]
        set m [dict get $capacitor m]
        set multiplier [expr {$m == 1 ? "" : " m=[format %g $m]"}]
        lappend rows [format "  %-8s %-12s W %5.2f  L %5.2f%-6s %9.1f fF" \
            [dict get $capacitor name] [join [dict get $capacitor nodes] -] \
            [dict get $capacitor w] [dict get $capacitor l] $multiplier \
            [expr {$value*1e15}]]
    }

    # resistors
    foreach resistor [dict get $network resistors] {
        set value [dict get $resistor resistance]
        set side [dict get $resistor winding]
        if {[dict get $resistor placement] eq "series"} {
            dict set series $side [expr {[dict get $series $side] + $value}]
            set placement " in series"
        } else {
            dict set totals $side [rfmeas::cadd [dict get $totals $side] \
                [list [expr {1.0/$value}] 0.0]]
            set placement ""
        }
        lappend rows [format "  %-8s %-12s W %5.2f  L %5.2f%-6s %9.1f ohm%s" \
            [dict get $resistor name] [join [dict get $resistor nodes] -] \
            [dict get $resistor w] [dict get $resistor l] "" $value $placement]
    }
    return [list $totals $series $rows]
}

# Primary impedance with the given admittance across the secondary, the
# primary's own capacitors and resistors included, and the printed rows of
# the network's capacitors and resistors
proc primary_impedance {network windings secondary_load {corner typical}} {
    global omega
    lassign [winding_admittance $network $corner] totals series rows
    dict set windings rp [expr {[dict get $windings rp] + [dict get $series primary]}]
    dict set windings rs [expr {[dict get $windings rs] + [dict get $series secondary]}]
    set secondary [rfmeas::cadd $secondary_load [dict get $totals secondary]]
    dict with windings {
        set primary [xfmr::zin $omega $lp $rp $ls $rs $k [inverse $secondary]]
    }
    set z [inverse [rfmeas::cadd [inverse $primary] [dict get $totals primary]]]
    return [list $z $windings $rows]
}

# Prints the windings, capacitors and resistors and returns the primary
# impedance at the typical MIM corner
proc report_network {title path subckt model_path secondary_load} {
    set network [xfmr::network $path $subckt]
    set transformer [dict get $network transformer]
    set windings [xfmr::windings $transformer $model_path]
    lassign [primary_impedance $network $windings $secondary_load] z windings rows

    say "$title, $subckt in [file join [file tail [file dirname $path]] [file tail $path]]"
    dict with windings {
        say [format "  %-8s lp %6.3f nH   ls %6.3f nH   k %5.3f   rp %6.3f ohm   rs %6.3f ohm" \
            [dict get $transformer name] [expr {$lp*1e9}] [expr {$ls*1e9}] $k $rp $rs]
    }
    foreach row $rows {
        say $row
    }
    return $z
}

# Impedance at rfin with the attenuator's full-gain pi ahead of T1
proc through_attenuator {loads z} {
    set inner [inverse [rfmeas::cadd [inverse $z] \
        [capacitor_admittance [dict get $loads atten_out_c]]]]
    set series [rfmeas::cadd $inner [list [dict get $loads atten_r] 0.0]]
    return [inverse [rfmeas::cadd [inverse $series] \
        [capacitor_admittance [dict get $loads atten_in_c]]]]
}

proc reflection_db {z} {
    global port
    set gamma [rfmeas::cdiv [rfmeas::csub $z [list $port 0]] \
        [rfmeas::cadd $z [list $port 0]]]
    return [rfmeas::db20 [rfmeas::cabs $gamma]]
}

proc print_impedance {text z} {
    say [format "  %-44s %s" $text [format_impedance $z]]
}

# ==============================================================================
# Command line
# ==============================================================================

proc parse_arguments {arguments spice_default} {
    global load_table
    set loads [dict create]
    set sources [dict create]
    foreach {name default unit meaning} $load_table {
        dict set loads $name $default
        dict set sources $name default
    }
    set spice $spice_default
    if {[llength $arguments] % 2} {
        error "arguments come in pairs: ?-spice folder? ?name value ...?"
    }
    foreach {name value} $arguments {
        if {$name eq "-spice"} {
            set spice $value
        } elseif {[dict exists $loads $name]} {
            if {![rfmeas::finite $value] || $value <= 0} {
                error "$name must be a positive number: \"$value\""
            }
            dict set loads $name [expr {double($value)}]
            dict set sources $name given
        } else {
            error "unknown load $name, known are: [dict keys $loads]"
        }
    }
    return [list $spice $loads $sources]
}

# ==============================================================================
# Report
# ==============================================================================

proc main {arguments} {
    global here load_table port frequency report
    set report {}
    lassign [parse_arguments $arguments [file join $here .. spice]] spice loads sources
    set model_path [file join $spice biapa_xfmr.spice]

    say [format "biapa matching networks at %.2f GHz" [expr {$frequency/1e9}]]
    say "MIM capacitance and poly resistance at the typical corner, 27 C."
    say "Transistor and attenuator loads are inputs, not read from the netlists:"
    foreach {name default unit meaning} $load_table {
        set value [dict get $loads $name]
        if {$unit eq "F"} {
            set shown [format "%8.1f fF " [expr {$value*1e15}]]
        } elseif {$value < 100} {
            set shown [format "%8.2f ohm" $value]
        } else {
            set shown [format "%8.0f ohm" $value]
        }
        say [format "  %-12s %s  %-8s %s" $name $shown \
            [dict get $sources $name] $meaning]
    }
    say ""

    # T1, driver gates across the secondary, then through the attenuator at
    # each MIM corner, the attenuator's junctions held at tt
    set path [file join $spice biapa_balun_in.spice]
    set gates [pair_admittance $loads drv_gate]
    set z [report_network "T1 input balun" $path biapa_balun_in $model_path $gates]
    print_impedance "at rfin, driver gates on gp-gn" $z
    say [format "  %-44s %8.2f dB" "s11 into 50 ohm" [reflection_db $z]]
    set through [through_attenuator $loads $z]
    print_impedance "at rfin through the attenuator at full gain" $through
    say [format "  %-44s %8.2f dB" "s11 into 50 ohm, attenuator at full gain" \
        [reflection_db $through]]
    set network [xfmr::network $path biapa_balun_in]
    set windings [xfmr::windings [dict get $network transformer] $model_path]
    foreach corner {low high} {
        set z [lindex [primary_impedance $network $windings $gates $corner] 0]
        say [format "  %-44s %8.2f dB" "the same at the $corner MIM corner" \
            [reflection_db [through_attenuator $loads $z]]]
    }
    say ""

    # T2, power gates across the secondary
    set z [report_network "T2 interstage" [file join $spice biapa_interstage.spice] \
        biapa_interstage $model_path [pair_admittance $loads pa_gate]]
    print_impedance "at the driver drains, power gates on gp-gn" $z
    set tank [inverse [rfmeas::cadd [inverse $z] [pair_admittance $loads drv_drain]]]
    print_impedance "the same with the driver drains" $tank
    say ""

    # T3, 50 ohm at rfout
    set z [report_network "T3 output balun" [file join $spice biapa_balun_out.spice] \
        biapa_balun_out $model_path [list [expr {1.0/$port}] 0.0]]
    print_impedance "at the power drains, 50 ohm at rfout" $z
    set tank [inverse [rfmeas::cadd [inverse $z] [pair_admittance $loads pa_drain]]]
    print_impedance "the same with the power drains" $tank
    puts [join $report \n]
}

if {[catch {main $argv} message]} {
    puts stderr "match.tcl: $message"
    exit 1
}
