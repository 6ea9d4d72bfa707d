# ==============================================================================
# post_pcomp.tcl: compression, efficiency and stress figures of pcomp
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run        $env(SIGNOFF_DIR)
set freq       [rfmeas::read_printed [file join $run freq.txt] fc]
set start      [expr {20/$freq}]
set cycles     30
set rsource    50.0
set rload      50.0
set harmonics  5

# differential and common-mode waveforms of two vectors of a table
proc modes {table first second} {
    return [rfmeas::pair_modes [dict get $table $first] [dict get $table $second]]
}

# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

set stop [expr {$start + $cycles/$freq}]
set levels {}
set rows {}
set spur_worst -Inf
set spur_where ""
for {set index 0} {$index < 8} {incr index} {
    set table [rfmeas::read_table [file join $run level$index.txt]]
    set times [dict get $table time]

    # available input power, output power and supply power
    set powers [rfmeas::level_powers $table $freq $start $cycles $rsource $rload]
    lassign $powers pin pout pdc
    lappend levels $powers
    set output [rfmeas::fourier $times [dict get $table v(rfout)] \
        $freq $start $cycles]

    # stage fundamentals, per side
    lassign [modes $table v(xdut.ddp) v(xdut.ddn)] driver_diff driver_cm
    set gate_diff [lindex [modes $table v(xdut.gpp) v(xdut.gpn)] 0]
    lassign [modes $table v(xdut.dpp) v(xdut.dpn)] drain_diff drain_cm
    set driver_drain [expr {0.5*[rfmeas::cabs [rfmeas::fourier $times \
        $driver_diff $freq $start $cycles]]}]
    set pa_gate [expr {0.5*[rfmeas::cabs [rfmeas::fourier $times \
        $gate_diff $freq $start $cycles]]}]
    set pa_drain [expr {0.5*[rfmeas::cabs [rfmeas::fourier $times \
        $drain_diff $freq $start $cycles]]}]

    # drain and drain-gate peaks of the power pair, drain peak of the driver
    set vds 0.0
    set vdg 0.0
    set driver_vds 0.0
    foreach side {p n} {
        set drain [dict get $table v(xdut.dp$side)]
        set vds [expr {max($vds, [rfmeas::maximum $times $drain $start $stop])}]
        set across [lindex [modes $table v(xdut.dp$side) v(xdut.gp$side)] 0]
        set vdg [expr {max($vdg, [rfmeas::maximum $times $across $start $stop])}]
        set drain [dict get $table v(xdut.dd$side)]
        set driver_vds [expr {max($driver_vds, [rfmeas::maximum $times $drain $start $stop])}]
    }

    # non-harmonic content, common mode at both pairs' drains and rfout,
    # each against the fundamental of its own node
    foreach {node wave reference} [list \
            driver_cm $driver_cm $driver_drain \
            pa_cm     $drain_cm  $pa_drain \
            rfout     [dict get $table v(rfout)] [rfmeas::cabs $output]] {
        lassign [rfmeas::nonharmonic $times $wave $freq $start $cycles \
            $harmonics] amplitude at
        set ratio [expr {[rfmeas::db20 [expr {max($amplitude, 1e-15)}]] \
            - [rfmeas::db20 $reference]}]
        if {$ratio > $spur_worst} {
            set spur_worst $ratio
            set spur_where [list $index $node $at]
        }
    }

    # second and third harmonics at rfout
    set hd {}
    foreach harmonic {2 3} {
        lappend hd [rfmeas::harmonic_dbc $times [dict get $table v(rfout)] \
            $freq $start $cycles $harmonic]
    }

    lappend rows [list $index $pin $pout [expr {$pout - $pin}] \
        [expr {1e3*$pdc}] $driver_drain $pa_gate $vds $vdg $driver_vds {*}$hd]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

puts [format "pcomp: fundamental at %.6g GHz" [expr {$freq/1e9}]]
puts [format "%-6s %9s %9s %8s %9s %10s %10s %8s %8s %9s %8s %8s" level pin_dbm \
    pout_dbm gain_db pdc_mw drv_drain_v pa_gate_v vds_v vdg_v drv_vds_v hd2_dbc hd3_dbc]
foreach row $rows {
    puts [format "%-6d %9.2f %9.2f %8.2f %9.2f %10.3f %10.3f %8.3f %8.3f %9.3f %8.1f %8.1f" \
        {*}$row]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach row $rows {
    lassign $row index pin pout gain pdc driver_drain pa_gate vds vdg driver_vds hd2 hd3
    rfmeas::print_figure level${index}_pin_dbm $pin
    rfmeas::print_figure level${index}_pout_dbm $pout
    rfmeas::print_figure level${index}_drv_drain_v $driver_drain
    rfmeas::print_figure level${index}_pa_gate_v $pa_gate
}

set reference [lindex $rows 0]
rfmeas::print_figure gain_db [lindex $reference 3]
rfmeas::print_figure pout_max_dbm [lindex $rows end 2]
rfmeas::print_figure vds_top_v [lindex $rows end 7]
rfmeas::print_figure vdg_top_v [lindex $rows end 8]
lassign $spur_where spur_level spur_node spur_freq
rfmeas::print_figure spur_dbc $spur_worst
rfmeas::print_figure spur_level $spur_level
rfmeas::print_figure spur_ghz [expr {$spur_freq/1e9}]
puts "pcomp: worst non-harmonic component at $spur_node"

# compression figures, left out when 1 dB is not reached or the second
# level is already 0.3 dB compressed
set result [rfmeas::compression $levels]
set upper [dict get $result interval]
set icp [dict get $result icp1db_dbm]
rfmeas::print_figure ocp1db_dbm [dict get $result ocp1db_dbm]
rfmeas::print_figure icp1db_dbm $icp
rfmeas::print_figure pae_pct [dict get $result pae_pct]

# stress, harmonics and driver compression at OCP1dB, linear in pin between
# the levels around it
set below [lindex $rows $upper-1]
set above [lindex $rows $upper]
set share [expr {($icp - [lindex $below 1])/([lindex $above 1] - [lindex $below 1])}]
foreach {name column} {vds_peak_v 7 vdg_peak_v 8 drv_vds_peak_v 9 hd2_dbc 10 hd3_dbc 11} {
    set low [lindex $below $column]
    set high [lindex $above $column]
    rfmeas::print_figure $name [expr {$low + $share*($high - $low)}]
}
set source_ref [expr {sqrt(8.0*$rsource*[rfmeas::watts_of_dbm [lindex $reference 1]])}]
set driver_gain_ref [expr {[lindex $reference 5]/$source_ref}]
set driver_gains {}
foreach row [list $below $above] {
    set source [expr {sqrt(8.0*$rsource*[rfmeas::watts_of_dbm [lindex $row 1]])}]
    lappend driver_gains [rfmeas::db20 [expr {$driver_gain_ref*$source/[lindex $row 5]}]]
}
lassign $driver_gains low high
rfmeas::print_figure drv_compression_db [expr {$low + $share*($high - $low)}]
