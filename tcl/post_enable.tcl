# ==============================================================================
# post_enable.tcl: power-down current and turn-on time of enable
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run        $env(SIGNOFF_DIR)
set vdd        [rfmeas::positive $env(SIGNOFF_VDD) vdd]
set freq       2.4e9
set off_start  250e-9
set off_stop   300e-9
set enable_at  340e-9
set stop       670e-9
set cycles     2
set final_span 24
set band_db    0.5

set table [rfmeas::read_table [file join $run enable.txt]]
set times [dict get $table time]

# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------

# i(vsup) is negative while the source delivers current
rfmeas::print_figure off_ua [expr {-1e6*[rfmeas::mean $times \
    [dict get $table i(vsup)] $off_start $off_stop]}]

# ------------------------------------------------------------------------------
# Turn-on
# ------------------------------------------------------------------------------

# The final value is the last 24 cycles of the run, and the turn-on is timed
# from pa_en crossing mid-supply at the bias generator's pin.
set enabled [rfmeas::rising_edge $times [dict get $table v(pa_en)] \
    [expr {0.5*$vdd}] $enable_at]
set last [expr {$stop - $final_span/$freq}]
set output [rfmeas::cabs [rfmeas::fourier $times [dict get $table v(rfout)] \
    $freq $last $final_span]]
set source [rfmeas::cabs [rfmeas::fourier $times [dict get $table v(src)] \
    $freq $last $final_span]]
set envelope [rfmeas::envelope $times [dict get $table v(rfout)] $freq \
    $enabled $stop $cycles]
set settled [rfmeas::settling_time $envelope $output $band_db]

rfmeas::print_figure ton_ns [expr {1e9*($settled - $enabled)}]
rfmeas::print_figure gain_db [rfmeas::db20 [expr {2.0*$output/$source}]]
rfmeas::print_figure enable_ns [expr {1e9*$enabled}]
