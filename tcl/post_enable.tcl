# ==============================================================================
# post_enable.tcl: turn-on time of enable
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run        $env(SIGNOFF_DIR)
set vdd        [rfmeas::positive $env(SIGNOFF_VDD) vdd]
set freq       2.4e9
set enable_at  50e-9
set cycles     2
set final_span 24
set band_db    0.5

set table [rfmeas::read_table [file join $run enable.txt]]
set times [dict get $table time]
set stop  [lindex $times end]

# ------------------------------------------------------------------------------
# Turn-on
# ------------------------------------------------------------------------------

# The turn-on is timed from pa_en crossing mid-supply at the bias
# generator's pin, against the small-signal gain at the operating point with
# pa_en high. The transient gain over the last 24 cycles must reach it too.
set enabled [rfmeas::rising_edge $times [dict get $table v(pa_en)] \
    [expr {0.5*$vdd}] $enable_at]
set point [rfmeas::read_table [file join $run enable_ac.txt]]
set reference [rfmeas::cabs [lindex [dict get $point gain_ac] 0]]
set last [expr {$stop - $final_span/$freq}]
set source [rfmeas::cabs [rfmeas::fourier $times [dict get $table v(src)] \
    $freq $last $final_span]]
set output [rfmeas::cabs [rfmeas::fourier $times [dict get $table v(rfout)] \
    $freq $last $final_span]]
set envelope [rfmeas::envelope $times [dict get $table v(rfout)] $freq \
    $enabled $stop $cycles]
set settled [rfmeas::settling_time $envelope [expr {0.5*$reference*$source}] $band_db]
set gain [rfmeas::db20 [expr {2.0*$output/$source}]]

rfmeas::print_figure ton_ns [expr {1e9*($settled - $enabled)}]
rfmeas::print_figure gain_db $gain
rfmeas::print_figure gain_ac_db [rfmeas::db20 $reference]
rfmeas::print_figure settled_db [expr {abs($gain - [rfmeas::db20 $reference])}]
rfmeas::print_figure enable_ns [expr {1e9*$enabled}]
