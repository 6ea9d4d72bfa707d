# ==============================================================================
# touchstone.tcl: sp sweep of the sp bench as a Touchstone file
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] rfmeas.tcl]

namespace eval touchstone {
    # Touchstone 2-port order, S21 ahead of S12
    variable columns {S_1_1 S_2_1 S_1_2 S_2_2}
}

# Text of a version 1 .s2p file, one line for each frequency of the table
proc touchstone::s2p {table comments} {
    variable columns
    if {![dict exists $table frequency]} {
        error "touchstone: the table has no frequency scale"
    }
    set frequencies [dict get $table frequency]
    foreach name $columns {
        if {![dict exists $table $name]} {
            error "touchstone: the table has no vector $name"
        }
        if {[llength [dict get $table $name]] != [llength $frequencies]} {
            error "touchstone: $name has [llength [dict get $table $name]]\
                points, the scale has [llength $frequencies]"
        }
    }

    set lines {}
    foreach comment $comments {
        lappend lines "! $comment"
    }
    lappend lines "# GHZ S RI R 50"

    set previous 0.0
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set frequency [rfmeas::positive [lindex $frequencies $index] frequency]
        if {$frequency <= $previous} {
            error "touchstone: frequency $frequency does not rise"
        }
        set previous $frequency

        set fields [list [format %.10g [expr {$frequency/1e9}]]]
        foreach name $columns {
            lassign [rfmeas::complex [lindex [dict get $table $name] $index] \
                "$name at $frequency Hz"] re im
            lappend fields [format %.9e $re] [format %.9e $im]
        }
        lappend lines [join $fields " "]
    }
    return "[join $lines \n]\n"
}

# Reads a wrdata sweep and writes it as .s2p, the output only when complete
proc touchstone::convert {sweep output comments} {
    set text [s2p [rfmeas::read_table $sweep] $comments]
    set partial $output.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $output
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh tcl/touchstone.tcl SWEEP OUTPUT CORNER COMMIT COMMAND"
        exit 2
    }
    lassign $argv sweep output corner commit command
    if {[catch {
        touchstone::convert $sweep $output [list \
            "biapa S-parameters, corner $corner, commit $commit" \
            "made by: $command"]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "touchstone: $output"
}
