# ==============================================================================
# rfmeas.tcl: waveform and network measurements for the benches
# ==============================================================================

namespace eval rfmeas {
    namespace export read_table fourier nonharmonic mean peak_to_peak \
        maximum minimum db10 db20 dbm_of_watts watts_of_dbm power_of_peak \
        cadd csub cmul cdiv cabs conj mu extreme band_least_db compression \
        print_figure read_printed swing_envelope ringdown \
        tail_db worst_load
    variable pi [expr {acos(-1.0)}]
}

# ==============================================================================
# Argument checks
# ==============================================================================

proc rfmeas::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN raises an error inside expr, Inf compares false
    if {[catch {expr {abs(double($value)) < Inf}} result]} {
        return 0
    }
    return $result
}

proc rfmeas::number {value what} {
    if {![finite $value]} {
        error "rfmeas: $what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc rfmeas::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "rfmeas: $what must be positive: $value"
    }
    return $value
}

proc rfmeas::count {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "rfmeas: $what must be a positive integer: \"$value\""
    }
    return [expr {int($value)}]
}

proc rfmeas::complex {value what} {
    if {![string is list $value] || [llength $value] != 2} {
        error "rfmeas: $what is not a complex {re im}: \"$value\""
    }
    lassign $value re im
    return [list [number $re "real part of $what"] [number $im "imaginary part of $what"]]
}

proc rfmeas::numbers {values what} {
    if {![string is list $values] || [llength $values] == 0} {
        error "rfmeas: $what is not a non-empty list"
    }
    set result {}
    foreach value $values {
        lappend result [number $value "entry of $what"]
    }
    return $result
}

proc rfmeas::waveform {times values} {
    set times [numbers $times times]
    set values [numbers $values values]
    if {[llength $times] != [llength $values]} {
        error "rfmeas: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "rfmeas: waveform needs at least two samples"
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t <= $previous} {
            error "rfmeas: times not strictly increasing at $t"
        }
        set previous $t
    }
    return [list $times $values]
}

# ==============================================================================
# Windowing and integration
# ==============================================================================

proc rfmeas::sample_at {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
}

# Returns the samples strictly inside [start, stop] with interpolated samples
# added at both edges.
proc rfmeas::window {times values start stop} {
    if {$stop <= $start} {
        error "rfmeas: empty window \[$start, $stop\]"
    }

    # Edges up to 1e-9 of the window beyond the data are clamped, so a window
    # computed as start + cycles/freq can end on the last sample.
    set slack [expr {1e-9*($stop - $start)}]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first - $slack || $stop > $last + $slack} {
        error "rfmeas: window \[$start, $stop\] outside data \[$first, $last\]"
    }
    set start [expr {max($start, $first)}]
    set stop [expr {min($stop, $last)}]

    set low [lsearch -sorted -real -bisect $times $start]
    set high [lsearch -sorted -real -bisect $times $stop]
    if {[lindex $times $high] == $stop} {
        incr high -1
    }
    set window_times [list $start {*}[lrange $times $low+1 $high] $stop]
    set window_values [list [sample_at $times $values $start] \
        {*}[lrange $values $low+1 $high] [sample_at $times $values $stop]]
    return [list $window_times $window_values]
}

proc rfmeas::check_density {times period} {
    set longest 0.0
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        set longest [expr {max($longest, $t - $previous)}]
        set previous $t
    }
    if {$longest > $period/16.0*(1.0 + 1e-6)} {
        error "rfmeas: fewer than 16 samples per period of\
            [format %.6g [expr {1.0/$period}]] Hz (longest step $longest)"
    }
}

# Trapezoid rule on v(t) exp(-j omega t), scaled by 2/span
proc rfmeas::phasor {times values omega span} {
    set sum_re 0.0
    set sum_im 0.0
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    set re_prev [expr {$v_prev*cos($omega*$t_prev)}]
    set im_prev [expr {-$v_prev*sin($omega*$t_prev)}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set re [expr {$v*cos($omega*$t)}]
        set im [expr {-$v*sin($omega*$t)}]
        set half_step [expr {0.5*($t - $t_prev)}]
        set sum_re [expr {$sum_re + $half_step*($re + $re_prev)}]
        set sum_im [expr {$sum_im + $half_step*($im + $im_prev)}]
        set t_prev $t
        set re_prev $re
        set im_prev $im
    }
    return [list [expr {2.0*$sum_re/$span}] [expr {2.0*$sum_im/$span}]]
}

# ==============================================================================
# ngspice wrdata tables
# ==============================================================================

proc rfmeas::read_text {path} {
    if {![file isfile $path]} {
        error "rfmeas: no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads wrdata output written with wr_singlescale and wr_vecnames set. A name
# given twice in a row in the header is a complex vector (real, imaginary).
proc rfmeas::read_table {path} {
    set text [read_text $path]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "rfmeas: empty file: $path"
    }

    # Header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[finite [lindex $header 0]]} {
        error "rfmeas: no header line in $path (wr_vecnames not set?)"
    }
    set names [list [lindex $header 0]]
    set kinds [list real]
    for {set column 1} {$column < [llength $header]} {incr column} {
        set name [lindex $header $column]
        if {$name in $names} {
            error "rfmeas: vector $name repeated in header of $path\
                (wr_singlescale not set?)"
        }
        lappend names $name
        if {[lindex $header $column+1] eq $name} {
            lappend kinds complex
            incr column
        } else {
            lappend kinds real
        }
    }
    if {[llength $lines] < 2} {
        error "rfmeas: no data rows in $path"
    }

    # Data rows
    set width [llength $header]
    for {set column 0} {$column < $width} {incr column} {
        set data($column) {}
    }
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "rfmeas: line $row_number of $path has [llength $fields]\
                fields, header has $width"
        }
        set column 0
        foreach field $fields {
            if {![finite $field]} {
                error "rfmeas: line $row_number of $path: \"$field\" is not\
                    a finite number"
            }
            lappend data($column) $field
            incr column
        }
    }

    # Vectors
    set table [dict create]
    set column 0
    foreach name $names kind $kinds {
        if {$kind eq "real"} {
            dict set table $name $data($column)
            incr column
        } else {
            set pairs {}
            foreach re $data($column) im $data([expr {$column + 1}]) {
                lappend pairs [list $re $im]
            }
            dict set table $name $pairs
            incr column 2
        }
    }
    return $table
}

# Value of one vector written by ngspice's "print NAME > FILE"
proc rfmeas::read_printed {path name} {
    set text [read_text $path]

    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> found value]
                && $found eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "rfmeas: [llength $values] values of $name in $path, expected one"
    }
    return [number [lindex $values 0] "$name in $path"]
}

# ==============================================================================
# Spectral measurements
# ==============================================================================

# Peak phasor of harmonic h over whole cycles, so A cos(w t + phi) gives
# A exp(j phi) with t measured from time zero.
proc rfmeas::fourier {times values freq start cycles {harmonic 1}} {
    lassign [waveform $times $values] times values
    set freq [positive $freq frequency]
    set start [number $start start]
    set cycles [count $cycles cycles]
    set harmonic [count $harmonic harmonic]

    return [window_phasor $times $values [expr {$harmonic*$freq}] $start \
        [expr {$cycles/$freq}]]
}

# Phasor at freq over [start, start + span] of a waveform already checked
proc rfmeas::window_phasor {times values freq start span} {
    variable pi
    lassign [window $times $values $start [expr {$start + $span}]] \
        window_times window_values
    check_density $window_times [expr {1.0/$freq}]
    return [phasor $window_times $window_values [expr {2.0*$pi*$freq}] $span]
}

# Harmonic h against the fundamental, in dBc, over whole cycles
proc rfmeas::harmonic_dbc {times values freq start cycles harmonic} {
    set harmonic [count $harmonic harmonic]
    if {$harmonic < 2} {
        error "rfmeas: harmonic $harmonic is no harmonic of the fundamental"
    }
    set fundamental [cabs [fourier $times $values $freq $start $cycles]]
    if {$fundamental <= 0.0} {
        error "rfmeas: no fundamental to refer harmonic $harmonic to"
    }
    set amplitude [cabs [fourier $times $values $freq $start $cycles $harmonic]]
    return [expr {[db20 [expr {max($amplitude, 1e-15)}]] - [db20 $fundamental]}]
}

# Largest DFT bin at m freq/cycles that is not a harmonic or DC
proc rfmeas::nonharmonic {times values freq start cycles maxharmonic} {
    variable pi
    lassign [waveform $times $values] times values
    set freq [positive $freq frequency]
    set start [number $start start]
    set cycles [count $cycles cycles]
    set maxharmonic [count $maxharmonic maxharmonic]
    if {$cycles < 2} {
        error "rfmeas: one cycle has no non-harmonic bins"
    }

    set span [expr {$cycles/$freq}]
    lassign [window $times $values $start [expr {$start + $span}]] \
        window_times window_values
    check_density $window_times [expr {1.0/($maxharmonic*$freq)}]

    set best_amplitude -1.0
    set best_freq 0.0
    for {set bin 1} {$bin <= $maxharmonic*$cycles} {incr bin} {
        if {$bin % $cycles == 0} {
            continue
        }
        set bin_freq [expr {$bin*$freq/$cycles}]
        set amplitude [cabs [phasor $window_times $window_values \
            [expr {2.0*$pi*$bin_freq}] $span]]
        if {$amplitude > $best_amplitude} {
            set best_amplitude $amplitude
            set best_freq $bin_freq
        }
    }
    return [list $best_amplitude $best_freq]
}

# ==============================================================================
# Window statistics
# ==============================================================================

proc rfmeas::window_of {times values start stop} {
    lassign [waveform $times $values] times values
    return [window $times $values [number $start start] [number $stop stop]]
}

proc rfmeas::mean {times values start stop} {
    lassign [window_of $times $values $start $stop] window_times window_values
    set area 0.0
    set t_prev [lindex $window_times 0]
    set v_prev [lindex $window_values 0]
    foreach t [lrange $window_times 1 end] v [lrange $window_values 1 end] {
        set area [expr {$area + 0.5*($t - $t_prev)*($v + $v_prev)}]
        set t_prev $t
        set v_prev $v
    }
    return [expr {$area/([lindex $window_times end] - [lindex $window_times 0])}]
}

proc rfmeas::maximum {times values start stop} {
    lassign [window_of $times $values $start $stop] window_times window_values
    return [tcl::mathfunc::max {*}$window_values]
}

proc rfmeas::minimum {times values start stop} {
    lassign [window_of $times $values $start $stop] window_times window_values
    return [tcl::mathfunc::min {*}$window_values]
}

proc rfmeas::peak_to_peak {times values start stop} {
    lassign [window_of $times $values $start $stop] window_times window_values
    return [expr {[tcl::mathfunc::max {*}$window_values]
                  - [tcl::mathfunc::min {*}$window_values]}]
}

# ==============================================================================
# Unit conversions
# ==============================================================================

proc rfmeas::db10 {x} {
    return [expr {10.0*log10([positive $x "db10 argument"])}]
}

proc rfmeas::db20 {x} {
    return [expr {20.0*log10([positive $x "db20 argument"])}]
}

proc rfmeas::dbm_of_watts {watts} {
    return [expr {10.0*log10([positive $watts power]/1e-3)}]
}

proc rfmeas::watts_of_dbm {dbm} {
    return [expr {1e-3*pow(10.0, [number $dbm power]/10.0)}]
}

proc rfmeas::power_of_peak {vpk rload} {
    set vpk [number $vpk "peak voltage"]
    if {$vpk < 0} {
        error "rfmeas: peak voltage must not be negative: $vpk"
    }
    return [expr {$vpk*$vpk/(2.0*[positive $rload "load resistance"])}]
}

# ==============================================================================
# Complex arithmetic
# ==============================================================================

proc rfmeas::cadd {a b} {
    lassign [complex $a a] a_re a_im
    lassign [complex $b b] b_re b_im
    return [list [expr {$a_re + $b_re}] [expr {$a_im + $b_im}]]
}

proc rfmeas::csub {a b} {
    lassign [complex $a a] a_re a_im
    lassign [complex $b b] b_re b_im
    return [list [expr {$a_re - $b_re}] [expr {$a_im - $b_im}]]
}

proc rfmeas::cmul {a b} {
    lassign [complex $a a] a_re a_im
    lassign [complex $b b] b_re b_im
    return [list [expr {$a_re*$b_re - $a_im*$b_im}] \
        [expr {$a_re*$b_im + $a_im*$b_re}]]
}

proc rfmeas::cdiv {a b} {
    lassign [complex $a a] a_re a_im
    lassign [complex $b b] b_re b_im
    set magnitude2 [expr {$b_re*$b_re + $b_im*$b_im}]
    if {$magnitude2 == 0} {
        error "rfmeas: complex division by zero"
    }
    return [list [expr {($a_re*$b_re + $a_im*$b_im)/$magnitude2}] \
        [expr {($a_im*$b_re - $a_re*$b_im)/$magnitude2}]]
}

proc rfmeas::cabs {a} {
    lassign [complex $a a] re im
    return [expr {hypot($re, $im)}]
}

proc rfmeas::conj {a} {
    lassign [complex $a a] re im
    return [list $re [expr {-$im}]]
}

# ==============================================================================
# Two-port stability
# ==============================================================================

# Edwards-Sinsky mu factor, mu > 1 means unconditionally stable
proc rfmeas::mu {s11 s12 s21 s22} {
    set s11 [complex $s11 s11]
    set s12 [complex $s12 s12]
    set s21 [complex $s21 s21]
    set s22 [complex $s22 s22]
    set feedback [cmul $s12 $s21]
    set delta [csub [cmul $s11 $s22] $feedback]
    set denominator [expr {[cabs [csub $s22 [cmul [conj $s11] $delta]]]
                           + [cabs $feedback]}]
    if {$denominator == 0} {
        error "rfmeas: mu undefined, denominator is zero"
    }
    return [expr {(1.0 - [cabs $s11]**2)/$denominator}]
}

# ==============================================================================
# Selection
# ==============================================================================

# Returns {value index}, the first index on a tie
proc rfmeas::extreme {which values} {
    if {$which ni {min max}} {
        error "rfmeas: extreme takes min or max, not \"$which\""
    }
    set values [numbers $values values]
    set best_index 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {($which eq "max" && $value > $best)
                || ($which eq "min" && $value < $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best $best_index]
}

# Loads are {label figures ...} with figures a dict. Returns the largest
# (max) or least (min) value of the named figure and its label, the first on
# a tie.
proc rfmeas::worst_load {which loads name} {
    if {![string is list $loads] || [llength $loads] == 0
            || [llength $loads] % 2 != 0} {
        error "rfmeas: loads are not {label figures ...}: \"$loads\""
    }
    set labels {}
    set values {}
    foreach {label figures} $loads {
        if {![string is list $figures] || [llength $figures] % 2 != 0
                || ![dict exists $figures $name]} {
            error "rfmeas: load $label has no $name"
        }
        lappend labels $label
        lappend values [dict get $figures $name]
    }
    lassign [extreme $which $values] value index
    return [list $value [lindex $labels $index]]
}

# Least 20 log10 |response| from low to high, as {db frequency}, the first
# frequency on a tie. Points outside the band are skipped. Both edges must be
# swept, to 1e-6 of the band, with five points at least, so a sweep that stops
# short of the band or steps over it fails.
proc rfmeas::band_least_db {frequencies responses low high} {
    set frequencies [numbers $frequencies frequencies]
    if {![string is list $responses]
            || [llength $responses] != [llength $frequencies]} {
        error "rfmeas: [llength $frequencies] frequencies but responses are not\
            as many {re im} pairs"
    }
    set low [positive $low "band low edge"]
    set high [positive $high "band high edge"]
    if {$high <= $low} {
        error "rfmeas: empty band \[$low, $high\]"
    }

    set slack [expr {1e-6*($high - $low)}]
    set band_frequencies {}
    set band_db {}
    foreach frequency $frequencies response $responses {
        if {$frequency < $low - $slack || $frequency > $high + $slack} {
            continue
        }
        lappend band_frequencies $frequency
        lappend band_db [db20 [cabs [complex $response response]]]
    }

    foreach edge [list $low $high] {
        set swept 0
        foreach frequency $band_frequencies {
            if {abs($frequency - $edge) <= $slack} {
                set swept 1
            }
        }
        if {!$swept} {
            error "rfmeas: band edge [format %.6g $edge] Hz not swept"
        }
    }
    if {[llength $band_frequencies] < 5} {
        error "rfmeas: [llength $band_frequencies] points in the band, five needed"
    }

    lassign [extreme min $band_db] least index
    return [list $least [lindex $band_frequencies $index]]
}

# ==============================================================================
# Gain compression
# ==============================================================================

proc rfmeas::lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term*($x - $xj)/($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# One compression level of the chain from a wrdata table holding time,
# v(src), v(rfout), v(vsup) and i(vsup). Returns {pin_dbm pout_dbm pdc_w}:
# the available input power from the open-circuit source behind rsource,
# the fundamental into rload and the supply power, over whole cycles.
proc rfmeas::level_powers {table freq start cycles rsource rload} {
    foreach name {time v(src) v(rfout) v(vsup) i(vsup)} {
        if {![dict exists $table $name]} {
            error "rfmeas: level table has no $name"
        }
    }
    set times [dict get $table time]
    set source [cabs [fourier $times [dict get $table v(src)] $freq $start $cycles]]
    set pin [dbm_of_watts [expr {$source**2/(8.0*[positive $rsource "source resistance"])}]]
    set output [cabs [fourier $times [dict get $table v(rfout)] $freq $start $cycles]]
    set pout [dbm_of_watts [power_of_peak $output $rload]]
    set supply {}
    foreach v [dict get $table v(vsup)] i [dict get $table i(vsup)] {
        lappend supply [expr {-$v*$i}]
    }
    set stop [expr {$start + $cycles/double($freq)}]
    return [list $pin $pout [mean $times $supply $start $stop]]
}

# Levels are {pin_dbm pout_dbm pdc_w} with the small-signal reference first.
proc rfmeas::compression {levels} {
    if {![string is list $levels] || [llength $levels] < 3} {
        error "rfmeas: compression needs at least three levels"
    }

    # Levels
    set pins {}
    set compressions {}
    set pdcs {}
    foreach level $levels {
        if {![string is list $level] || [llength $level] != 3} {
            error "rfmeas: level is not {pin_dbm pout_dbm pdc_w}: \"$level\""
        }
        lassign $level pin pout pdc
        set pin [number $pin pin_dbm]
        set pout [number $pout pout_dbm]
        set pdc [positive $pdc pdc_w]
        if {[llength $pins] > 0 && $pin <= [lindex $pins end]} {
            error "rfmeas: pin not strictly increasing at $pin dBm"
        }
        if {[llength $pins] == 0} {
            set gain [expr {$pout - $pin}]
        }
        lappend pins $pin
        lappend compressions [expr {$gain - ($pout - $pin)}]
        lappend pdcs $pdc
    }
    if {[lindex $compressions 1] >= 0.3} {
        error "rfmeas: second level already compressed by\
            [format %.3g [lindex $compressions 1]] dB"
    }

    # Crossing
    set upper 0
    for {set index 1} {$index < [llength $pins]} {incr index} {
        if {[lindex $compressions $index] >= 1.0} {
            set upper $index
            break
        }
    }
    if {$upper == 0} {
        error "rfmeas: compression never reaches 1 dB"
    }

    # A quadratic through the two levels below the crossing and the upper one
    # keeps the Rapp p = 1 error near 0.03 dB, where linear interpolation in
    # dBm errs by up to 0.2 dB. The reference level is too far below to serve
    # as a fit point.
    if {$upper >= 3} {
        set fit [list [expr {$upper - 2}] [expr {$upper - 1}] $upper]
    } elseif {$upper + 1 < [llength $pins]} {
        set fit [list [expr {$upper - 1}] $upper [expr {$upper + 1}]]
    } else {
        set fit [list [expr {$upper - 1}] $upper]
    }
    set xs {}
    set cs {}
    set ps {}
    foreach index $fit {
        lappend xs [lindex $pins $index]
        lappend cs [lindex $compressions $index]
        lappend ps [lindex $pdcs $index]
    }

    # The fit passes below 1 dB at the lower level and at or above it at the
    # upper level, so bisection finds the single root in between.
    set low [lindex $pins $upper-1]
    set high [lindex $pins $upper]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5*($low + $high)}]
        if {[lagrange $xs $cs $middle] < 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set icp [expr {0.5*($low + $high)}]
    set ocp [expr {$icp + $gain - 1.0}]
    set pdc [lagrange $xs $ps $icp]
    if {$pdc <= 0} {
        error "rfmeas: interpolated pdc is not positive: $pdc"
    }
    set pae [expr {100.0*([watts_of_dbm $ocp] - [watts_of_dbm $icp])/$pdc}]

    return [dict create ocp1db_dbm $ocp icp1db_dbm $icp pae_pct $pae \
        gain_db $gain interval $upper]
}

# ==============================================================================
# Reporting
# ==============================================================================

proc rfmeas::print_figure {name value} {
    if {$name eq ""} {
        error "rfmeas: figure name is empty"
    }
    puts "$name = [format %.6g [number $value $name]]"
}

# ==============================================================================
# Neutralization
# ==============================================================================

# Capacitance from a driven node to a gate held at AC ground. The current is
# the one flowing into the gate, so a capacitor C reads -j omega C v.
proc rfmeas::coupling {omega drive current} {
    set ratio [cdiv [complex $current "gate current"] [complex $drive "drain drive"]]
    return [expr {-[lindex $ratio 1]/$omega}]
}

# One side of a pair: its own drain's drive and its gate's current, once with
# the drains driven differentially and once in common mode. Returns the
# capacitances in farads and the residual |Cgd - Cn| in percent of Cgd.
proc rfmeas::neutralization {omega dm_drive dm_current cm_drive cm_current} {
    set omega [positive $omega omega]
    set dm [coupling $omega $dm_drive $dm_current]
    set cm [coupling $omega $cm_drive $cm_current]
    set cgd [expr {0.5*($cm + $dm)}]
    set cn [expr {0.5*($cm - $dm)}]
    if {$cgd <= 0} {
        error "rfmeas: Cgd is not positive ($cgd F from C_dm $dm F and\
            C_cm $cm F), check the sign of the gate current"
    }
    return [dict create c_dm $dm c_cm $cm cgd $cgd cn $cn \
        residual_pct [expr {100.0*abs($dm)/$cgd}]]
}

# Sides are {name result ...} of neutralization results. Returns the name and
# result of the largest residual, the first on a tie.
proc rfmeas::worst_side {sides} {
    if {![string is list $sides] || [llength $sides] == 0
            || [llength $sides] % 2 != 0} {
        error "rfmeas: sides are not {name result ...}: \"$sides\""
    }
    set residuals {}
    foreach {name result} $sides {
        if {![string is list $result] || [llength $result] % 2 != 0
                || ![dict exists $result residual_pct]} {
            error "rfmeas: side $name has no residual_pct"
        }
        lappend residuals [dict get $result residual_pct]
    }
    set index [expr {2*[lindex [extreme max $residuals] 1]}]
    return [lrange $sides $index $index+1]
}

# ==============================================================================
# Pair modes and ringing
# ==============================================================================

# Differential (first - second) and common-mode (mean) waveforms of a pair
proc rfmeas::pair_modes {first second} {
    set first [numbers $first "first side"]
    set second [numbers $second "second side"]
    if {[llength $first] != [llength $second]} {
        error "rfmeas: sides have [llength $first] and [llength $second] samples"
    }
    set differential {}
    set common {}
    foreach a $first b $second {
        lappend differential [expr {$a - $b}]
        lappend common [expr {0.5*($a + $b)}]
    }
    return [list $differential $common]
}

# Frequency from the rising crossings of the window's mean level, timed by
# linear interpolation. Two whole periods are the least it accepts.
proc rfmeas::ringing_frequency {times values start stop} {
    set level [mean $times $values $start $stop]
    lassign [window_of $times $values $start $stop] window_times window_values
    set crossings {}
    set t_prev [lindex $window_times 0]
    set v_prev [lindex $window_values 0]
    foreach t [lrange $window_times 1 end] v [lrange $window_values 1 end] {
        if {$v_prev < $level && $v >= $level} {
            lappend crossings [expr {$t_prev
                + ($level - $v_prev)*($t - $t_prev)/($v - $v_prev)}]
        }
        set t_prev $t
        set v_prev $v
    }
    if {[llength $crossings] < 3} {
        error "rfmeas: [llength $crossings] rising crossings from $start to\
            $stop, two whole periods needed"
    }
    return [expr {([llength $crossings] - 1)
                  /([lindex $crossings end] - [lindex $crossings 0])}]
}

# ==============================================================================
# Envelopes and settling
# ==============================================================================

# Measure of consecutive windows of whole cycles from start, as {end value}
# pairs. The windows stop where the next would pass stop, and measure is
# called with times, values, freq, the window's start and its span.
proc rfmeas::windowed {times values freq start stop cycles measure} {
    lassign [waveform $times $values] times values
    set freq [positive $freq frequency]
    set start [number $start start]
    set stop [number $stop stop]
    set cycles [count $cycles cycles]

    set span [expr {$cycles/$freq}]
    set windows [expr {int(floor(($stop - $start)/$span + 1e-9))}]
    if {$windows < 1} {
        error "rfmeas: no window of $cycles cycles fits in \[$start, $stop\]"
    }
    set result {}
    for {set index 0} {$index < $windows} {incr index} {
        set from [expr {$start + $index*$span}]
        lappend result [list [expr {$from + $span}] \
            [{*}$measure $times $values $freq $from $span]]
    }
    return $result
}

# Fundamental amplitude in consecutive windows of whole cycles from start,
# as {end amplitude} pairs
proc rfmeas::envelope {times values freq start stop cycles} {
    windowed $times $values $freq $start $stop $cycles [list apply {
        {times values freq from span} {
            cabs [window_phasor $times $values $freq $from $span]
        } ::rfmeas}]
}

# First upward crossing of level after from, by linear interpolation
proc rfmeas::rising_edge {times values level from} {
    lassign [waveform $times $values] times values
    set level [number $level level]
    set from [number $from from]
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t > $from && $v_prev < $level && $v >= $level} {
            return [expr {$t_prev + ($level - $v_prev)*($t - $t_prev)/($v - $v_prev)}]
        }
        set t_prev $t
        set v_prev $v
    }
    error "rfmeas: no rising crossing of $level after $from"
}

# End of the last envelope window whose amplitude lies more than tolerance_db
# from final. An envelope that never leaves the band has no edge to time, so
# it is an error.
proc rfmeas::settling_time {envelope final tolerance_db} {
    set final [positive $final "final amplitude"]
    set tolerance_db [positive $tolerance_db tolerance]
    if {![string is list $envelope] || [llength $envelope] == 0} {
        error "rfmeas: envelope is not a non-empty list"
    }
    set high [expr {$final*10**($tolerance_db/20.0)}]
    set low [expr {$final*10**(-$tolerance_db/20.0)}]
    set settled ""
    foreach point $envelope {
        if {[llength $point] != 2} {
            error "rfmeas: envelope point \"$point\" is not {time amplitude}"
        }
        lassign $point t amplitude
        set amplitude [number $amplitude "envelope amplitude"]
        if {$amplitude > $high || $amplitude < $low} {
            set settled [number $t "envelope time"]
        }
    }
    if {$settled eq ""} {
        error "rfmeas: the envelope never leaves $tolerance_db dB of its final value"
    }
    return $settled
}

# Peak-to-peak swing in consecutive windows of whole cycles from start, as
# {end swing} pairs. Unlike the fundamental of envelope, the swing also
# shows a ringing far from freq.
proc rfmeas::swing_envelope {times values freq start stop cycles} {
    windowed $times $values $freq $start $stop $cycles [list apply {
        {times values freq from span} {
            lassign [window $times $values $from [expr {$from + $span}]] \
                window_times window_values
            check_density $window_times [expr {1.0/$freq}]
            expr {[tcl::mathfunc::max {*}$window_values]
                  - [tcl::mathfunc::min {*}$window_values]}
        } ::rfmeas}]
}

proc rfmeas::envelope_points {envelope} {
    if {![string is list $envelope] || [llength $envelope] == 0} {
        error "rfmeas: envelope is not a non-empty list"
    }
    set result {}
    foreach point $envelope {
        if {![string is list $point] || [llength $point] != 2} {
            error "rfmeas: envelope point \"$point\" is not {time amplitude}"
        }
        lassign $point t amplitude
        lappend result [list [number $t "envelope time"] \
            [number $amplitude "envelope amplitude"]]
    }
    return $result
}

# Time from drive_off to the end of the last envelope window above fraction
# of reference, zero when none is. A ringing that lasts into the last window
# reads that window's end, so a sustained oscillation gives the whole span.
proc rfmeas::ringdown {envelope drive_off reference fraction} {
    set drive_off [number $drive_off "drive-off time"]
    set reference [positive $reference "reference amplitude"]
    set fraction [positive $fraction fraction]
    set threshold [expr {$fraction*$reference}]
    set last $drive_off
    foreach point [envelope_points $envelope] {
        lassign $point t amplitude
        if {$t <= $drive_off} {
            error "rfmeas: envelope window ending at $t is not after drive-off"
        }
        if {$amplitude > $threshold} {
            set last $t
        }
    }
    return [expr {$last - $drive_off}]
}

# Largest amplitude of the last count windows in dB against reference. A
# silent tail is floored at -240 dB, so that it still gives a number.
proc rfmeas::tail_db {envelope reference count} {
    set reference [positive $reference "reference amplitude"]
    set count [count $count count]
    set points [envelope_points $envelope]
    if {[llength $points] < $count} {
        error "rfmeas: [llength $points] envelope windows, $count needed"
    }
    set largest 0.0
    foreach point [lrange $points end-[expr {$count - 1}] end] {
        set largest [expr {max($largest, abs([lindex $point 1]))}]
    }
    return [db20 [expr {max($largest, 1e-12*$reference)/$reference}]]
}

# ==============================================================================
# Gain steps
# ==============================================================================

# Gains in dB at the settings from full gain down, each step the loss that
# the next setting adds, then the range from the first to the last
proc rfmeas::steps {gains} {
    set gains [numbers $gains gains]
    if {[llength $gains] < 2} {
        error "rfmeas: steps need at least two gains"
    }
    set result {}
    foreach upper [lrange $gains 0 end-1] lower [lrange $gains 1 end] {
        lappend result [expr {$upper - $lower}]
    }
    lappend result [expr {[lindex $gains 0] - [lindex $gains end]}]
    return $result
}

# Prints step1_db and on, one a step, and range_db
proc rfmeas::print_steps {gains} {
    set steps [steps $gains]
    set index 0
    foreach step [lrange $steps 0 end-1] {
        print_figure step[incr index]_db $step
    }
    print_figure range_db [lindex $steps end]
}

# Largest change between neighbours of a sequence, and the index of the
# later of the two
proc rfmeas::largest_change {values} {
    set changes {}
    foreach step [lrange [steps $values] 0 end-1] {
        lappend changes [expr {abs($step)}]
    }
    lassign [extreme max $changes] change index
    return [list $change [expr {$index + 1}]]
}

package provide rfmeas 1.0
