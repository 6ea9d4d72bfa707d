# ==============================================================================
# post_ramp.tcl: turn-on and settled gains of the ramp bench
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run      $env(SIGNOFF_DIR)
set vdd      [rfmeas::positive $env(SIGNOFF_VDD) vdd]
set freq     2.4e9
set cycles   2
set settled  24
set band_db  0.5

# Each setting is requested on a falling clock edge and held until the next
# request, so its settled gain is taken over the 24 cycles before that.
set settings {
    m9 359.375e-9
    m6 453.125e-9
    m3 546.875e-9
    0  640.625e-9
}

set table [rfmeas::read_table [file join $run ramp.txt]]
set times [dict get $table time]
set output [dict get $table v(rfout)]
set source [dict get $table v(src)]

# ------------------------------------------------------------------------------
# Settled gain at each setting
# ------------------------------------------------------------------------------

set amplitudes {}
set gains {}
foreach {name end} $settings {
    set start [expr {$end - $settled/$freq}]
    set amplitude [rfmeas::cabs [rfmeas::fourier $times $output $freq $start $settled]]
    set drive [rfmeas::cabs [rfmeas::fourier $times $source $freq $start $settled]]
    set gain [rfmeas::db20 [expr {2.0*$amplitude/$drive}]]
    rfmeas::print_figure gain_${name}_db $gain
    dict set amplitudes $name $amplitude
    lappend gains $gain
}

# the settings from full gain down
set steps [rfmeas::steps [lreverse $gains]]
foreach index {1 2 3} {
    rfmeas::print_figure step${index}_db [lindex $steps $index-1]
}
rfmeas::print_figure range_db [lindex $steps 3]

# ------------------------------------------------------------------------------
# Turn-on at the -9 dB setting
# ------------------------------------------------------------------------------

set enabled [rfmeas::rising_edge $times [dict get $table v(pa_en)] \
    [expr {0.5*$vdd}] 0]
set envelope [rfmeas::envelope $times $output $freq $enabled \
    [dict get $settings m9] $cycles]
set on [rfmeas::settling_time $envelope [dict get $amplitudes m9] $band_db]
rfmeas::print_figure enable_ns [expr {1e9*$enabled}]
rfmeas::print_figure ton_ns [expr {1e9*($on - $enabled)}]
