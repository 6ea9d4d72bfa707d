# ==============================================================================
# post_rugged.tcl: load-mismatch and ring-down figures of rugged
# ==============================================================================

source [file join [file dirname [info script]] rfmeas.tcl]

set run            $env(SIGNOFF_DIR)
set freq           [rfmeas::read_printed [file join $run freq.txt] fc]
set icp            [rfmeas::read_printed [file join $run icp.txt] icp_dbm]
set probe_start    [expr {20/$freq}]
set start          [expr {30/$freq}]
set drive_off      [expr {60/$freq}]
set stop           [expr {108/$freq}]
set cycles         30
set driven_cycles  5
set tail_cycles    5
set settle         0.01
set harmonics      5
set rsource        50.0
set rmatched       50.0
set drives         {icp icp_plus4}
set phases         {0 45 90 135 180 225 270 315}

# available input power of an open-circuit source behind rsource
proc available_dbm {times source from} {
    global freq cycles rsource
    set amplitude [rfmeas::cabs [rfmeas::fourier $times $source $freq $from $cycles]]
    return [rfmeas::dbm_of_watts [expr {$amplitude**2/(8.0*$rsource)}]]
}

# fundamental power into a resistor
proc load_dbm {times wave rload from} {
    global freq cycles
    set amplitude [rfmeas::cabs [rfmeas::fourier $times $wave $freq $from $cycles]]
    return [rfmeas::dbm_of_watts [rfmeas::power_of_peak $amplitude $rload]]
}

# largest non-harmonic component against a fundamental amplitude, in dBc
proc spur_dbc {times wave reference} {
    global freq start cycles harmonics
    set amplitude [lindex [rfmeas::nonharmonic $times $wave $freq $start \
        $cycles $harmonics] 0]
    return [expr {[rfmeas::db20 [expr {max($amplitude, 1e-15)}]] \
        - [rfmeas::db20 $reference]}]
}

# ------------------------------------------------------------------------------
# Reference gain
# ------------------------------------------------------------------------------

set table [rfmeas::read_table [file join $run reference.txt]]
set times [dict get $table time]
set reference_pin [available_dbm $times [dict get $table v(src)] $probe_start]
set gain_ref [expr {[load_dbm $times [dict get $table v(rfout)] $rmatched \
    $probe_start] - $reference_pin}]

# ------------------------------------------------------------------------------
# Loaded runs
# ------------------------------------------------------------------------------

set results [dict create]
foreach drive $drives level {0 1} {
    set loads {}
    for {set load 0} {$load < 9} {incr load} {
        set rterm [rfmeas::read_printed [file join $run rterm$load.txt] rterm]
        set table [rfmeas::read_table [file join $run drive${level}_load$load.txt]]
        set times [dict get $table time]
        set label [expr {$load == 0 ? "50ohm" : "[lindex $phases $load-1]deg"}]

        set pin [available_dbm $times [dict get $table v(src)] $start]
        set pload [load_dbm $times [dict get $table v(tl)] $rterm $start]

        # non-harmonic content at rfout and at the power pair's common-mode
        # drains, each against the fundamental of its own node
        set rfout [dict get $table v(rfout)]
        set output [rfmeas::cabs [rfmeas::fourier $times $rfout $freq $start $cycles]]
        lassign [rfmeas::pair_modes [dict get $table v(xdut.dpp)] \
            [dict get $table v(xdut.dpn)]] drain_dm drain_cm
        set drain [expr {0.5*[rfmeas::cabs [rfmeas::fourier $times $drain_dm \
            $freq $start $cycles]]}]
        set spur_rfout [spur_dbc $times $rfout $output]
        set spur_cm [spur_dbc $times $drain_cm $drain]

        # drain and drain-gate peaks, driven and ringing
        set vds 0.0
        set vdg 0.0
        foreach side {p n} {
            set wave [dict get $table v(xdut.dp$side)]
            set vds [expr {max($vds, [rfmeas::maximum $times $wave $start $stop])}]
            set across [lindex [rfmeas::pair_modes $wave \
                [dict get $table v(xdut.gp$side)]] 0]
            set vdg [expr {max($vdg, [rfmeas::maximum $times $across $start $stop])}]
        }

        # ring-down of rfout and both drains against their driven swing
        set ringdown 0.0
        set tail -Inf
        foreach node {v(rfout) v(xdut.dpp) v(xdut.dpn)} {
            set wave [dict get $table $node]
            set driven [rfmeas::swing_envelope $times $wave $freq \
                [expr {$drive_off - $driven_cycles/$freq}] $drive_off 1]
            set swing 0.0
            foreach point $driven {
                set swing [expr {$swing + [lindex $point 1]/$driven_cycles}]
            }
            set ringing [rfmeas::swing_envelope $times $wave $freq $drive_off $stop 1]
            set ringdown [expr {max($ringdown, \
                [rfmeas::ringdown $ringing $drive_off $swing $settle])}]
            set tail [expr {max($tail, [rfmeas::tail_db $ringing $swing $tail_cycles])}]
        }

        lappend loads $label [dict create pin $pin pload $pload \
            gain [expr {$pload - $pin}] spur_rfout $spur_rfout spur_cm $spur_cm \
            vds $vds vdg $vdg ringdown [expr {1e9*$ringdown}] tail $tail]
    }
    dict set results $drive $loads
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

puts [format "rugged: fundamental at %.6g GHz, ICP %.2f dBm, reference gain %.2f dB" \
    [expr {$freq/1e9}] $icp $gain_ref]
puts [format "%-10s %-6s %8s %9s %8s %10s %9s %7s %7s %11s %8s" drive load \
    pin_dbm pload_dbm gain_db rfout_dbc cm_dbc vds_v vdg_v ringdown_ns tail_dbc]
dict for {drive loads} $results {
    foreach {label figures} $loads {
        dict with figures {
            puts [format "%-10s %-6s %8.2f %9.2f %8.2f %10.2f %9.2f %7.3f %7.3f %11.3f %8.1f" \
                $drive $label $pin $pload $gain $spur_rfout $spur_cm $vds $vdg \
                $ringdown $tail]
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

rfmeas::print_figure gain_db $gain_ref
rfmeas::print_figure icp_dbm $icp

# The 50 ohm run at the found point is compressed by 1 dB, or the point is
# not the chain's ICP and no figure of this bench stands.
set matched [lindex [dict get $results icp] 1]
set compression [expr {$gain_ref - [dict get $matched gain]}]
rfmeas::print_figure compression_db $compression
if {abs($compression - 1.0) > 0.25} {
    error "post_rugged: the 50 ohm run at $icp dBm is compressed by\
        [format %.3f $compression] dB, not 1 dB"
}

dict for {drive loads} $results {
    set matched [lindex $loads 1]
    set mismatched [lrange $loads 2 end]
    rfmeas::print_figure ${drive}_pin_dbm [dict get $matched pin]

    # power into the load, 50 ohm apart
    lassign [rfmeas::worst_load min $mismatched pload] least least_at
    lassign [rfmeas::worst_load max $mismatched pload] most most_at
    rfmeas::print_figure ${drive}_pload_50_dbm [dict get $matched pload]
    rfmeas::print_figure ${drive}_pload_min_dbm $least
    rfmeas::print_figure ${drive}_pload_max_dbm $most
    rfmeas::print_figure ${drive}_pload_spread_db [expr {$most - $least}]
    puts "rugged: $drive least power at $least_at, most at $most_at"

    # worst over all nine loads, and at 50 ohm
    foreach {name figure} {spur_rfout_dbc spur_rfout spur_cm_dbc spur_cm
            vds_v vds vdg_v vdg ringdown_ns ringdown tail_dbc tail} {
        lassign [rfmeas::worst_load max $loads $figure] worst worst_at
        rfmeas::print_figure ${drive}_$name $worst
        rfmeas::print_figure ${drive}_50_$name [dict get $matched $figure]
        puts "rugged: $drive worst $figure at $worst_at"
    }
}
