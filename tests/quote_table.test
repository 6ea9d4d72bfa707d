# ==============================================================================
# quote_table.test: quoted spec tables of signoff runs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl quote_table.tcl]

set case [file join $here cases quote_run]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    quote_test_[pid]]
file mkdir $scratch

# ==============================================================================
# Helpers
# ==============================================================================

proc case_lines {name} {
    global case
    return [quote::lines [file join $case $name]]
}

# A run folder under the scratch folder holding the given lines
proc run_folder {name values table} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach file {values.csv table.md} lines [list $values $table] {
        set channel [open [file join $folder $file] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $folder
}

proc swap {lines first second} {
    set held [lindex $lines $first]
    lset lines $first [lindex $lines $second]
    lset lines $second $held
    return $lines
}

set expected [join {
    {| Row | Limit | tt | ss_hot | Worst | Where | Status |}
    {|---|---|---|---|---|---|---|}
    {| gain (dB) | at least 12 | 19.26 | 14.73 | 14.727 | ss_hot | met on the schematic |}
    {| s12 (dB) | at most -25 | -119.7 to -118.4 (3 samples) |  | -118.38 | tt sample 3 | met on the schematic |}
    {| iq (mA) | at most 30 | 13.29 |  | 13.29 | tt | met on the schematic |}
    {| neut_drv (%) | at most 30 | 2.702 | 18.81 | 18.814 | ss_hot | met on the schematic |}
    {| s11 (dB) | at most -10 | -9.074 | -11.11 | -9.0742 | tt | missed on the schematic (stretch) |}
    {}
    {Rows with no figure, as table.md gives them:}
    {}
    {- OCP1dB of the real-number model (at least 8): not measured}
} \n]

# ==============================================================================
# Known answer
# ==============================================================================

test markdown-case {figures against corners with signoff's worst and status} -body {
    quote::markdown [quote::read_run $case] {tt ss_hot}
} -result $expected

test escaped-pipe {a pipe inside a description stays in its cell} -body {
    dict get [lindex [quote::read_table [file join $case table.md]] 3] about
} -result {driver pair's residual feedback |Cgd - Cn| as a share of its Cgd}

test corner-columns {columns follow the corners given, not the file} -body {
    set text [quote::markdown [quote::read_run $case] {ss_hot tt}]
    lindex [split $text \n] 2
} -result {| gain (dB) | at least 12 | 14.73 | 19.26 | 14.727 | ss_hot | met on the schematic |}

# ==============================================================================
# Order
# ==============================================================================

test corner-order-swapped {corner lines of a row swapped give the same table} -body {
    set folder [run_folder corners [swap [case_lines values.csv] 1 2] [case_lines table.md]]
    quote::markdown [quote::read_run $folder] {tt ss_hot}
} -result $expected

test samples-either-order {a sample range is least to greatest in both orders} -body {
    list [quote::cell {{tt sample 1} -118.4 {tt sample 2} -120.8} tt] \
        [quote::cell {{tt sample 1} -120.8 {tt sample 2} -118.4} tt]
} -result {{-120.8 to -118.4 (2 samples)} {-120.8 to -118.4 (2 samples)}}

test table-rows-swapped {table.md rows swapped against values.csv fail} -body {
    set folder [run_folder table_swapped [case_lines values.csv] \
        [swap [case_lines table.md] 2 3]]
    quote::read_run $folder
} -returnCodes error -match glob -result {*puts row gain at tt sample 3, where values.csv has no figure}

test value-rows-swapped {values.csv rows swapped against table.md fail} -body {
    set values [case_lines values.csv]
    set values [concat [lrange $values 0 0] [lrange $values 6 6] [lrange $values 1 5] \
        [lrange $values 7 end]]
    set folder [run_folder values_swapped $values [case_lines table.md]]
    quote::read_run $folder
} -returnCodes error -match glob -result {*row iq is in "mA" in values.csv and "dB" in table.md*}

# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

test values-missing {a run without values.csv fails} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    file copy -force [file join $case table.md] $folder
    quote::read_run $folder
} -returnCodes error -match glob -result {quote: cannot read */missing/values.csv}

test table-missing {a run without table.md fails} -body {
    set folder [file join $scratch no_table]
    file mkdir $folder
    file copy -force [file join $case values.csv] $folder
    quote::read_run $folder
} -returnCodes error -match glob -result {quote: cannot read */no_table/table.md}

test values-garbled {a value that is no number fails} -body {
    quote::read_values [file join $here cases values_garbled.csv]
} -returnCodes error -match glob -result {*line 3 has no number for gain at ss_hot*}

test table-garbled {a table line cut short fails} -body {
    set table [case_lines table.md]
    lset table 4 [string range [lindex $table 4] 0 40]
    set folder [run_folder cut [case_lines values.csv] $table]
    quote::read_run $folder
} -returnCodes error -match glob -result {*table.md line 5 not understood*}

test table-cells {a table line with a cell too few fails} -body {
    set table [case_lines table.md]
    lset table 2 {| small-signal gain at 2.4 GHz | at least 12 | 14.727 | dB | ss_hot | met |}
    set folder [run_folder cells [case_lines values.csv] $table]
    quote::read_run $folder
} -returnCodes error -match glob -result {*line 3 has 6 cells, not 8}

test values-header {values.csv without its header fails} -body {
    set folder [run_folder header [lrange [case_lines values.csv] 1 end] [case_lines table.md]]
    quote::read_run $folder
} -returnCodes error -match glob -result {*does not start with "row,where,value,unit,netlist"}

test corner-unlisted {a figure at a corner with no column fails} -body {
    quote::markdown [quote::read_run $case] {tt}
} -returnCodes error -match glob -result {*row gain has a figure at ss_hot, which is no column}

test place-swept {a figure of a supply sweep at an unlisted corner fails} -body {
    set values [case_lines values.csv]
    lset values 1 {gain,ff_hot vdd=1.62,19.2595,dB,schematic}
    set table [case_lines table.md]
    set folder [run_folder swept $values $table]
    quote::markdown [quote::read_run $folder] {tt ss_hot}
} -returnCodes error -match glob -result {*row gain has a figure at ff_hot vdd=1.62, which is no column}

test place-setting {figures at the settings of an at list are quoted with them} -body {
    list [quote::cell {{tt vlogic=1.98} 0.3 {tt vlogic=1.62} 18.26 {ss_hot vlogic=1.62} 5} tt] \
         [quote::cell {{tt vlogic=1.62} 18.26 {tt vlogic=1.98} 0.3} tt]
} -result {{18.26 (vlogic=1.62), 0.3 (vlogic=1.98)} {18.26 (vlogic=1.62), 0.3 (vlogic=1.98)}}

test place-setting-garbled {a place with a setting that has no value fails} -body {
    quote::check_places {gain {places {{tt vdd=} 1}}} {tt}
} -returnCodes error -match glob -result {*row gain has a figure at tt vdd=, which is no column}

test values-repeated {a row given twice at one place fails} -body {
    set values [case_lines values.csv]
    set folder [run_folder repeated [linsert $values 2 [lindex $values 1]] [case_lines table.md]]
    quote::read_run $folder
} -returnCodes error -match glob -result {*line 3 repeats gain at tt}

# ==============================================================================
# Document
# ==============================================================================

set values_tt {
    row,where,value,unit,netlist
    gain,tt,19.2595,dB,schematic
    s11,tt,-9.07416,dB,schematic
}
set table_tt {
    {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    {|---|---|---|---|---|---|---|---|}
    {| gain | at least 12 | 19.26 | dB | tt | 19.26 | 19.26 | met on the schematic |}
    {| reflection | at most -10 | -9.0742 | dB | tt | -9.0742 | -9.0742 | missed on the schematic (stretch) |}
}
set values_hot {
    row,where,value,unit,netlist
    s11,ss_hot,-11.1082,dB,schematic
}
set table_hot {
    {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    {|---|---|---|---|---|---|---|---|}
    {| gain | at least 12 |  | dB |  |  |  | not measured |}
    {| reflection | at most -10 | -11.108 | dB | ss_hot | -11.108 | -11.108 | met on the schematic (stretch) |}
}

test rst-runs {two runs, one corner each, in one document} -body {
    set runs {}
    foreach name {tt hot} corner {tt ss_hot} status {0 1} {
        set folder [run_folder run_$name [set values_$name] [set table_$name]]
        lappend runs [dict create run [quote::read_run $folder] status $status \
            command "signoff sim x.toml sp --corner $corner"]
    }
    set text [quote::rst $runs {tt ss_hot} "Intro" "Pairs extracted." abc1234 "make crossings"]
    set lines [split $text \n]
    list [string match ".. Generated by make crossings *" [lindex $lines 0]] \
        [lsearch -inline -all -regexp $lines {^s11}] \
        [lsearch -inline -all -regexp $lines {^gain}] \
        [lsearch -inline $lines {- ss_hot: *}] \
        [lsearch -inline $lines {ss_hot *1}]
} -result [list 1 \
    [list {s11 (dB)  at most -10 -9.074 -11.11} \
        {s11  missed on the schematic (stretch) met on the schematic (stretch)}] \
    [list {gain (dB) at least 12 19.26} {gain met on the schematic}] \
    {- ss_hot: gain (at least 12), not measured} \
    {ss_hot 1}]

test rst-two-limits {a row with two limits across runs fails} -body {
    set runs {}
    foreach name {tt shifted} limit {{at least 12} {at least 13}} {
        set table [lreplace $table_tt 2 2 \
            "| gain | $limit | 19.26 | dB | tt | 19.26 | 19.26 | met on the schematic |"]
        set folder [run_folder run_$name $values_tt $table]
        lappend runs [dict create run [quote::read_run $folder] status 0 command x]
    }
    quote::rst $runs {tt} "" "" abc1234 "make crossings"
} -returnCodes error -match glob -result {*row gain has two limits*}

file delete -force $scratch
cleanupTests
