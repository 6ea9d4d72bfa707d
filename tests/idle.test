# ==============================================================================
# idle.test: pair modes, ringing and the idle figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl rfmeas.tcl]


# Synthetic runs are written below a scratch folder of this process
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    idle_test_[pid]]
file mkdir $scratch

# ==============================================================================
# Helpers
# ==============================================================================

proc relative {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a]} {
            return 0
        }
        if {abs($a - $e) > $tolerance*($e == 0 ? 1.0 : abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch relative1e-4 [list relative 1e-4]
customMatch relative1e-9 [list relative 1e-9]

# Non-uniform grid, steps between 0.5 and 1.5 times the nominal step
proc grid {start stop step} {
    set times {}
    set t $start
    set k 0
    while {$t < $stop + 2*$step} {
        lappend times $t
        set fraction [expr {fmod($k*0.6180339887, 1.0)}]
        set t [expr {$t + $step*(0.5 + $fraction)}]
        incr k
    }
    return $times
}

proc tone {times offset amplitude freq} {
    set values {}
    foreach t $times {
        lappend values [expr {$offset + $amplitude*cos(2*acos(-1.0)*$freq*$t + 0.3)}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Synthetic idle run
# ------------------------------------------------------------------------------

# Writes idle.txt from 140 ns on a 20 ps grid. Tones are {node {peak freq}}
# for drv_dm drv_cm pa_dm pa_cm rfout, in volts. The supply draws 50 mA up to
# 350 ns and 20 mA after it, with a 1 mA, 1 GHz tone. A 100 mV peak burst
# on both modes of both pairs and on rfout from 150 to 160 ns stands for the
# kicks unless kick is 0.
proc idle_run {tones args} {
    set options [dict merge {kick 1 stop 400e-9 drop {}} $args]
    set directory [file join $::scratch run[incr ::idle_runs]]
    file mkdir $directory

    set columns {i(vsup) v(rfout) v(xdut.ddp) v(xdut.ddn) v(xdut.dpp) v(xdut.dpn)}
    set kept {}
    foreach column $columns {
        if {$column ni [dict get $options drop]} {
            lappend kept $column
        }
    }
    set lines [list " time [join $kept { }]"]
    set two_pi [expr {2*acos(-1.0)}]
    set rows [expr {int(round(([dict get $options stop] - 140e-9)/2e-11))}]
    for {set k 0} {$k <= $rows} {incr k} {
        set t [expr {140e-9 + $k*2e-11}]
        foreach node {drv_dm drv_cm pa_dm pa_cm rfout} {
            lassign [dict get $tones $node] peak freq
            set wave($node) [expr {$peak*cos($two_pi*$freq*$t)}]
            if {[dict get $options kick] && $t >= 150e-9 && $t <= 160e-9} {
                set wave($node) [expr {$wave($node) + 0.1*sin($two_pi*3e9*$t)}]
            }
        }
        set value(i(vsup)) [expr {($t < 350e-9 - 1e-15 ? -0.05 : -0.02)
                                  + 1e-3*cos($two_pi*1e9*$t)}]
        set value(v(rfout)) $wave(rfout)
        set value(v(xdut.ddp)) [expr {1.8 + $wave(drv_cm) + 0.5*$wave(drv_dm)}]
        set value(v(xdut.ddn)) [expr {1.8 + $wave(drv_cm) - 0.5*$wave(drv_dm)}]
        set value(v(xdut.dpp)) [expr {1.7 + $wave(pa_cm) + 0.5*$wave(pa_dm)}]
        set value(v(xdut.dpn)) [expr {1.7 + $wave(pa_cm) - 0.5*$wave(pa_dm)}]
        set line [format " %.10e" $t]
        foreach column $kept {
            append line [format " %.10e" $value($column)]
        }
        lappend lines $line
    }

    set channel [open [file join $directory idle.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $directory
}

# Runs the post script in a folder and returns its figures and log lines as
# {figures log}, or fails with its output.
proc post_idle {directory} {
    set ::env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] \
        [file join $::here .. tcl post_idle.tcl] 2>@1]
    set figures [dict create]
    set log {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            lappend log $line
        }
    }
    return [list $figures $log]
}

proc pick {figures names} {
    set values {}
    foreach name $names {
        lappend values [dict get $figures $name]
    }
    return $values
}

set ripple_names {ripple_drv_dm_mv ripple_drv_cm_mv ripple_pa_dm_mv
    ripple_pa_cm_mv ripple_rfout_mv ripple_mv}

# ==============================================================================
# pair_modes
# ==============================================================================

test pair-modes {difference and mean of unequal sides} -body {
    concat {*}[rfmeas::pair_modes {3.0 1.0 -2.0} {1.0 2.0 -2.5}]
} -match relative1e-9 -result {2.0 -1.0 0.5 2.0 1.5 -2.25}

test pair-modes-swapped {swapped sides negate the difference only} -body {
    concat {*}[rfmeas::pair_modes {1.0 2.0 -2.5} {3.0 1.0 -2.0}]
} -match relative1e-9 -result {-2.0 1.0 -0.5 2.0 1.5 -2.25}

test pair-modes-bad {unequal lengths and garbled samples fail} -body {
    list [catch {rfmeas::pair_modes {1 2 3} {1 2}}] \
         [catch {rfmeas::pair_modes {1 abc} {1 2}}] \
         [catch {rfmeas::pair_modes {1 NaN} {1 2}}] \
         [catch {rfmeas::pair_modes {} {}}]
} -result {1 1 1 1}

# ==============================================================================
# ringing_frequency
# ==============================================================================

test ringing-frequency {5.3 GHz tone on 1.8 V, non-uniform grid} -body {
    set times [grid 0 20e-9 4e-12]
    rfmeas::ringing_frequency $times [tone $times 1.8 0.01 5.3e9] 0 20e-9
} -match relative1e-4 -result 5.3e9

test ringing-frequency-low {1.1 GHz tone read over part of the data} -body {
    set times [grid 0 40e-9 10e-12]
    rfmeas::ringing_frequency $times [tone $times -0.2 0.5 1.1e9] 10e-9 30e-9
} -match relative1e-4 -result 1.1e9

test ringing-frequency-flat {a flat line has no crossings and fails} -body {
    set times [grid 0 20e-9 4e-12]
    rfmeas::ringing_frequency $times [tone $times 1.8 0.0 5e9] 0 20e-9
} -returnCodes error -match glob -result {*0 rising crossings*}

test ringing-frequency-short {under two periods fails} -body {
    set times [grid 0 20e-9 4e-12]
    rfmeas::ringing_frequency $times [tone $times 0.0 1.0 1e8] 0 15e-9
} -returnCodes error -match glob -result {*rising crossings*}

test ringing-frequency-outside {window past the data fails} -body {
    set times [grid 0 20e-9 4e-12]
    rfmeas::ringing_frequency $times [tone $times 0.0 1.0 5e9] 10e-9 30e-9
} -returnCodes error -match glob -result {*outside data*}

# ==============================================================================
# post_idle.tcl
# ==============================================================================

test post-idle-pa-dm {power pair differential worst, others unequal} -body {
    set run [idle_run {drv_dm {1e-3 2.5e9} drv_cm {3e-3 2.5e9}
        pa_dm {15e-3 5e9} pa_cm {2e-3 2.5e9} rfout {6e-3 2.5e9}}]
    lassign [post_idle $run] figures log
    list {*}[pick $figures [list iq_ma {*}$ripple_names ripple_ghz]] \
        [expr {[dict get $figures kick_dm_mv] > 100}] \
        [expr {[dict get $figures kick_cm_mv] > 100}] \
        [lsearch -inline $log {idle: worst*}]
} -result {20 2 6 30 4 12 30 5 1 1 {idle: worst ripple at pa_dm}}

test post-idle-rfout {rfout worst, driver differential second} -body {
    set run [idle_run {drv_dm {10e-3 5e9} drv_cm {1e-3 5e9}
        pa_dm {3e-3 5e9} pa_cm {2e-3 5e9} rfout {20e-3 2.5e9}}]
    lassign [post_idle $run] figures log
    list {*}[pick $figures [list {*}$ripple_names ripple_ghz]] \
        [lsearch -inline $log {idle: worst*}]
} -result {20 2 6 4 40 40 2.5 {idle: worst ripple at rfout}}

test post-idle-drv-cm {driver common mode worst, power common mode second} -body {
    set run [idle_run {drv_dm {1e-3 5e9} drv_cm {25e-3 2.5e9}
        pa_dm {3e-3 5e9} pa_cm {12e-3 5e9} rfout {2e-3 5e9}}]
    lassign [post_idle $run] figures log
    list {*}[pick $figures [list {*}$ripple_names ripple_ghz]] \
        [lsearch -inline $log {idle: worst*}]
} -result {2 50 6 24 4 50 2.5 {idle: worst ripple at drv_cm}}

test post-idle-quiet {a sub-millivolt tail is reported but not timed} -body {
    set run [idle_run {drv_dm {1e-4 5e9} drv_cm {2e-4 5e9}
        pa_dm {3e-4 5e9} pa_cm {1e-4 5e9} rfout {2e-4 5e9}}]
    lassign [post_idle $run] figures log
    list [dict get $figures ripple_mv] [dict exists $figures ripple_ghz] \
        [lsearch -inline $log {idle: ripple under*}]
} -result {0.6 0 {idle: ripple under 1 mV, not timed}}

test post-idle-no-kick {a run without kicks fails} -body {
    set run [idle_run {drv_dm {1e-4 5e9} drv_cm {1e-4 5e9}
        pa_dm {1e-4 5e9} pa_cm {1e-4 5e9} rfout {1e-4 5e9}} kick 0]
    post_idle $run
} -returnCodes error -match glob -result {*dm kick moved the driver drains by only*}

test post-idle-missing-column {a table without v(xdut.dpn) fails} -body {
    set run [idle_run {drv_dm {1e-3 5e9} drv_cm {1e-3 5e9}
        pa_dm {1e-3 5e9} pa_cm {1e-3 5e9} rfout {1e-3 5e9}} drop v(xdut.dpn)]
    post_idle $run
} -returnCodes error -match glob -result {*v(xdut.dpn)*}

test post-idle-short {a table ending at 390 ns fails} -body {
    set run [idle_run {drv_dm {1e-3 5e9} drv_cm {1e-3 5e9}
        pa_dm {1e-3 5e9} pa_cm {1e-3 5e9} rfout {1e-3 5e9}} stop 390e-9]
    post_idle $run
} -returnCodes error -match glob -result {*outside data*}

test post-idle-no-table {a folder without idle.txt fails} -body {
    set run [file join $scratch empty]
    file mkdir $run
    post_idle $run
} -returnCodes error -match glob -result {*no such file*idle.txt*}

file delete -force $scratch
cleanupTests
