# ==============================================================================
# model.test: the SystemVerilog model against the fitted curves
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl amfit.tcl]

# Icarus is needed, and a missing one fails these tests
proc simulate {table samples} {
    global root
    set folder [tcltest::temporaryDirectory]
    set stimulus [file join $folder stimulus.txt]
    set response [file join $folder response.txt]
    set image [file join $folder model.vvp]
    set channel [open $stimulus w]
    foreach sample $samples {
        puts $channel [format "%.12e %.12e" {*}$sample]
    }
    close $channel
    file delete $response
    exec iverilog -g2012 -Wall -Wno-timescale -P biapa_model_tb.TABLE=\"$table\" \
        -o $image [file join $root model biapa_model.sv] \
        [file join $root model biapa_model_tb.sv] 2>@1
    exec vvp -n $image +stimulus=$stimulus +response=$response
    set channel [open $response r]
    set result [split [string trim [read $channel]] \n]
    close $channel
    return $result
}

# Expected output of one input sample from the Tcl curves
proc expected {rows sample} {
    lassign $sample re im
    set power [expr {($re*$re + $im*$im)/100.0}]
    lassign [amfit::evaluate $rows [expr {10*log10($power/1e-3)}]] gain phase
    set magnitude [expr {10**($gain/20.0)}]
    set angle [expr {$phase*acos(-1.0)/180.0}]
    return [list [expr {$magnitude*($re*cos($angle) - $im*sin($angle))}] \
                 [expr {$magnitude*($re*sin($angle) + $im*cos($angle))}]]
}

set rows [amfit::fit {{-24 20 5} {-13 19.9 6} {-11 19.7 7} {-9 19.2 9}
                      {-7 18.4 12} {-5 17.2 16} {-3 15.8 21} {-1 14.2 27}}]
set table [makeFile {} model.tab]
amfit::write_table $table $rows {"test table"}

# Inputs below, inside and above the table, in all four quadrants
set samples {}
foreach pin {-40 -24 -20 -12.3 -8 -4.5 -1 2} quadrant {{1 0} {0 1} {-1 0} {0 -1} {0.6 0.8} {-0.8 0.6} {0.6 -0.8} {1 0}} {
    set amplitude [expr {sqrt(100.0*1e-3*10**($pin/10.0))}]
    lassign $quadrant c s
    lappend samples [list [expr {$amplitude*$c}] [expr {$amplitude*$s}]]
}

test model-curves {the model follows the Tcl curves within 1e-9 relative} -body {
    set worst 0.0
    foreach sample $samples line [simulate $table $samples] {
        lassign [expected $rows $sample] re im
        lassign $line out_re out_im
        set scale [expr {hypot($re, $im)}]
        set worst [expr {max($worst, hypot($out_re - $re, $out_im - $im)/$scale)}]
    }
    expr {$worst < 1e-9}
} -result 1

test model-zero {no input gives no output} -body {
    simulate $table {{0 0}}
} -result {{0.000000000000e+00 0.000000000000e+00}}

test model-garbled-table {a garbled table stops the model} -body {
    set bad [makeFile "3\n-24 20 5 0 0\n-10 19 6 0\n-6 18 8 0 0" bad.tab]
    simulate $bad {{0.1 0}}
} -returnCodes error -match glob -result {*not five numbers*}

test model-swapped-table {a table whose rows are swapped stops the model} -body {
    set bad [makeFile "3\n-24 20 5 0 0\n-6 18 8 0 0\n-10 19 6 0 0" swapped.tab]
    simulate $bad {{0.1 0}}
} -returnCodes error -match glob -result {*pin not rising*}

test model-missing-table {a missing table stops the model} -body {
    simulate [file join [tcltest::temporaryDirectory] none.tab] {{0.1 0}}
} -returnCodes error -match glob -result {*cannot open*}

file delete [file join [tcltest::temporaryDirectory] stimulus.txt] \
    [file join [tcltest::temporaryDirectory] response.txt] \
    [file join [tcltest::temporaryDirectory] model.vvp]
cleanupTests
