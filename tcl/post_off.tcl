# ==============================================================================
# post_off.tcl: supply current of the powered-down chain
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run       $env(SIGNOFF_DIR)
set vdd       [rfmeas::positive $env(SIGNOFF_VDD) vdd]
set off_start 250e-9
set off_stop  300e-9

set table [rfmeas::read_table [file join $run off.txt]]
set times [dict get $table time]

# pa_en must stay low, or the current is not that of the powered-down chain
set pa_en [rfmeas::maximum $times [dict get $table v(pa_en)] $off_start $off_stop]
if {$pa_en > 0.1*$vdd} {
    error "post_off: pa_en reached [format %.3f $pa_en] V while the chain should be off"
}

# i(vsup) is negative while the source delivers current
rfmeas::print_figure off_ua [expr {-1e6*[rfmeas::mean $times \
    [dict get $table i(vsup)] $off_start $off_stop]}]
