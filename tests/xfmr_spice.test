# ==============================================================================
# xfmr_spice.test: transformer model in ngspice and the matching script
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl xfmr.tcl]
source [file join $root tcl rfmeas.tcl]

set model [file join $root spice biapa_xfmr.spice]
set pi    [expr {acos(-1.0)}]

#   name  file                     subcircuit
set networks {
    t1    biapa_balun_in.spice     biapa_balun_in
    t2    biapa_interstage.spice   biapa_interstage
    t3    biapa_balun_out.spice    biapa_balun_out
}

# Relative error of a complex value, garbage reads as infinite
proc relative_error {actual expected} {
    if {[catch {rfmeas::cabs [rfmeas::csub $actual $expected]} difference]} {
        return Inf
    }
    return [expr {$difference/[rfmeas::cabs $expected]}]
}
customMatch below [list apply {{limit actual} {
    expr {[string is double -strict $actual] && $actual <= $limit}
}}]

proc format_impedance {z} {
    lassign $z re im
    return [format "%.3f %s j%.3f ohm" $re [expr {$im < 0 ? "-" : "+"}] [expr {abs($im)}]]
}

# ==============================================================================
# Transformer alone in ngspice
# ==============================================================================

# Every ngspice run gets a folder of its own, removed afterwards
proc scratch_base {} {
    return [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
}

proc scratch_folder {} {
    set folder [file join [scratch_base] xfmr_spice.[pid].[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc windings_of {file subckt} {
    global root model
    set network [xfmr::network [file join $root spice $file] $subckt]
    return [xfmr::windings [dict get $network transformer] $model]
}

# The model holds no capacitance, so grounding p2 and s2 for the DC path
# carries no current. Each tap is driven against ground with both ends of its
# own winding at AC ground, which is how a pair's common mode reaches the
# tap's decoupling through the two halves in parallel. The other winding keeps
# its 50 ohm and its floating tap.
proc deck_text {model_path windings} {
    set params {}
    foreach key {lp ls k kh qw fq} {
        lappend params "$key=[format %.10g [dict get $windings $key]]"
    }
    set params [join $params]
    return [string map [list @MODEL@ $model_path @PARAMS@ $params] {biapa_xfmr alone, 50 ohm secondary at 2.4 GHz, taps at 4.8 GHz
.include "@MODEL@"

* input impedance, p1 to p2
Vin  p1  0   dc 0 ac 1
Xin  p1  0   inpct s1 0 insct biapa_xfmr @PARAMS@
Rin  s1  0   50

* primary tap, p1 and p2 at AC ground
Vpt  pt  0   dc 0 ac 1
Xpt  0   0   pt  pts1 0 ptsct biapa_xfmr @PARAMS@
Rpt  pts1 0  50

* secondary tap, s1 and s2 at AC ground
Vst  st  0   dc 0 ac 1
Xst  stp1 0  stpct 0 0 st biapa_xfmr @PARAMS@
Rst  stp1 0  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 2.4g 2.4g
wrdata zin.txt v(p1) i(vin)
ac lin 1 4.8g 4.8g
wrdata tap.txt v(pt) i(vpt) v(st) i(vst)
.endc
.end
}]
}

# A missing program, a non-zero exit or an error line in the log fails
proc run_ngspice {folder program} {
    if {[auto_execok $program] eq ""} {
        error "$program not found"
    }
    set log [file join $folder ngspice.log]
    set status [catch {
        exec {*}[auto_execok $program] -b [file join $folder deck.sp] >& $log
    } message]
    if {$status} {
        error "$program failed in $folder: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*error.*$} $text line]} {
        error "$program reported \"$line\""
    }
}

# Impedance v / i of one source, whose current ngspice reads into its + node
proc source_impedance {table voltage current} {
    foreach name [list $voltage $current] {
        if {![dict exists $table $name]} {
            error "no vector $name in ngspice output"
        }
        if {[llength [dict get $table $name]] != 1} {
            error "vector $name has [llength [dict get $table $name]] points, not 1"
        }
    }
    set i [lindex [dict get $table $current] 0]
    return [rfmeas::cdiv [lindex [dict get $table $voltage] 0] \
        [list [expr {-[lindex $i 0]}] [expr {-[lindex $i 1]}]]]
}

# Runs ngspice in its own folder, so ngspice writes zin.txt and tap.txt there
proc measure {model_path windings {program ngspice}} {
    set folder [scratch_folder]
    try {
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [deck_text $model_path $windings]
        close $channel
        set here [pwd]
        cd $folder
        try {
            run_ngspice $folder $program
        } finally {
            cd $here
        }
        set zin [rfmeas::read_table [file join $folder zin.txt]]
        set tap [rfmeas::read_table [file join $folder tap.txt]]
        return [dict create \
            zin       [source_impedance $zin v(p1) i(vin)] \
            primary   [source_impedance $tap v(pt) i(vpt)] \
            secondary [source_impedance $tap v(st) i(vst)]]
    } finally {
        file delete -force $folder
    }
}

# Common-mode current splits between two halves of L/(2(1 + kh)) coupled by
# kh, each with half the winding's resistance, and induces nothing in the
# other winding because both of its halves see equal and opposite flux.
proc tap_impedance {omega inductance resistance kh} {
    return [list [expr {$resistance/4}] \
        [expr {$omega*$inductance*(1 - $kh)/(4*(1 + $kh))}]]
}

foreach {name file subckt} $networks {
    test xfmr-spice-zin-$name "$name input impedance, ngspice against xfmr::zin" -body {
        set windings [windings_of $file $subckt]
        set result [measure $model $windings]
        set omega [expr {2*$pi*2.4e9}]
        set expected [xfmr::zin $omega [dict get $windings lp] [dict get $windings rp] \
            [dict get $windings ls] [dict get $windings rs] [dict get $windings k] {50 0}]
        set measured [dict get $result zin]
        puts "$name zin at 2.4 GHz: ngspice [format_impedance $measured],\
            xfmr::zin [format_impedance $expected]"
        relative_error $measured $expected
    } -match below -result 0.01

    test xfmr-spice-tap-$name "$name tap impedances at 4.8 GHz" -body {
        set windings [windings_of $file $subckt]
        set result [measure $model $windings]
        set omega [expr {2*$pi*4.8e9}]
        set errors {}
        foreach side {primary secondary} l {lp ls} r {rp rs} {
            set measured [dict get $result $side]
            puts "$name $side tap at 4.8 GHz, ends at AC ground: [format_impedance $measured]"
            set expected [tap_impedance $omega [dict get $windings $l] \
                [dict get $windings $r] [dict get $windings kh]]
            lappend errors [relative_error $measured $expected]
        }
        tcl::mathfunc::max {*}$errors
    } -match below -result 0.01
}

# 4 nH, R = 4 ohm, kh = 0.5 at 4.8 GHz
#   R/4 = 1, omega L (1 - kh)/(4 (1 + kh)) = 120.63715790 * 0.5/6 = 10.053096491
test xfmr-spice-tap-formula {tap impedance by hand} -body {
    tap_impedance [expr {2*$pi*4.8e9}] 4e-9 4.0 0.5
} -match glob -result {1.0 10.05309649*}

test xfmr-spice-no-ngspice {a missing simulator fails} -body {
    measure $model [windings_of biapa_balun_out.spice biapa_balun_out] nokit_ngspice
} -returnCodes error -match glob -result {nokit_ngspice not found}

test xfmr-spice-failed-run {a model that cannot be read fails the run} -body {
    measure [file join $root spice nokit_xfmr.spice] \
        [windings_of biapa_balun_out.spice biapa_balun_out]
} -returnCodes error -match glob -result {ngspice failed*}

test xfmr-spice-missing-vector {output without the vector asked for fails} -body {
    source_impedance [rfmeas::read_table [file join $here cases ac_rc.txt]] v(nokit) i(vin)
} -returnCodes error -result {no vector v(nokit) in ngspice output}

test xfmr-spice-sweep-output {output of more than one frequency fails} -body {
    source_impedance [rfmeas::read_table [file join $here cases ac_rc.txt]] v(out) v(out)
} -returnCodes error -result {vector v(out) has 4 points, not 1}

test xfmr-spice-garbled-output {truncated output fails} -body {
    rfmeas::read_table [file join $here cases tran_rc_truncated.txt]
} -returnCodes error -match glob -result {*fields, header has*}

test xfmr-spice-folder-removed {no run folder is left behind} -body {
    set before [glob -nocomplain -directory [scratch_base] xfmr_spice.[pid].*]
    catch {measure $model [windings_of biapa_balun_out.spice biapa_balun_out] nokit_ngspice}
    catch {measure [file join $root spice nokit_xfmr.spice] \
        [windings_of biapa_balun_out.spice biapa_balun_out]}
    measure $model [windings_of biapa_balun_out.spice biapa_balun_out]
    set after [glob -nocomplain -directory [scratch_base] xfmr_spice.[pid].*]
    list [llength $before] [llength $after]
} -result {0 0}

# ==============================================================================
# Matching script
# ==============================================================================

proc run_match {args} {
    global root
    set status [catch {
        exec [info nameofexecutable] [file join $root tcl match.tcl] {*}$args 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Fixed networks, so that the known answers do not follow the retuned netlists
set fixtures {
    biapa_balun_in.spice {
.subckt biapa_balun_in rfin gp gn ct vss
Xt1   rfin vss t1ct gp gn ct biapa_xfmr lp=5n ls=8n k=0.75
Xcsh1 rfin vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
Xcg1  gp   gn  sky130_fd_pr__cap_mim_m3_1 W=27 L=27
.ends biapa_balun_in
}
    biapa_interstage.spice {
.subckt biapa_interstage dp dn vdd gp gn ct vss
Xt2 dp dn vdd gp gn ct biapa_xfmr lp=5.7n ls=12n k=0.86
Xcd dp dn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
.ends biapa_interstage
}
    biapa_balun_out.spice {
.subckt biapa_balun_out dp dn vdd rfout vss
Xt3 dp dn vdd rfout vss t3ct biapa_xfmr lp=1n ls=1n k=0.5
.ends biapa_balun_out
}
}

# Fixture networks and the model in a folder of their own, with one file
# edited by a string map that must change it, or deleted
proc run_match_on {file map args} {
    global root fixtures
    set folder [scratch_folder]
    try {
        file copy [file join $root spice biapa_xfmr.spice] $folder
        dict for {name text} $fixtures {
            if {$name eq $file && $map ne "delete"} {
                set edited [string map $map $text]
                if {$edited eq $text} {
                    error "map $map does not change $file"
                }
                set text $edited
            }
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $text
            close $channel
        }
        if {$map eq "delete"} {
            file delete [file join $folder $file]
        }
        return [run_match -spice $folder {*}$args]
    } finally {
        file delete -force $folder
    }
}

proc printed {output label} {
    return [regexp -inline -line "^  [string map {( \\( ) \\)} $label]\\s.*$" $output]
}

# T3 fixture, 1 nH : 1 nH, k = 0.5, no capacitors. With Q = 10 windings
#   X, R      = 15.079644737, 1.5079644737 ohm
#   Z2 + ZL   = 51.507964474 + j15.079644737, |Z2 + ZL|^2 = 2880.4660896
#   (omega M)^2 = 0.25 X^2                               = 56.848921350
#   Z_in      = R + 56.848921350 * 51.507964474 / 2880.4660896
#             + j(X - 56.848921350 * 15.079644737 / 2880.4660896)
#             = 2.5245264 + j14.782033 ohm
test match-known-network {T3 impedance of a hand-worked network} -body {
    lassign [run_match_on none {}] status output
    list $status [printed $output "at the power drains, 50 ohm at rfout"]
} -match glob -result {0 {{*   2.52 + j14.78 ohm}}}

# T1 fixture with its capacitors and given gate loads. The gates are in series
# across gp-gn, so each side's 200 fF and 100 kohm count as 100 fF and 200 kohm.
test match-known-loads {T1 impedance with capacitors and gate loads} -body {
    lassign [run_match_on none {} drv_gate_c 200e-15 drv_gate_r 100e3] status output
    set omega [expr {2*$pi*2.4e9}]
    set shunt [expr {2e-15*20.15*20.15}]
    set across [expr {2e-15*27.15*27.15 + 100e-15}]
    set load [rfmeas::cdiv {1 0} [list 5e-6 [expr {$omega*$across}]]]
    set rp [expr {$omega*5e-10}]
    set rs [expr {$omega*8e-10}]
    set primary [xfmr::zin $omega 5e-9 $rp 8e-9 $rs 0.75 $load]
    set z [rfmeas::cdiv {1 0} [rfmeas::cadd [rfmeas::cdiv {1 0} $primary] \
        [list 0 [expr {$omega*$shunt}]]]]
    set expected [format "%.2f %s j%.2f ohm" [lindex $z 0] \
        [expr {[lindex $z 1] < 0 ? "-" : "+"}] [expr {abs([lindex $z 1])}]]
    set line [lindex [printed $output "at rfin, driver gates on gp-gn"] 0]
    list $status [string match "* $expected" $line]
} -result {0 1}


# Printed impedance as {re im}
proc printed_impedance {output label} {
    set line [lindex [printed $output $label] 0]
    if {![regexp {(-?[0-9.]+) ([+-]) j([0-9.]+) ohm$} $line -> re sign im]} {
        error "no impedance on \"$label\" in: $output"
    }
    return [list $re [expr {$sign eq "-" ? -$im : $im}]]
}

# Printed s11 in dB
proc printed_db {output label} {
    set line [lindex [printed $output $label] 0]
    if {![regexp {(-?[0-9.]+) dB$} $line -> value]} {
        error "no dB figure on \"$label\" in: $output"
    }
    return $value
}

# T1 fixture as in match-known-loads, at the given MIM corner, then the
# attenuator's pi: out capacitance across T1, series resistance, in
# capacitance at rfin
proc t1_fixture {corner atten_in atten_r atten_out} {
    global pi
    set omega [expr {2*$pi*2.4e9}]
    set shunt [xfmr::mim_capacitance 20 20 1 $corner]
    set across [expr {[xfmr::mim_capacitance 27 27 1 $corner] + 100e-15}]
    set load [rfmeas::cdiv {1 0} [list 5e-6 [expr {$omega*$across}]]]
    set primary [xfmr::zin $omega 5e-9 [expr {$omega*5e-10}] 8e-9 \
        [expr {$omega*8e-10}] 0.75 $load]
    set z [rfmeas::cdiv {1 0} [rfmeas::cadd [rfmeas::cdiv {1 0} $primary] \
        [list 0 [expr {$omega*($shunt + $atten_out)}]]]]
    set z [rfmeas::cadd $z [list $atten_r 0]]
    return [rfmeas::cdiv {1 0} [rfmeas::cadd [rfmeas::cdiv {1 0} $z] \
        [list 0 [expr {$omega*$atten_in}]]]]
}

proc s11_db {z} {
    set gamma [rfmeas::cdiv [rfmeas::csub $z {50 0}] [rfmeas::cadd $z {50 0}]]
    return [rfmeas::db20 [rfmeas::cabs $gamma]]
}

set t1_loads {drv_gate_c 200e-15 drv_gate_r 100e3 atten_in_c 400e-15 atten_r 20 atten_out_c 900e-15}

# Unequal shunt capacitances and a large series resistance, so that an
# exchanged pair of shunts or a dropped resistor moves the impedance by ohms
test match-attenuator {T1 impedance through the attenuator's pi} -body {
    lassign [run_match_on none {} {*}$t1_loads] status output
    set expected [t1_fixture typical 400e-15 20 900e-15]
    set swapped [t1_fixture typical 900e-15 20 400e-15]
    set measured [printed_impedance $output "at rfin through the attenuator at full gain"]
    list $status [printed $output atten_r] \
        [expr {[rfmeas::cabs [rfmeas::csub $measured $expected]] < 0.01}] \
        [expr {[rfmeas::cabs [rfmeas::csub $swapped $expected]] > 1}] \
        [expr {abs([printed_db $output "s11 into 50 ohm, attenuator at full gain"] \
            - [s11_db $expected]) < 0.006}]
} -match glob -result {0 {{  atten_r * 20.00 ohm * given *}} 1 1 1}

# The low corner tunes T1 up and the high corner down, so their s11 differ
# and each must be its own corner's
test match-mim-corners {s11 at the low and high MIM corners} -body {
    lassign [run_match_on none {} {*}$t1_loads] status output
    set low [s11_db [t1_fixture low 400e-15 20 900e-15]]
    set high [s11_db [t1_fixture high 400e-15 20 900e-15]]
    set printed_low [printed_db $output "the same at the low MIM corner"]
    set printed_high [printed_db $output "the same at the high MIM corner"]
    list $status [expr {abs($printed_low - $low) < 0.006}] \
        [expr {abs($printed_high - $high) < 0.006}] [expr {abs($low - $high) > 0.5}]
} -result {0 1 1 1}

test match-attenuator-garbled {a garbled attenuator load fails} -body {
    run_match atten_r 2x
} -match glob -result {1 {match.tcl: atten_r must be a positive number: "2x"}}

test match-attenuator-negative {a negative attenuator load fails} -body {
    run_match atten_in_c -1e-15
} -match glob -result {1 {match.tcl: atten_in_c must be a positive number*}}

# T2 fixture with res_high_po_0p69 at L = 1.5 across the driver drains, taken
# as ngspice's 1232.16 ohm, in parallel with the primary and its capacitor.
# The gates are in series across gp-gn, so each side's 200 fF and 100 kohm
# count as 100 fF and 200 kohm.
test match-resistor {T2 impedance with the damping resistor} -body {
    set map {{W=7.7 L=7.7} "W=7.7 L=7.7\nXrd dp dn vss sky130_fd_pr__res_high_po_0p69 L=1.5"}
    lassign [run_match_on biapa_interstage.spice $map pa_gate_c 200e-15 pa_gate_r 100e3] \
        status output
    set omega [expr {2*$pi*2.4e9}]
    set load [rfmeas::cdiv {1 0} [list 5e-6 [expr {$omega*100e-15}]]]
    set primary [xfmr::zin $omega 5.7e-9 [expr {$omega*5.7e-10}] \
        12e-9 [expr {$omega*12e-10}] 0.86 $load]
    set across [list [expr {1/1232.16}] [expr {$omega*2e-15*7.85*7.85}]]
    set expected [rfmeas::cdiv {1 0} \
        [rfmeas::cadd [rfmeas::cdiv {1 0} $primary] $across]]
    set measured [printed_impedance $output "at the driver drains, power gates on gp-gn"]
    list $status [printed $output xrd] \
        [expr {[rfmeas::cabs [rfmeas::csub $measured $expected]] < 0.01}]
} -match glob -result {0 {{  xrd * dp-dn * W  0.69  L  1.50 * 1232.2 ohm}} 1}

# The T3 fixture with a 5 ohm return: the secondary's series resistance grows
# by the resistor, 1.5079644737 + 5 ohm, and the hand-worked sum becomes
#   Z2 + ZL   = 56.507964474 + j15.079644737, |Z2 + ZL|^2 = 3420.5457343
#   Z_in      = 1.5079645 + 56.848921350 * 56.507964474 / 3420.5457343
#             + j(15.079645 - 56.848921350 * 15.079644737 / 3420.5457343)
#             = 2.4471178 + j14.829023 ohm
# The res_generic_po of W = 10, L = 1 reads 5 ohm within 4% only, so its
# value from xfmr::poly_resistance goes into the same sum.
test match-series-return {T3 impedance with a resistor in the secondary's return} -body {
    set map {{rfout vss t3ct biapa_xfmr lp=1n ls=1n k=0.5}
        "rfout sret t3ct biapa_xfmr lp=1n ls=1n k=0.5\nXrret sret vss sky130_fd_pr__res_generic_po W=10 L=1"}
    lassign [run_match_on biapa_balun_out.spice $map] status output
    set omega [expr {2*$pi*2.4e9}]
    set r [expr {$omega*1e-10}]
    set rr [xfmr::poly_resistance sky130_fd_pr__res_generic_po 10 1]
    set expected [xfmr::zin $omega 1e-9 $r 1e-9 [expr {$r + $rr}] 0.5 {50 0}]
    set hand [xfmr::zin $omega 1e-9 $r 1e-9 [expr {$r + 5.0}] 0.5 {50 0}]
    set measured [printed_impedance $output "at the power drains, 50 ohm at rfout"]
    list $status [printed $output xrret] \
        [expr {[rfmeas::cabs [rfmeas::csub $measured $expected]] < 0.01}] \
        [expr {abs([lindex $hand 0] - 2.4471178) < 1e-6 && abs([lindex $hand 1] - 14.829023) < 1e-6}]
} -match glob -result {0 {{  xrret * sret-vss * W 10.00  L  1.00 * ohm in series}} 1 1}

test match-stray-resistor {a resistor across neither winding fails} -body {
    run_match_on biapa_interstage.spice \
        {{W=7.7 L=7.7} "W=7.7 L=7.7\nXrd dp vdd vss sky130_fd_pr__res_high_po_0p69 L=1.5"}
} -match glob -result {1 {match.tcl: xfmr: *xrd on dp-vdd is across neither winding of xt2}}

test match-resistor-missing-l {a resistor without L fails} -body {
    run_match_on biapa_interstage.spice \
        {{W=7.7 L=7.7} "W=7.7 L=7.7\nXrd dp dn vss sky130_fd_pr__res_high_po_0p69"}
} -match glob -result {1 {match.tcl: xfmr: *poly resistor xrd has no L}}

test match-capacitance {MIM value at the typical corner} -body {
    lassign [run_match_on none {}] status output
    list $status [printed $output xcsh1]
} -match glob -result {0 {{  xcsh1 * W 20.00  L 20.00 * 812.0 fF}}}

test match-loads-given {a given load is used and marked} -body {
    lassign [run_match_on none {} pa_gate_c 400e-15] status output
    list $status [printed $output pa_gate_c]
} -match glob -result {0 {{  pa_gate_c * 400.0 fF * given *}}}

test match-netlist {the project's own networks are read} -body {
    lassign [run_match] status output
    list $status [llength [regexp -all -inline -line {^  xt[123] .*$} $output]]
} -result {0 3}

test match-missing-file {a missing network file fails} -body {
    run_match_on biapa_interstage.spice delete
} -match glob -result {1 {match.tcl: xfmr: no such file: */biapa_interstage.spice}}

test match-missing-instance {a network without its transformer fails} -body {
    run_match_on biapa_balun_in.spice {Xt1 {* Xt1}}
} -match glob -result {1 {match.tcl: xfmr: no biapa_xfmr in biapa_balun_in of *}}

test match-missing-k {a transformer line without k fails} -body {
    run_match_on biapa_interstage.spice {{ k=0.86} {}}
} -match glob -result {1 {match.tcl: xfmr: *biapa_xfmr has no k}}

test match-garbled-value {a garbled inductance fails} -body {
    run_match_on biapa_balun_out.spice {lp=1n lp=1x}
} -match glob -result {1 {match.tcl: xfmr: * lp is not a plain SPICE number: "1x"}}

test match-garbled-capacitor {a MIM line without L fails} -body {
    run_match_on biapa_balun_in.spice {{W=27 L=27} W=27}
} -match glob -result {1 {match.tcl: xfmr: *MIM capacitor has no L}}

test match-stray-capacitor {a capacitor across neither winding fails} -body {
    run_match_on biapa_interstage.spice {{Xcd dp dn} {Xcd dp vss}}
} -match glob -result {1 {match.tcl: xcd on dp-vss is across neither winding of xt2}}

test match-unknown-load {an unknown load name fails} -body {
    run_match nokit_gate_c 1e-15
} -match glob -result {1 {match.tcl: unknown load nokit_gate_c*}}

cleanupTests
