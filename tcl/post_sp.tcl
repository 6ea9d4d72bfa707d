# ==============================================================================
# post_sp.tcl: S-parameter figures of the sp bench
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run $env(SIGNOFF_DIR)

# 2.4 GHz point
set point [rfmeas::read_table [file join $run sp_point.txt]]
foreach name {s11 s12 s21 s22} vector {S_1_1 S_1_2 S_2_1 S_2_2} {
    set value [lindex [dict get $point $vector] 0]
    rfmeas::print_figure ${name}_db [rfmeas::db20 [rfmeas::cabs $value]]
}

# least gain across the band
set band [rfmeas::read_table [file join $run sp_band.txt]]
lassign [rfmeas::band_least_db [dict get $band frequency] [dict get $band S_2_1] \
    2.4e9 2.4835e9] s21_band frequency
rfmeas::print_figure s21_band_db $s21_band
rfmeas::print_figure s21_band_ghz [expr {$frequency/1e9}]

# stability over the sweep
set sweep [rfmeas::read_table [file join $run sp_sweep.txt]]
set mus {}
foreach s11 [dict get $sweep S_1_1] s12 [dict get $sweep S_1_2] \
        s21 [dict get $sweep S_2_1] s22 [dict get $sweep S_2_2] {
    lappend mus [rfmeas::mu $s11 $s12 $s21 $s22]
}
lassign [rfmeas::extreme min $mus] mu_min index
rfmeas::print_figure mu_min $mu_min
rfmeas::print_figure mu_min_ghz [expr {[lindex [dict get $sweep frequency] $index]/1e9}]
