# ==============================================================================
# post_ramp.tcl: turn-on, settled gains and ramp steps of the ramp bench
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run      $env(SIGNOFF_DIR)
set vdd      [rfmeas::positive $env(SIGNOFF_VDD) vdd]
set freq     2.4e9
set period   31.25e-9
set cycles   2
set settled  24
set band_db  0.5

# Each setting is requested on a falling clock edge and held until the next
# request or the end of the run, so its settled gain is taken over the 24
# cycles before that.
set settings {
    m6 328.125e-9
    m3 421.875e-9
    0  515.625e-9
    m9 671.875e-9
}

set table [rfmeas::read_table [file join $run ramp.txt]]
set times [dict get $table time]
set output [dict get $table v(rfout)]
set source [dict get $table v(src)]

proc gain_before {end} {
    global times output source freq settled
    set start [expr {$end - $settled/$freq}]
    set amplitude [rfmeas::cabs [rfmeas::fourier $times $output $freq $start $settled]]
    set drive [rfmeas::cabs [rfmeas::fourier $times $source $freq $start $settled]]
    return [list [rfmeas::db20 [expr {2.0*$amplitude/$drive}]] $amplitude]
}

# ------------------------------------------------------------------------------
# Settled gain at each setting
# ------------------------------------------------------------------------------

foreach {name end} $settings {
    lassign [gain_before $end] gain amplitude
    rfmeas::print_figure gain_${name}_db $gain
    dict set gain_of $name $gain
    dict set amplitude_of $name $amplitude
}

# the settings from full gain down
rfmeas::print_steps [list [dict get $gain_of 0] [dict get $gain_of m3] \
    [dict get $gain_of m6] [dict get $gain_of m9]]

# ------------------------------------------------------------------------------
# Turn-on and the bias wait
# ------------------------------------------------------------------------------

# The chain turns on at -9 dB, and the controller switches the first cell
# out when its bias wait ends. The settled -9 dB gain is that at the end.
set enabled [rfmeas::rising_edge $times [dict get $table v(pa_en)] \
    [expr {0.5*$vdd}] 0]
set falling {}
foreach value [dict get $table v(att2)] {
    lappend falling [expr {-$value}]
}
set first_out [rfmeas::rising_edge $times $falling [expr {-0.5*$vdd}] $enabled]
set envelope [rfmeas::envelope $times $output $freq $enabled $first_out $cycles]
set on [rfmeas::settling_time $envelope [dict get $amplitude_of m9] $band_db]
rfmeas::print_figure enable_ns [expr {1e9*$enabled}]
rfmeas::print_figure wait_ns [expr {1e9*($first_out - $enabled)}]
rfmeas::print_figure ton_ns [expr {1e9*($on - $enabled)}]

# ------------------------------------------------------------------------------
# Clock-to-clock steps
# ------------------------------------------------------------------------------

# Gain over the 24 cycles before each rising clock edge from the end of the
# bias wait to the end of the run, each window after the cells of the
# previous edge have settled
set ends {}
set edge [expr {round($first_out/$period)*$period}]
while {$edge < [lindex $times end] - 1e-12} {
    lappend ends $edge
    set edge [expr {$edge + $period}]
}
lappend ends [lindex $times end]
set levels {}
foreach end $ends {
    lappend levels [lindex [gain_before $end] 0]
}
lassign [rfmeas::largest_change $levels] change index
rfmeas::print_figure clock_step_db $change
rfmeas::print_figure clock_step_ns [expr {1e9*[lindex $ends $index]}]
