# ==============================================================================
# bench.tcl: shared steps of the command benches
# ==============================================================================

namespace eval bench {
    variable name bench
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# The variables that signoff sets for a command bench
proc bench::require {names} {
    global env
    foreach variable $names {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            fail "$variable is not set"
        }
    }
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A plain deck of benches/ without its title line, with each of its project
# includes made absolute, so that it runs from the bench's own folder
proc bench::deck_body {root deck includes} {
    set lines [split [rfmeas::read_text [file join $root benches $deck]] \n]
    set body [join [lrange $lines 1 end] \n]
    foreach path $includes {
        set include ".include $path"
        if {[string first $include $body] < 0} {
            fail "benches/$deck no longer includes $path"
        }
        set body [string map [list $include ".include [file join $root $path]"] $body]
    }
    return $body
}

# Places text ahead of the control block's .endc
proc bench::before_endc {body text} {
    set last [string last ".endc" $body]
    if {$last < 0} {
        fail "the deck has no control block"
    }
    return [string replace $body $last [expr {$last + 4}] "[string trim $text]\n.endc"]
}

# Writes the deck with the corner's header and netlist, and runs it
proc bench::ngspice {title body deck} {
    global env
    write_file $deck [join [list $title ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" $body] \n]
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck ($message), see [file join [pwd] $log]"
    }
}

# Runs a compiled Icarus bench and returns the figure of its last line,
# which must read "name = whole number"
proc bench::vvp_figure {image log figure args} {
    if {[catch {exec vvp -n $image {*}$args > $log 2>@1} message]} {
        fail "vvp $image failed ($message), see [file join [pwd] $log]"
    }
    set lines [split [string trim [rfmeas::read_text $log]] \n]
    if {![regexp "^$figure = (\[0-9\]+)\$" [lindex $lines end] -> value]} {
        fail "the last line of $log is not \"$figure = N\": \"[lindex $lines end]\""
    }
    return $value
}
