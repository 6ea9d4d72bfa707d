# ==============================================================================
# post_twotone.tcl: intercept of the transistor two-tone run
# ==============================================================================

set here [file dirname [info script]]
source [file join $here rfmeas.tcl]
source [file join $here twotone.tcl]

set run    $env(SIGNOFF_DIR)
set grid   10e6
set start  30e-9
set r0     50.0

# tones at 239 and 241 times the grid, products at 237 and 243
set table [rfmeas::read_table [file join $run twotone.txt]]
set times [dict get $table time]
set amplitudes {}
foreach harmonic {239 241 237 243} {
    lappend amplitudes [rfmeas::cabs [rfmeas::fourier $times \
        [dict get $table v(rfout)] $grid $start 1 $harmonic]]
}
set inputs {}
foreach harmonic {239 241} {
    set source [rfmeas::cabs [rfmeas::fourier $times [dict get $table v(src)] \
        $grid $start 1 $harmonic]]
    lappend inputs [rfmeas::dbm_of_watts [expr {$source**2/(8.0*$r0)}]]
}
set result [twotone::intercept $r0 {*}$amplitudes]

lassign $inputs low high
rfmeas::print_figure tone_in_dbm [expr {min($low, $high)}]
rfmeas::print_figure tone_dbm [dict get $result tone_dbm]
rfmeas::print_figure im3_dbc [expr {[dict get $result im3_dbm] - [dict get $result tone_dbm]}]
rfmeas::print_figure oip3_dbm [dict get $result oip3_dbm]
