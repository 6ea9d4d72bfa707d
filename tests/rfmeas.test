# ==============================================================================
# rfmeas.test: waveform and network measurement checks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl rfmeas.tcl]

set pi [expr {acos(-1.0)}]

# ==============================================================================
# Helpers
# ==============================================================================

# Complex or vector values, error relative to the expected magnitude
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

# Every element relative to itself, absolute where zero is expected
proc each {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a]} {
            return 0
        }
        if {abs($a - $e) > $tolerance*($e == 0 ? 1.0 : abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch complex1e-3 [list near 1e-3]
customMatch complex1e-4 [list near 1e-4]
customMatch each1e-2    [list each 1e-2]
customMatch each1e-3    [list each 1e-3]
customMatch each1e-9    [list each 1e-9]

# Non-uniform grid, steps between 0.5 and 1.5 times the nominal step
proc grid {stop step} {
    set times {}
    set t 0.0
    set k 0
    while {$t < $stop + 2*$step} {
        lappend times $t
        set fraction [expr {fmod($k*0.6180339887, 1.0)}]
        set t [expr {$t + $step*(0.5 + $fraction)}]
        incr k
    }
    return $times
}

# Sum of A cos(2 pi f t + phi) for tones {A f phi}
proc tones {times components} {
    set values {}
    foreach t $times {
        set v 0.0
        foreach component $components {
            lassign $component amplitude freq phase
            set v [expr {$v + $amplitude*cos(2*acos(-1.0)*$freq*$t + $phase)}]
        }
        lappend values $v
    }
    return $values
}

proc temporary {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ==============================================================================
# read_table
# ==============================================================================

test read-table-tran {transient table with two real vectors} -body {
    set table [rfmeas::read_table [file join $here cases tran_rc.txt]]
    list [dict keys $table] [llength [dict get $table time]] \
        [lindex [dict get $table time] 29] [lindex [dict get $table v(out)] 29] \
        [llength [dict get $table v(in)]]
} -result {{time v(in) v(out)} 59 8.51200000e-08 2.15997142e-02 59}

test read-table-ac {complex vector comes back as {re im} pairs} -body {
    set table [rfmeas::read_table [file join $here cases ac_rc.txt]]
    list [dict keys $table] [dict get $table frequency] \
        [lindex [dict get $table v(out)] 2]
} -result {{frequency v(out)} {1.00000000e+03 1.00000000e+04 1.00000000e+05\
    1.00000000e+06} {7.16956800e-01 -4.50477243e-01}}

test read-table-truncated {a short row fails} -body {
    rfmeas::read_table [file join $here cases tran_rc_truncated.txt]
} -returnCodes error -match glob -result {*line 31*2 fields, header has 3}

test read-table-missing {a missing file fails} -body {
    rfmeas::read_table [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-table-empty {an empty file fails} -setup {
    set path [temporary ""]
} -body {
    rfmeas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*empty file*}

test read-table-header-only {a header without rows fails} -setup {
    set path [temporary " time v(a)\n"]
} -body {
    rfmeas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no data rows*}

test read-table-no-header {numbers on the first line fail} -setup {
    set path [temporary " 0 1\n 1 2\n"]
} -body {
    rfmeas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no header*}

test read-table-garbled {non-numeric and NaN fields fail} -setup {
    set first [temporary " time v(a)\n 0 1\n 1e-9 abc\n"]
    set second [temporary " time v(a)\n 0 1\n 1e-9 nan\n"]
} -body {
    list [catch {rfmeas::read_table $first}] [catch {rfmeas::read_table $second}]
} -cleanup {
    file delete $first $second
} -result {1 1}

test read-table-multiscale {a scale column per vector fails} -setup {
    set path [temporary " frequency v(a) v(a) frequency v(b) v(b)\n\
        1 1 0 1 2 0\n"]
} -body {
    rfmeas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*repeated*}

# ==============================================================================
# read_printed
# ==============================================================================

test read-printed {frequency written by print fc > file} -body {
    rfmeas::read_printed [file join $here cases print_fc.txt] fc
} -result 2483500000.0

test read-printed-missing {a missing file fails} -body {
    rfmeas::read_printed [file join $here cases no_such_file.txt] fc
} -returnCodes error -match glob -result {*no such file*}

test read-printed-other {a file without the vector fails} -body {
    rfmeas::read_printed [file join $here cases print_fc.txt] freq
} -returnCodes error -match glob -result {*0 values of freq*}

test read-printed-garbled {a value that is no number fails} -setup {
    set first [temporary "fc = 2.4835e+0x\n"]
    set second [temporary "fc = \n"]
} -body {
    list [catch {rfmeas::read_printed $first fc}] \
         [catch {rfmeas::read_printed $second fc}]
} -cleanup {
    file delete $first $second
} -result {1 1}

test read-printed-twice {two values of one vector fail} -setup {
    set path [temporary "fc = 2.4e+09\nfc = 2.4835e+09\n"]
} -body {
    rfmeas::read_printed $path fc
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*2 values of fc*}

# ==============================================================================
# fourier
# ==============================================================================

set f0 2.4e9
set fine [grid 4e-9 2e-12]

test fourier-cos {A cos(wt + phi) gives A exp(j phi)} -body {
    rfmeas::fourier $fine [tones $fine [list {0.7 2.4e9 0.6}]] $f0 0.31e-9 5
} -match complex1e-4 -result [list [expr {0.7*cos(0.6)}] [expr {0.7*sin(0.6)}]]

test fourier-negative-phase {negative phase keeps its sign} -body {
    rfmeas::fourier $fine [tones $fine [list {1.3 2.4e9 -2.0}]] $f0 0.5e-9 4
} -match complex1e-4 -result [list [expr {1.3*cos(-2.0)}] [expr {1.3*sin(-2.0)}]]

test fourier-sin {A sin(wt) gives -jA} -body {
    set values {}
    foreach t $fine {
        lappend values [expr {0.5*sin(2*$pi*$f0*$t)}]
    }
    rfmeas::fourier $fine $values $f0 0.2e-9 6
} -match complex1e-4 -result {0.0 -0.5}

test fourier-harmonic {third harmonic read beside a fundamental and DC} -body {
    set values [tones $fine [list {1.0 2.4e9 0.3} {0.2 7.2e9 -1.0} {0.4 0 0}]]
    list {*}[rfmeas::fourier $fine $values $f0 0.3e-9 5 3] \
         {*}[rfmeas::fourier $fine $values $f0 0.3e-9 5 2]
} -match complex1e-3 -result [list [expr {0.2*cos(-1.0)}] [expr {0.2*sin(-1.0)}] 0 0]

test fourier-outside {window past the data fails} -body {
    rfmeas::fourier $fine [tones $fine {{1 2.4e9 0}}] $f0 2e-9 6
} -returnCodes error -match glob -result {*outside data*}

test fourier-before {window before the data fails} -body {
    rfmeas::fourier $fine [tones $fine {{1 2.4e9 0}}] $f0 -1e-10 2
} -returnCodes error -match glob -result {*outside data*}

test fourier-sparse {under 16 samples per harmonic period fails} -body {
    set coarse [grid 4e-9 20e-12]
    rfmeas::fourier $coarse [tones $coarse {{1 2.4e9 0}}] $f0 0.3e-9 5 2
} -returnCodes error -match glob -result {*fewer than 16 samples*}

test fourier-garbled {bad arguments fail} -body {
    set values [tones $fine {{1 2.4e9 0}}]
    list [catch {rfmeas::fourier $fine [lrange $values 1 end] $f0 0.3e-9 5}] \
         [catch {rfmeas::fourier $fine [lreplace $values 9 9 NaN] $f0 0.3e-9 5}] \
         [catch {rfmeas::fourier $fine $values $f0 0.3e-9 2.5}] \
         [catch {rfmeas::fourier $fine $values 0 0.3e-9 5}] \
         [catch {rfmeas::fourier $fine $values $f0 0.3e-9 5 0}] \
         [catch {rfmeas::fourier [lreverse $fine] $values $f0 0.3e-9 5}] \
         [catch {rfmeas::fourier {} {} $f0 0.3e-9 5}]
} -result {1 1 1 1 1 1 1}

# ==============================================================================
# harmonic_dbc
# ==============================================================================

# 0.1 of the fundamental is -20 dBc and 0.05 is -26.02 dBc, so a factor of
# 2 or harmonics read in each other's place moves the answer by 6 dB
test harmonic-dbc {second and third harmonics against the fundamental} -body {
    set values [tones $fine {{0.8 2.4e9 0.3} {0.08 4.8e9 1.1} {0.04 7.2e9 -0.7} {0.2 0 0}}]
    list [rfmeas::harmonic_dbc $fine $values $f0 0.3e-9 5 2] \
         [rfmeas::harmonic_dbc $fine $values $f0 0.3e-9 5 3]
} -match each1e-3 -result {-20.0 -26.0206}

test harmonic-dbc-order {swapped harmonic amplitudes swap the answers} -body {
    set values [tones $fine {{0.8 2.4e9 0.3} {0.04 4.8e9 1.1} {0.08 7.2e9 -0.7}}]
    list [rfmeas::harmonic_dbc $fine $values $f0 0.3e-9 5 2] \
         [rfmeas::harmonic_dbc $fine $values $f0 0.3e-9 5 3]
} -match each1e-3 -result {-26.0206 -20.0}

test harmonic-dbc-larger {a harmonic above the fundamental reads positive} -body {
    rfmeas::harmonic_dbc $fine [tones $fine {{0.1 2.4e9 0} {0.2 4.8e9 0}}] $f0 0.3e-9 5 2
} -match each1e-3 -result 6.0206

test harmonic-dbc-garbled {a fundamental, bad harmonic or missing data fails} -body {
    set values [tones $fine {{1 2.4e9 0} {0.1 4.8e9 0}}]
    list [catch {rfmeas::harmonic_dbc $fine $values $f0 0.3e-9 5 1}] \
         [catch {rfmeas::harmonic_dbc $fine $values $f0 0.3e-9 5 2.5}] \
         [catch {rfmeas::harmonic_dbc $fine [lrange $values 1 end] $f0 0.3e-9 5 2}] \
         [catch {rfmeas::harmonic_dbc $fine [lreplace $values 9 9 nan] $f0 0.3e-9 5 2}] \
         [catch {rfmeas::harmonic_dbc {} {} $f0 0.3e-9 5 2}] \
         [catch {rfmeas::harmonic_dbc $fine [tones $fine {{0 2.4e9 0}}] $f0 0.3e-9 5 2}]
} -result {1 1 1 1 1 1}

# ==============================================================================
# nonharmonic
# ==============================================================================

set long [grid 13e-9 3e-12]

test nonharmonic-subharmonic {1.2 GHz spur larger than the 3.04 GHz one} -body {
    set values [tones $long {{1.0 2.4e9 0.2} {0.3 4.8e9 1.0} {0.02 1.2e9 0.5}
                             {0.008 3.04e9 -0.7}}]
    rfmeas::nonharmonic $long $values $f0 0.1e-9 30 3
} -match each1e-3 -result {0.02 1.2e9}

test nonharmonic-spur {3.04 GHz spur larger than the 1.2 GHz one} -body {
    set values [tones $long {{1.0 2.4e9 0.2} {0.3 4.8e9 1.0} {0.008 1.2e9 0.5}
                             {0.02 3.04e9 -0.7}}]
    rfmeas::nonharmonic $long $values $f0 0.1e-9 30 3
} -match each1e-3 -result {0.02 3.04e9}

test nonharmonic-one-cycle {one cycle fails} -body {
    rfmeas::nonharmonic $long [tones $long {{1 2.4e9 0}}] $f0 0.1e-9 1 3
} -returnCodes error -match glob -result {*one cycle*}

test nonharmonic-outside {window past the data fails} -body {
    rfmeas::nonharmonic $long [tones $long {{1 2.4e9 0}}] $f0 1e-9 30 3
} -returnCodes error -match glob -result {*outside data*}

# ==============================================================================
# Window statistics
# ==============================================================================

# Samples (0, 0) (1, 2) (3, -2) (4, 1) (7, 4), window [0.5, 6]
#   edges      v(0.5) = 1, v(6) = 3
#   area       0.75 + 0 - 0.5 + 4 = 4.25 over 5.5
set ramp_times  {0 1 3 4 7}
set ramp_values {0 2 -2 1 4}

test window-mean {trapezoid mean with interpolated edges} -body {
    rfmeas::mean $ramp_times $ramp_values 0.5 6
} -match each1e-9 -result [expr {4.25/5.5}]

test window-extremes {maximum, minimum and peak-to-peak} -body {
    list [rfmeas::maximum $ramp_times $ramp_values 0.5 6] \
         [rfmeas::minimum $ramp_times $ramp_values 0.5 6] \
         [rfmeas::peak_to_peak $ramp_times $ramp_values 0.5 6]
} -match each1e-9 -result {3 -2 5}

test window-extremes-negated {negated waveform swaps the extremes} -body {
    set negated {}
    foreach v $ramp_values {
        lappend negated [expr {-$v}]
    }
    list [rfmeas::maximum $ramp_times $negated 0.5 6] \
         [rfmeas::minimum $ramp_times $negated 0.5 6] \
         [rfmeas::peak_to_peak $ramp_times $negated 0.5 6]
} -match each1e-9 -result {2 -3 5}

test window-inner {window between two samples} -body {
    list [rfmeas::mean $ramp_times $ramp_values 1.5 2.5] \
         [rfmeas::maximum $ramp_times $ramp_values 1.5 2.5]
} -match each1e-9 -result {0 1}

test window-empty {empty window fails} -body {
    list [catch {rfmeas::mean $ramp_times $ramp_values 2 2}] \
         [catch {rfmeas::maximum $ramp_times $ramp_values 3 2}]
} -result {1 1}

test window-outside {window outside the data fails} -body {
    list [catch {rfmeas::mean $ramp_times $ramp_values 5 8}] \
         [catch {rfmeas::minimum $ramp_times $ramp_values -1 2}] \
         [catch {rfmeas::peak_to_peak $ramp_times $ramp_values 8 9}]
} -result {1 1 1}

test window-garbled {garbled waveforms fail} -body {
    list [catch {rfmeas::mean {0 1 1 2} {0 1 2 3} 0 2}] \
         [catch {rfmeas::mean {0 1 2} {0 1} 0 2}] \
         [catch {rfmeas::maximum {0 1 2} {0 x 2} 0 2}] \
         [catch {rfmeas::minimum {0 1 2} {0 1 2} 0 y}]
} -result {1 1 1 1}

# ==============================================================================
# Conversions
# ==============================================================================

test conversions-db {decibels and dBm} -body {
    list [rfmeas::db10 100] [rfmeas::db20 100] [rfmeas::db20 0.5] \
         [rfmeas::dbm_of_watts 2] [rfmeas::watts_of_dbm -10] \
         [rfmeas::power_of_peak 10 50]
} -match each1e-9 -result [list 20 40 [expr {-20*log10(2)}] \
    [expr {30 + 10*log10(2)}] 1e-4 1.0]

test conversions-round-trip {dBm round trip} -body {
    rfmeas::dbm_of_watts [rfmeas::watts_of_dbm 17.3]
} -match each1e-9 -result 17.3

test conversions-bad {non-positive and garbled arguments fail} -body {
    list [catch {rfmeas::db10 0}] [catch {rfmeas::db20 -1}] \
         [catch {rfmeas::dbm_of_watts 0}] [catch {rfmeas::watts_of_dbm abc}] \
         [catch {rfmeas::power_of_peak 1 0}] [catch {rfmeas::power_of_peak -1 50}] \
         [catch {rfmeas::db10 Inf}]
} -result {1 1 1 1 1 1 1}

# ==============================================================================
# Complex helpers
# ==============================================================================

test complex-arithmetic {sum, difference, product, quotient} -body {
    list {*}[rfmeas::cadd {1 2} {3 -1}] {*}[rfmeas::csub {1 2} {3 -1}] \
         {*}[rfmeas::cmul {1 2} {3 -1}] {*}[rfmeas::cdiv {5 5} {3 -1}]
} -match each1e-9 -result {4 1 -2 3 5 5 1 2}

test complex-magnitude {magnitude and conjugate} -body {
    list [rfmeas::cabs {3 -4}] {*}[rfmeas::conj {1 2}]
} -match each1e-9 -result {5 1 -2}

test complex-bad {zero divisor and garbled numbers fail} -body {
    list [catch {rfmeas::cdiv {1 1} {0 0}}] [catch {rfmeas::cadd {1} {1 1}}] \
         [catch {rfmeas::cmul {1 a} {1 1}}] [catch {rfmeas::cabs {1 2 3}}] \
         [catch {rfmeas::conj {}}]
} -result {1 1 1 1 1}

# ==============================================================================
# mu
# ==============================================================================

# S11 = S22 = 0.5, S21 = 2, S12 = 0.1
#   delta = 0.25 - 0.2 = 0.05, |S22 - 0.5 * 0.05| = 0.475, |S12 S21| = 0.2
#   mu    = 0.75 / 0.675 = 1.1111111111
test mu-stable {real S-parameters, mu above one} -body {
    rfmeas::mu {0.5 0} {0.1 0} {2 0} {0.5 0}
} -match each1e-9 -result 1.1111111111

# S12 = 0.3
#   delta = 0.25 - 0.6 = -0.35, |0.5 + 0.175| = 0.675, |S12 S21| = 0.6
#   mu    = 0.75 / 1.275 = 0.58823529412
test mu-unstable {more feedback, mu below one} -body {
    rfmeas::mu {0.5 0} {0.3 0} {2 0} {0.5 0}
} -match each1e-9 -result 0.58823529412

# S11 = j0.5, S22 = 0.5, S21 = 2, S12 = 0.1
#   delta               = j0.25 - 0.2
#   conj(S11) delta     = -j0.5 (-0.2 + j0.25) = 0.125 + j0.1
#   |S22 - 0.125 - j0.1| = sqrt(0.140625 + 0.01) = 0.38810437255
#   mu                  = 0.75 / 0.58810437255 = 1.2752838458
# Dropping the conjugate would give 0.75 / 0.83295030278 = 0.90041
test mu-conjugate {phase of S11 enters through its conjugate} -body {
    rfmeas::mu {0 0.5} {0.1 0} {2 0} {0.5 0}
} -match each1e-9 -result 1.2752838458

test mu-bad {zero denominator and garbled input fail} -body {
    list [catch {rfmeas::mu {0 0} {0 0} {2 0} {0 0}}] \
         [catch {rfmeas::mu {0.5 0} {0.1} {2 0} {0.5 0}}] \
         [catch {rfmeas::mu {0.5 0} {0.1 0} {2 NaN} {0.5 0}}]
} -result {1 1 1}

# ==============================================================================
# extreme
# ==============================================================================

test extreme-order {worst first and worst last} -body {
    list [rfmeas::extreme max {9 2 5}] [rfmeas::extreme max {2 5 9}] \
         [rfmeas::extreme min {-3 2 5}] [rfmeas::extreme min {2 5 -3}]
} -result {{9.0 0} {9.0 2} {-3.0 0} {-3.0 2}}

test extreme-bad {empty, non-numeric and unknown selector fail} -body {
    list [catch {rfmeas::extreme max {}}] [catch {rfmeas::extreme min {1 a 3}}] \
         [catch {rfmeas::extreme mean {1 2}}] [catch {rfmeas::extreme max {1 NaN}}]
} -result {1 1 1 1}

# ==============================================================================
# band_least_db
# ==============================================================================

# Eleven points from 2.400 to 2.4835 GHz, magnitude 5 except dips of
# magnitude 2 at the given indices
proc band_sweep {dips {low 2.4e9} {high 2.4835e9} {count 11}} {
    set frequencies {}
    set responses {}
    for {set index 0} {$index < $count} {incr index} {
        lappend frequencies [expr {$low + $index*($high - $low)/($count - 1)}]
        lappend responses [expr {$index in $dips ? {-1.2 1.6} : {3 -4}}]
    }
    return [list $frequencies $responses]
}

test band-least-known {magnitude 2 in the middle reads 6.0206 dB} -body {
    rfmeas::band_least_db {*}[band_sweep 5] 2.4e9 2.4835e9
} -match each1e-9 -result {6.0205999133 2.44175e9}

test band-least-order {least at the low edge and at the high edge} -body {
    list [rfmeas::band_least_db {*}[band_sweep 0] 2.4e9 2.4835e9] \
         [rfmeas::band_least_db {*}[band_sweep 10] 2.4e9 2.4835e9]
} -match glob -result {{6.0205999* 2400000000.0} {6.0205999* 2483500000.0}}

test band-least-outside {points outside the band are skipped} -body {
    lassign [band_sweep {}] frequencies responses
    set frequencies [list 2.3e9 {*}$frequencies 2.6e9]
    set responses [list {0.1 0} {*}$responses {0 0.1}]
    rfmeas::band_least_db $frequencies $responses 2.4e9 2.4835e9
} -match each1e-9 -result {13.979400087 2.4e9}

test band-least-short {a sweep short of either edge fails} -body {
    list [catch {rfmeas::band_least_db {*}[band_sweep {} 2.4e9 2.48e9] \
             2.4e9 2.4835e9} first] $first \
         [catch {rfmeas::band_least_db {*}[band_sweep {} 2.41e9 2.4835e9] \
             2.4e9 2.4835e9} second] $second
} -match glob -result {1 {*2.4835e+09 Hz not swept} 1 {*2.4e+09 Hz not swept}}

test band-least-sparse {four points in the band fail} -body {
    rfmeas::band_least_db {*}[band_sweep {} 2.4e9 2.4835e9 4] 2.4e9 2.4835e9
} -returnCodes error -match glob -result {*4 points in the band*}

test band-least-garbled {garbled, unequal or zero responses fail} -body {
    lassign [band_sweep {}] frequencies responses
    list [catch {rfmeas::band_least_db $frequencies \
             [lreplace $responses 3 3 {3}] 2.4e9 2.4835e9}] \
         [catch {rfmeas::band_least_db $frequencies \
             [lreplace $responses 3 3 {3 x}] 2.4e9 2.4835e9}] \
         [catch {rfmeas::band_least_db $frequencies \
             [lrange $responses 1 end] 2.4e9 2.4835e9}] \
         [catch {rfmeas::band_least_db [lreplace $frequencies 2 2 abc] \
             $responses 2.4e9 2.4835e9}] \
         [catch {rfmeas::band_least_db $frequencies \
             [lreplace $responses 3 3 {0 0}] 2.4e9 2.4835e9}] \
         [catch {rfmeas::band_least_db $frequencies $responses 2.4835e9 2.4e9}]
} -result {1 1 1 1 1 1}

# ==============================================================================
# compression
# ==============================================================================

# Levels of a Rapp amplifier (gain 20 dB, 50 ohm) with its exact input 1 dB
# compression point at pin1 dBm.
proc rapp_levels {smoothness pin1} {
    set gain 10.0
    set knee [expr {(10**($smoothness/10.0) - 1)**(1.0/(2*$smoothness))}]
    set vin1 [expr {sqrt(100*1e-3*10**($pin1/10.0))}]
    set vsat [expr {$gain*$vin1/$knee}]
    set levels {}
    foreach pin {-25 -10 -8 -6 -4 -2 0 2} {
        set vin [expr {sqrt(100*1e-3*10**($pin/10.0))}]
        set vout [expr {$gain*$vin/(1 + ($gain*$vin/$vsat)**(2*$smoothness))
                        **(1.0/(2*$smoothness))}]
        set pout [expr {10*log10($vout**2/100/1e-3)}]
        lappend levels [list $pin $pout [expr {0.05 + 10**($pout/10.0)*1e-3}]]
    }
    return $levels
}

test compression-rapp {OCP1dB within 0.2 dB across a 2 dB interval} -body {
    set worst 0.0
    foreach smoothness {1 2 3 5} {
        for {set step 0} {$step <= 8} {incr step} {
            set pin1 [expr {-4 + 0.25*$step}]
            set result [rfmeas::compression [rapp_levels $smoothness $pin1]]
            set error [expr {abs([dict get $result ocp1db_dbm] - ($pin1 + 19))}]
            set worst [expr {max($worst, $error)}]
        }
    }
    expr {$worst < 0.2}
} -result 1

# Compression 0, 0, 0.4, 0.8, 1.2 dB at -25, -6, -4, -2, 0 dBm with gain 20 dB
#   crossing    pin = -1 dBm, pout = -1 + 20 - 1 = 18 dBm
#   pdc         0.25 W halfway between 0.2 W and 0.3 W
#   pae         (63.095734448 - 0.79432823472) mW / 250 mW = 24.920562485 %
test compression-known {linear compression read exactly} -body {
    set result [rfmeas::compression {{-25 -5 0.05} {-6 14 0.05} {-4 15.6 0.1}
                                     {-2 17.2 0.2} {0 18.8 0.3}}]
    dict with result {
        list $gain_db $icp1db_dbm $ocp1db_dbm $pae_pct $interval
    }
} -match each1e-9 -result {20 -1 18 24.920562485 4}

# Compression 0, -0.1, -0.2, 0.4, 1.6 dB at -25, -6, -4, -2, 0 dBm
#   fit through -4, -2, 0 dBm  c = 1.6 + 0.75 p + 0.075 p^2
#   c = 1                      p^2 + 10 p + 8 = 0, p = -5 + sqrt(17)
test compression-expansion {gain expansion ahead of compression} -body {
    set result [rfmeas::compression {{-25 -5 0.05} {-6 14.1 0.05} {-4 16.2 0.1}
                                     {-2 17.6 0.2} {0 18.4 0.3}}]
    list [dict get $result icp1db_dbm] [dict get $result ocp1db_dbm] \
         [dict get $result interval]
} -match each1e-9 -result [list [expr {-5 + sqrt(17)}] [expr {14 + sqrt(17)}] 4]

test compression-two-levels {fewer than three levels fail} -body {
    rfmeas::compression {{-25 -5 0.05} {0 18 0.3}}
} -returnCodes error -match glob -result {*at least three*}

test compression-order {pin not increasing fails} -body {
    rfmeas::compression {{-25 -5 0.05} {-6 14 0.05} {-6 15 0.1} {0 18 0.3}}
} -returnCodes error -match glob -result {*strictly increasing*}

test compression-early {second level compressed by 0.3 dB fails} -body {
    rfmeas::compression {{-25 -5 0.05} {-6 13.7 0.05} {-4 15 0.1} {0 18 0.3}}
} -returnCodes error -match glob -result {*already compressed*}

test compression-never {compression under 1 dB fails} -body {
    rfmeas::compression {{-25 -5 0.05} {-6 14 0.05} {-4 15.5 0.1} {0 19.1 0.3}}
} -returnCodes error -match glob -result {*never reaches 1 dB*}

test compression-garbled {garbled levels fail} -body {
    list [catch {rfmeas::compression {{-25 -5 0.05} {-6 abc 0.05} {0 18 0.3}}}] \
         [catch {rfmeas::compression {{-25 -5 0.05} {-6 14} {0 18 0.3}}}] \
         [catch {rfmeas::compression {{-25 -5 0.05} {-6 14 0} {0 18 0.3}}}] \
         [catch {rfmeas::compression {{-25 -5 0.05} {-6 14 NaN} {0 18 0.3}}}] \
         [catch {rfmeas::compression "\{-25 -5 0.05\} \{-6 14 0.05"}]
} -result {1 1 1 1 1}

# ==============================================================================
# level_powers
# ==============================================================================

# Source 2 V peak behind 50 ohm: 10 mW available, 10 dBm
# rfout 3 V peak into 50 ohm: 90 mW, 19.542425094 dBm
# supply 1.8 V drawing 10 mA with a ripple at twice the carrier: 18 mW
proc level_table {} {
    set freq 1e9
    set times {}
    set src {}
    set out {}
    set vsup {}
    set isup {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n*10e-9/2000}]
        set angle [expr {2*acos(-1.0)*$freq*$t}]
        lappend times $t
        lappend src [expr {2.0*cos($angle)}]
        lappend out [expr {3.0*cos($angle + 1.0)}]
        lappend vsup 1.8
        lappend isup [expr {-0.01*(1.0 + 0.5*cos(2*$angle))}]
    }
    return [dict create time $times v(src) $src v(rfout) $out v(vsup) $vsup i(vsup) $isup]
}

test level-powers {available, output and supply power of one level} -body {
    rfmeas::level_powers [level_table] 1e9 2e-9 5 50 50
} -match each1e-3 -result {10 19.542425094 0.018}

test level-powers-missing {a level table without a supply column fails} -body {
    rfmeas::level_powers [dict remove [level_table] i(vsup)] 1e9 2e-9 5 50 50
} -returnCodes error -match glob -result {*no i(vsup)*}

test level-powers-garbled {a garbled sample fails} -body {
    set table [level_table]
    dict set table v(rfout) [lreplace [dict get $table v(rfout)] 900 900 abc]
    rfmeas::level_powers $table 1e9 2e-9 5 50 50
} -returnCodes error -match glob -result {*not a finite number*}

# ==============================================================================
# print_figure
# ==============================================================================

test print-figure {six significant digits} -body {
    rfmeas::print_figure pout_dbm 12.3456789
} -output "pout_dbm = 12.3457\n"

test print-figure-bad {non-finite values fail} -body {
    list [catch {rfmeas::print_figure x NaN}] [catch {rfmeas::print_figure x Inf}] \
         [catch {rfmeas::print_figure x abc}]
} -result {1 1 1}

# ==============================================================================
# Envelopes and settling
# ==============================================================================

# A 1 GHz tone whose amplitude steps from 0.1 to 0.4 at 20 ns
proc stepped_tone {} {
    global pi
    set times [grid 40e-9 10e-12]
    set values {}
    foreach t $times {
        set amplitude [expr {$t < 20e-9 ? 0.1 : 0.4}]
        lappend values [expr {$amplitude*cos(2*$pi*1e9*$t + 0.3)}]
    }
    return [list $times $values]
}

test envelope-step {window amplitudes before and after a step} -body {
    lassign [stepped_tone] times values
    set envelope [rfmeas::envelope $times $values 1e9 10e-9 30e-9 2]
    concat [llength $envelope] [lindex $envelope 0] [lindex $envelope end]
} -match each1e-3 -result {10 12e-9 0.1 30e-9 0.4}

test envelope-short {a span shorter than one window fails} -body {
    lassign [stepped_tone] times values
    rfmeas::envelope $times $values 1e9 10e-9 11e-9 2
} -returnCodes error -match glob -result {*no window*}

test rising-edge {interpolated crossing after the given time} -body {
    rfmeas::rising_edge {0 1 2 3 4 5} {0 1 0 0 2 2} 0.5 1.5
} -match each1e-9 -result 3.25

test rising-edge-falling {a falling edge is not taken} -body {
    rfmeas::rising_edge {0 1 2 3} {2 1 0 0} 0.5 0
} -returnCodes error -match glob -result {*no rising crossing*}

test settling-time {end of the last window outside the band} -body {
    rfmeas::settling_time {{1 0.1} {2 0.8} {3 1.1} {4 0.96} {5 1.0}} 1.0 0.5
} -match each1e-9 -result 3

test settling-time-overshoot {an overshoot above the band counts too} -body {
    rfmeas::settling_time {{1 0.1} {2 0.99} {3 1.2} {4 1.0}} 1.0 0.5
} -match each1e-9 -result 3

test settling-time-step {a stepped tone settles at the first window past the step} -body {
    lassign [stepped_tone] times values
    rfmeas::settling_time [rfmeas::envelope $times $values 1e9 10e-9 30e-9 2] 0.4 0.5
} -match each1e-3 -result 20e-9

test settling-time-never {an envelope inside the band from the start fails} -body {
    rfmeas::settling_time {{1 1.0} {2 1.01}} 1.0 0.5
} -returnCodes error -match glob -result {*never leaves*}

test settling-time-garbled {a garbled amplitude fails} -body {
    rfmeas::settling_time {{1 0.1} {2 abc}} 1.0 0.5
} -returnCodes error -match glob -result {*not a finite number*}

# ==============================================================================
# Swing and ring-down
# ==============================================================================

# A 1 GHz tone of amplitude 1 gated off at 10 ns, then amplitude
# 0.5^k in the k-th whole cycle after drive-off, or growth^k
proc gated_tone {{ratio 0.5}} {
    global pi
    set times [grid 20e-9 10e-12]
    set values {}
    foreach t $times {
        if {$t < 10e-9} {
            set amplitude 1.0
        } else {
            set amplitude [expr {$ratio**(int(floor(($t - 10e-9)/1e-9)) + 1)}]
        }
        lappend values [expr {$amplitude*sin(2*$pi*1e9*$t)}]
    }
    return [list $times $values]
}

test swing-envelope-tone {peak-to-peak of a tone is twice its amplitude} -body {
    set times [grid 5e-9 10e-12]
    set envelope [rfmeas::swing_envelope $times [tones $times {{0.3 1e9 0.7}}] \
        1e9 0 5e-9 1]
    set swings {}
    foreach point $envelope {
        lappend swings [lindex $point 1]
    }
    concat [llength $envelope] [lindex $envelope 0 0] $swings
} -match each1e-3 -result {5 1e-9 0.6 0.6 0.6 0.6 0.6}

test swing-envelope-off-tone {a ringing far from the fundamental is seen} -body {
    set times [grid 4e-9 10e-12]
    set envelope [rfmeas::swing_envelope $times [tones $times {{0.2 3.3e9 0}}] \
        1e9 0 4e-9 2]
    list [lindex $envelope 0 1] [lindex $envelope 1 1]
} -match each1e-2 -result {0.4 0.4}

test swing-envelope-sparse {fewer than 16 samples a cycle fail} -body {
    set times [grid 5e-9 100e-12]
    rfmeas::swing_envelope $times [tones $times {{1 1e9 0}}] 1e9 0 5e-9 1
} -returnCodes error -match glob -result {*fewer than 16 samples*}

test ringdown-halving {the last cycle above 1% of the driven swing} -body {
    lassign [gated_tone] times values
    set driven [rfmeas::swing_envelope $times $values 1e9 5e-9 10e-9 1]
    set ringing [rfmeas::swing_envelope $times $values 1e9 10e-9 20e-9 1]
    list [lindex $driven 0 1] \
        [rfmeas::ringdown $ringing 10e-9 [lindex $driven 0 1] 0.01] \
        [rfmeas::ringdown $ringing 10e-9 [lindex $driven 0 1] 0.02]
} -match each1e-3 -result {2 6e-9 5e-9}

test ringdown-sustained {a sustained ringing reads the whole span} -body {
    lassign [gated_tone 1.0] times values
    set ringing [rfmeas::swing_envelope $times $values 1e9 10e-9 20e-9 1]
    rfmeas::ringdown $ringing 10e-9 2.0 0.01
} -match each1e-9 -result 10e-9

test ringdown-growing {a growing ringing reads the whole span} -body {
    lassign [gated_tone 1.1] times values
    set ringing [rfmeas::swing_envelope $times $values 1e9 10e-9 20e-9 1]
    rfmeas::ringdown $ringing 10e-9 2.0 0.01
} -match each1e-9 -result 10e-9

test ringdown-quiet {nothing above the threshold reads zero} -body {
    rfmeas::ringdown {{11e-9 0.001} {12e-9 0.0005}} 10e-9 2.0 0.01
} -match each1e-9 -result 0

test ringdown-bad {early, garbled or empty envelopes and a zero reference fail} -body {
    list [catch {rfmeas::ringdown {{9e-9 0.5} {11e-9 0.1}} 10e-9 2.0 0.01}] \
        [catch {rfmeas::ringdown {{11e-9 x}} 10e-9 2.0 0.01}] \
        [catch {rfmeas::ringdown {{11e-9}} 10e-9 2.0 0.01}] \
        [catch {rfmeas::ringdown {} 10e-9 2.0 0.01}] \
        [catch {rfmeas::ringdown {{11e-9 0.1}} 10e-9 0 0.01}]
} -result {1 1 1 1 1}

test tail-db {largest of the last windows, in either order} -body {
    list [rfmeas::tail_db {{1 0.5} {2 0.02} {3 0.01}} 2.0 2] \
        [rfmeas::tail_db {{1 0.5} {2 0.01} {3 0.02}} 2.0 2] \
        [rfmeas::tail_db {{1 0.5} {2 0.01} {3 0.02}} 2.0 3]
} -match each1e-9 -result {-40 -40 -12.0411998265592}

test tail-db-silent {a silent tail is floored at -240 dB} -body {
    rfmeas::tail_db {{1 0} {2 0}} 2.0 2
} -match each1e-9 -result -240

test tail-db-short {more windows asked than given fail} -body {
    rfmeas::tail_db {{1 0.5} {2 0.01}} 2.0 3
} -returnCodes error -match glob -result {*2 envelope windows, 3 needed*}

# ==============================================================================
# worst_load
# ==============================================================================

test worst-load-order {worst first, in the middle and last} -body {
    set loads {a {x 1.0 y 7} b {x 3.0 y 5} c {x 2.0 y 6}}
    set reversed {c {x 2.0 y 6} b {x 3.0 y 5} a {x 1.0 y 7}}
    list [rfmeas::worst_load max $loads x] [rfmeas::worst_load max $reversed x] \
        [rfmeas::worst_load min $loads x] [rfmeas::worst_load min $reversed x] \
        [rfmeas::worst_load min $loads y]
} -result {{3.0 b} {3.0 b} {1.0 a} {1.0 a} {5.0 b}}

test worst-load-negative {dBc figures, the least negative is the worst} -body {
    rfmeas::worst_load max {50ohm {s -52.0} 0deg {s -31.5} 45deg {s -48.0}} s
} -result {-31.5 0deg}

test worst-load-bad {a missing figure, a garbled value or a bad list fails} -body {
    list [catch {rfmeas::worst_load max {a {x 1} b {y 2}} x} missing] $missing \
        [catch {rfmeas::worst_load max {a {x 1} b {x nan}} x}] \
        [catch {rfmeas::worst_load max {a {x 1} b} x}] \
        [catch {rfmeas::worst_load max {} x}] \
        [catch {rfmeas::worst_load worst {a {x 1}} x}]
} -result {1 {rfmeas: load b has no x} 1 1 1 1}

# ==============================================================================
# Gain steps
# ==============================================================================

test steps-known {each step is the loss that the next setting adds} -body {
    rfmeas::steps {19.5 16.4 13.5 10.2}
} -match each1e-9 -result {3.1 2.9 3.3 9.3}

test steps-rising {a setting with more gain gives a negative step} -body {
    rfmeas::steps {10.0 13.0}
} -match each1e-9 -result {-3.0 -3.0}

test steps-one {one gain has no step} -body {
    rfmeas::steps {19.5}
} -returnCodes error -match glob -result {*at least two*}

test steps-garbled {a garbled gain fails} -body {
    rfmeas::steps {19.5 abc 13.5}
} -returnCodes error -match glob -result {*not a finite number*}

test largest-change-rise {the largest change, rising} -body {
    rfmeas::largest_change {-15.0 -12.1 -9.2 -6.3 -6.2}
} -match each1e-9 -result {2.9 1}

test largest-change-fall {a fall counts as much as a rise, either order} -body {
    list {*}[rfmeas::largest_change {-6.0 -6.1 -15.2 -12.2}] \
         {*}[rfmeas::largest_change {-12.2 -15.2 -6.1 -6.0}]
} -match each1e-9 -result {9.1 2 9.1 2}

test largest-change-one {one value has no change} -body {
    rfmeas::largest_change {3.0}
} -returnCodes error -match glob -result {*at least two*}

test largest-change-garbled {a garbled value fails} -body {
    rfmeas::largest_change {3.0 x}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
