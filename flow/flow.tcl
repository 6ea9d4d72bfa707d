# ==============================================================================
# flow.tcl: stock flow of biapa_ctrl, then violations and slack
# ==============================================================================

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design biapa_ctrl
    variable names {violations setup_slack_slow_ns hold_slack_slow_ns
                    setup_slack_fast_ns hold_slack_fast_ns}
}

# ==============================================================================
# Figures
# ==============================================================================

# "figure NAME VALUE" lines of an openroad log, as a dict
proc flow::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![string match "figure *" $line]} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "flow: garbled figure line \"$line\""
        }
        dict set figures [lindex $line 1] [lindex $line 2]
    }
    return $figures
}

# Markers and the router's own report must agree on the count.
proc flow::violations {figures report} {
    if {![dict exists $figures violations]} {
        error "flow: no marker count"
    }
    set count [dict get $figures violations]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow: marker count $count is not a count"
    }
    set reported [regexp -all -line {^violation type:} $report]
    if {$reported != $count} {
        error "flow: $count markers against $reported violations in the report"
    }
    return $count
}

# The figures as "name = value" lines, in the order of names. signoff judges
# them, so a missing figure fails here and a bad one does not.
proc flow::lines {violations slow fast} {
    variable names
    set values [list $violations]
    foreach figures [list $slow $fast] {
        foreach key {setup hold} {
            if {![dict exists $figures $key]} {
                error "flow: no $key slack"
            }
            lappend values [dict get $figures $key]
        }
    }
    set lines {}
    foreach name $names value $values {
        if {$name eq "violations"} {
            lappend lines "violations = $value"
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return $lines
}

# ==============================================================================
# Runs
# ==============================================================================

proc flow::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The stock flow, with a fresh work folder because make would reuse a run
# of an older source. The machine is shared, so the flow gets two threads.
proc flow::stock {work} {
    variable root
    variable design
    global env
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # A parallel make of the project passes its job server and -k down, and
    # the stock flow's own make then stops between stages.
    unset -nocomplain env(MAKEFLAGS) env(MFLAGS) env(MAKELEVEL)
    if {[catch {exec make -C $env(FLOW_HOME) NUM_CORES=2 \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
            > $log 2>@1}]} {
        error "flow: the stock flow failed, see $log"
    }
    set database [file join $work results sky130hd $design base 6_final.odb]
    if {![file isfile $database]} {
        error "flow: the stock flow wrote no $database"
    }
    return $database
}

# One openroad session on the routed database at one corner. The SDC's
# set_load counts only once the SPEF is read again after it.
proc flow::session {corner library rules database sdc folder check_routes} {
    set spef [file join $folder $corner.spef]
    set drc [file join $folder $corner.drc.rpt]
    set script [file join $folder $corner.tcl]
    set lines [list "read_liberty $library" "read_db $database"]
    if {$check_routes} {
        file delete $drc
        lappend lines \
            "drt::check_drc -output_file $drc -marker_name routed" \
            "puts \"figure violations \[\[\[ord::get_db_block\] findMarkerCategory routed\] getMarkerCount\]\""
    }
    lappend lines \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file $rules" \
        "write_spef $spef" \
        "read_spef $spef" \
        "set ::clock_tree_built 1" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "read_spef $spef" \
        "puts \"figure setup \[sta::worst_slack -max\]\"" \
        "puts \"figure hold \[sta::worst_slack -min\]\""
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    set log [file join $folder $corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash $script > $log 2>@1}]} {
        error "flow: openroad failed at the $corner corner, see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^\[ERROR} $text]} {
        error "flow: openroad reported an error at the $corner corner, see $log"
    }
    set figures [figures $text]
    if {$check_routes} {
        if {![file isfile $drc]} {
            error "flow: the router check wrote no $drc"
        }
        dict set figures violations [violations $figures [read_text $drc]]
    }
    return $figures
}

proc flow::main {} {
    variable root
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            error "flow: $name does not name a folder"
        }
    }
    set libs [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]
    set corners [list \
        slow [file join $libs sky130_fd_sc_hd__ss_100C_1v60.lib] \
             [file join $rules rules.openrcx.sky130A.max.calibre] \
        fast [file join $libs sky130_fd_sc_hd__ff_n40C_1v95.lib] \
             [file join $rules rules.openrcx.sky130A.min.calibre]]
    foreach {corner library extraction} $corners {
        foreach path [list $library $extraction] {
            if {![file isfile $path]} {
                error "flow: $path is missing"
            }
        }
    }

    set work [file join $root build flow]
    set start [clock milliseconds]
    set database [stock $work]
    puts stderr [format "flow: stock flow took %.1f s" \
        [expr {([clock milliseconds] - $start)/1000.0}]]

    set folder [file join $work sta]
    file mkdir $folder
    set sdc [file join $root flow biapa_ctrl.sdc]
    foreach {corner library extraction} $corners {
        set figures($corner) [session $corner $library $extraction $database $sdc $folder \
            [expr {$corner eq "slow"}]]
    }
    puts [join [lines [dict get $figures(slow) violations] $figures(slow) $figures(fast)] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
