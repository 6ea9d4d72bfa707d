# ==============================================================================
# post_steps.tcl: gain steps of the steps bench
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run $env(SIGNOFF_DIR)

set gains {}
set matches {}
foreach code {000 001 011 111} {
    set point [rfmeas::read_table [file join $run steps_$code.txt]]
    set gain [rfmeas::db20 [rfmeas::cabs [lindex [dict get $point S_2_1] 0]]]
    set match [rfmeas::db20 [rfmeas::cabs [lindex [dict get $point S_1_1] 0]]]
    rfmeas::print_figure gain_${code}_db $gain
    rfmeas::print_figure s11_${code}_db $match
    lappend gains $gain
    lappend matches $match
}

rfmeas::print_steps $gains
rfmeas::print_figure s11_worst_db [lindex [rfmeas::extreme max $matches] 0]
