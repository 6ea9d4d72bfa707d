# ==============================================================================
# post_idle.tcl: quiescent current and ringdown figures of idle
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run           $env(SIGNOFF_DIR)
set kick_start    150e-9
set kick_stop     160e-9
set idle_start    350e-9
set ripple_start  380e-9
set stop          400e-9

set table [rfmeas::read_table [file join $run idle.txt]]
set times [dict get $table time]

# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------

# i(vsup) is negative while the source delivers current
set supply [dict get $table i(vsup)]
rfmeas::print_figure iq_ma \
    [expr {-1e3*[rfmeas::mean $times $supply $idle_start $stop]}]

# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

lassign [rfmeas::pair_modes [dict get $table v(xdut.ddp)] \
    [dict get $table v(xdut.ddn)]] driver_dm driver_cm
lassign [rfmeas::pair_modes [dict get $table v(xdut.dpp)] \
    [dict get $table v(xdut.dpn)]] pa_dm pa_cm
set waves [dict create drv_dm $driver_dm drv_cm $driver_cm \
    pa_dm $pa_dm pa_cm $pa_cm rfout [dict get $table v(rfout)]]

# A kick that never reached the driver drains leaves nothing to ring down, so
# the run fails instead of passing on a silent chain.
foreach mode {dm cm} {
    set kick [expr {1e3*[rfmeas::peak_to_peak $times \
        [dict get $waves drv_$mode] $kick_start $kick_stop]}]
    rfmeas::print_figure kick_${mode}_mv $kick
    if {$kick < 1.0} {
        error "post_idle: the $mode kick moved the driver drains by only\
            [format %.3g $kick] mV"
    }
}

# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

set ripples {}
dict for {node wave} $waves {
    set ripple [expr {1e3*[rfmeas::peak_to_peak $times $wave \
        $ripple_start $stop]}]
    rfmeas::print_figure ripple_${node}_mv $ripple
    lappend ripples $ripple
}
lassign [rfmeas::extreme max $ripples] worst index
set worst_node [lindex [dict keys $waves] $index]
rfmeas::print_figure ripple_mv $worst
puts "idle: worst ripple at $worst_node"

# A swing under 1 mV is round-off or a decaying tail, so it is not timed
if {$worst >= 1.0} {
    set freq [rfmeas::ringing_frequency $times \
        [dict get $waves $worst_node] $ripple_start $stop]
    rfmeas::print_figure ripple_ghz [expr {$freq/1e9}]
} else {
    puts "idle: ripple under 1 mV, not timed"
}
