# ==============================================================================
# results.tcl: datasheet table of a sign-off run
# ==============================================================================

package require json
source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval results {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}

    # Design aims above each limit, in the row's own unit. They are printed
    # beside the margin and gate nothing.
    variable aims {
        gain   2
        ocp1db 1
        pae    3
        s12    10
        mu     0.2
    }
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# The [[spec]] rows of a signoff configuration and the files it includes, as
# a dict of row name to a dict of its keys
proc results::specs {path} {
    set specs {}
    foreach spec [dict get [crossings::read_config $path] spec] {
        if {![dict exists $spec figure]} {
            error "results: spec [dict get $spec name] has no figure"
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "results: spec [dict get $spec name] has neither min nor max"
        }
        dict set specs [dict get $spec name] $spec
    }
    return $specs
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# values.csv of a run: a dict of row to a dict of place to {value netlist}.
proc results::read_values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path does not start with the values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "results: $path line not understood: $line"
        }
        lassign $fields row where value unit netlist
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            error "results: $path has no number for $row at $where: $value"
        }
        dict set values $row $where [list $value $netlist]
    }
    return $values
}

# A figure that a bench printed as "name = value" in its post.log.
proc results::logged_figure {path name} {
    set channel [open $path]
    set figures [crossings::log_figures [list [read $channel]]]
    close $channel
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 1} {
        error "results: $path has no single figure $name"
    }
    return [dict get $figures $name]
}

# The post.log of the run of a row's bench at one corner.
proc results::post_log {run_dir spec corner} {
    set bench [lindex [split [dict get $spec figure] .] 0]
    return [file join $run_dir spec $bench $corner post.log]
}

# Netlists that a run simulated: the cells whose layout the run read are
# extracted, and every other cell is its schematic.
proc results::source {report_path} {
    set channel [open $report_path]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report inputs]} {
        error "results: $report_path lists no inputs"
    }
    set drawn {}
    foreach path [dict keys [dict get $report inputs]] {
        if {[file extension $path] in {.mag .gds}} {
            lappend drawn [file rootname [file tail $path]]
        }
    }
    if {[llength $drawn] == 0} {
        return schematic
    }
    return "extracted [join [lsort $drawn] {, }]"
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# Pair with the least margin to the row's limit, of a list of {place value}
proc results::worst {spec pairs} {
    if {[llength $pairs] == 0} {
        error "results: no figures for [dict get $spec name]"
    }
    set result [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[crossings::margin [lindex $pair 1] $spec]
                < [crossings::margin [lindex $result 1] $spec]} {
            set result $pair
        }
    }
    return $result
}

proc results::number {value} {
    if {$value != 0 && abs($value) < 1e-3} {
        return [format %.1e $value]
    }
    return [format %.4g $value]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# One markdown line for each row in order, from a run folder's values and
# logs. Rows that the run did not measure are left out.
proc results::table {specs values run_dir rows source} {
    variable corners
    variable aims
    set lines {}
    lappend lines "| Row | Limit | [join $corners { | }] | Worst | Margin | Aim | Source |"
    lappend lines "|[string repeat {---|} [expr {[llength $corners] + 6}]]"
    foreach row $rows {
        if {![dict exists $specs $row]} {
            error "results: no spec named $row"
        }
        set spec [dict get $specs $row]
        if {![dict exists $values $row]} {
            continue
        }
        set places [dict get $values $row]

        # rows judged on mismatch samples alone take each corner from its log
        set pairs {}
        set cells {}
        foreach corner $corners {
            if {[dict exists $places $corner]} {
                set value [lindex [dict get $places $corner] 0]
            } elseif {[llength [dict keys $places "* sample *"]]
                      && [file exists [set log [post_log $run_dir $spec $corner]]]} {
                set value [logged_figure $log [lindex [split [dict get $spec figure] .] 1]]
            } else {
                lappend cells ""
                continue
            }
            lappend pairs [list $corner $value]
            lappend cells [number $value]
        }
        foreach place [dict keys $places "* sample *"] {
            lappend pairs [list $place [lindex [dict get $places $place] 0]]
        }

        lassign [worst $spec $pairs] place value
        set margin [crossings::margin $value $spec]
        set aim ""
        if {[dict exists $aims $row]} {
            set aim [number [dict get $aims $row]]
            if {$margin < [dict get $aims $row]} {
                append aim " (short)"
            }
        }
        set notes {}
        if {[dict exists $spec unit] && [dict get $spec unit] ne ""} {
            lappend notes [dict get $spec unit]
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            lappend notes stretch
        }
        set label $row
        if {[llength $notes]} {
            append label " ([join $notes {, }])"
        }
        lappend lines "| $label | [crossings::limit_text $spec]\
            | [join $cells { | }] | $place | [number $margin] | $aim | $source |"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# tclsh tcl/results.tcl RUN_DIR CONFIG prints the table of every row.
if {[info exists argv0] && [file tail $argv0] eq "results.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/results.tcl RUN_DIR CONFIG"
        exit 2
    }
    lassign $argv run_dir config
    set specs [results::specs $config]
    set values [results::read_values [file join $run_dir spec values.csv]]
    set drawn [results::source [file join $run_dir report.json]]
    puts "Netlists: $drawn, every other cell from its schematic."
    puts ""
    set source [expr {$drawn eq "schematic" ? "schematic" : "extracted"}]
    puts [results::table $specs $values $run_dir [dict keys $specs] $source]
}
