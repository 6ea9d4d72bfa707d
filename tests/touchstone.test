# ==============================================================================
# touchstone.test: checks of the .s2p writer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl touchstone.tcl]
source $script

set sweep [file join $here cases touchstone_sweep.txt]

proc temporary {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a path that does not exist yet
proc scratch {} {
    set path [temporary ""]
    file delete $path
    return $path.s2p
}

# ==============================================================================
# s2p
# ==============================================================================

test s2p-known {S21 ahead of S12, frequency in GHz} -body {
    touchstone::s2p [rfmeas::read_table $sweep] {{corner tt}}
} -result [join {
    "! corner tt"
    "# GHZ S RI R 50"
    "1 1.000000000e-01 -2.000000000e-01 3.000000000e+00 -4.000000000e+00 1.000000000e-03 2.000000000e-03 -5.000000000e-01 2.500000000e-01"
    "2.4 1.100000000e-01 -2.100000000e-01 5.000000000e+00 6.000000000e+00 1.100000000e-03 2.100000000e-03 -5.100000000e-01 2.600000000e-01"
    "10 1.200000000e-01 -2.200000000e-01 -7.000000000e-01 8.000000000e-01 1.200000000e-03 2.200000000e-03 -5.200000000e-01 2.700000000e-01"
    ""} \n]

test s2p-by-name {columns are taken by name, not by place} -setup {
    set path [temporary [join {
        " frequency S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2 S_1_1 S_1_1"
        " 2.4e9 5 6 1.1e-3 2.1e-3 -0.51 0.26 0.11 -0.21"
        ""} \n]]
} -body {
    lindex [split [touchstone::s2p [rfmeas::read_table $path] {}] \n] 1
} -cleanup {
    file delete $path
} -result "2.4 1.100000000e-01 -2.100000000e-01 5.000000000e+00 6.000000000e+00\
    1.100000000e-03 2.100000000e-03 -5.100000000e-01 2.600000000e-01"

test s2p-missing-vector {a table without S_2_2 fails} -setup {
    set path [temporary " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1\n 1e9 0 0 0 0 1 0\n"]
} -body {
    touchstone::s2p [rfmeas::read_table $path] {}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no vector S_2_2*}

test s2p-real-vector {a real S_2_1 fails} -setup {
    set path [temporary " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_2 S_2_2\n 1e9 0 0 0 0 1 0 0\n"]
} -body {
    touchstone::s2p [rfmeas::read_table $path] {}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*S_2_1 at*not a complex*}

test s2p-frequency-order {a frequency that does not rise fails} -setup {
    set path [temporary [join {
        " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2"
        " 2e9 0 0 0 0 1 0 0 0"
        " 1e9 0 0 0 0 1 0 0 0"
        ""} \n]]
} -body {
    touchstone::s2p [rfmeas::read_table $path] {}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*does not rise*}

# ==============================================================================
# Command line
# ==============================================================================

test command-writes {comment names corner, commit and command} -setup {
    set output [scratch]
} -body {
    exec [info nameofexecutable] $script $sweep $output ff_cold 0123abc \
        "signoff sim signoff/biapa.toml sp --corner ff_cold"
    set channel [open $output]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] [llength $lines]
} -cleanup {
    file delete $output
} -result [list "! biapa S-parameters, corner ff_cold, commit 0123abc" \
    "! made by: signoff sim signoff/biapa.toml sp --corner ff_cold" 7]

test command-missing {a missing sweep fails and writes nothing} -setup {
    set output [scratch]
} -body {
    list [catch {exec [info nameofexecutable] $script \
        [file join $here cases no_such_file.txt] $output tt 0123abc make} message] \
        [file exists $output] [string match {*no such file*} $message]
} -cleanup {
    file delete $output
} -result {1 0 1}

test command-garbled {a truncated sweep fails and writes nothing} -setup {
    set channel [open $sweep]
    set text [read $channel]
    close $channel
    set path [temporary [string range $text 0 end-40]]
    set output [scratch]
} -body {
    list [catch {exec [info nameofexecutable] $script $path $output tt 0123abc make} \
        message] [file exists $output] [string match {*fields, header has 9*} $message]
} -cleanup {
    file delete $path $output $output.partial
} -result {1 0 1}

cleanupTests
