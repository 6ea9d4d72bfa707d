# ==============================================================================
# crossings.test: reading and judging the crossing runs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl crossings.tcl]

# Configuration paths in the cases are relative to the project's root
cd [file join $here ..]

# ==============================================================================
# Helpers
# ==============================================================================

proc case {name} {
    return [crossings::read_text [file join $::here cases $name]]
}

proc row {name bench figure args} {
    return [dict merge [dict create name $name bench $bench figure $figure \
        unit {} stretch 0 corners {}] $args]
}

set sp_rows [list \
    [row gain sp s21_db unit dB min 12] \
    [row s12 sp s12_db unit dB max -25] \
    [row mu sp mu_min min 1] \
    [row s11 sp s11_db unit dB max -10 stretch 1]]

set pcomp_rows [list \
    [row ocp1db pcomp ocp1db_dbm unit dBm min 8] \
    [row pae pcomp pae_pct unit % min 12] \
    [row function_tt pcomp gain_db unit dB min 12 corners tt] \
    [row function pcomp gain_db unit dB min 12] \
    [row spur pcomp spur_dbc unit dBc max -30] \
    [row stress_vds pcomp vds_peak_v unit V max 1.95 stretch 1] \
    [row stress_vdg pcomp vdg_peak_v unit V max 1.95 stretch 1]]

set idle_rows [list \
    [row iq idle iq_ma unit mA max 30 corners tt] \
    [row quiet idle ripple_mv unit mV max 10]]

# Failed rows of one judged run, in row order
proc failed {verdicts} {
    set names {}
    dict for {name result} [dict get $verdicts results] {
        if {[lindex $result 3]} {
            lappend names $name
        }
    }
    return $names
}

# ==============================================================================
# Own comparison
# ==============================================================================

test compare-min {a lower bound is missed below it and met on it} -body {
    set gain [row gain sp s21_db min 12]
    list [crossings::compare 11.99 $gain] [crossings::compare 12 $gain] \
        [crossings::compare 17.2 $gain]
} -result {missed met met}

test compare-max {an upper bound is missed above it and met on it} -body {
    set s12 [row s12 sp s12_db max -25]
    list [crossings::compare -24.9 $s12] [crossings::compare -25 $s12] \
        [crossings::compare -83.2 $s12]
} -result {missed met met}

test compare-garbled {a figure that is no finite number is an error} -body {
    set gain [row gain sp s21_db min 12]
    list [catch {crossings::compare abc $gain}] [catch {crossings::compare nan $gain}] \
        [catch {crossings::compare {} $gain}]
} -result {1 1 1}

test compare-no-limit {a row without a limit is an error} -body {
    crossings::compare 1 [row loose sp s21_db]
} -returnCodes error -match glob -result {*has no limit}

test worst-picks-least-margin {the worst value is the one nearest its limit} -body {
    list [crossings::worst {17.2 13.1 15} [row gain sp s21_db min 12]] \
        [crossings::worst {-83 -60 -90} [row s12 sp s12_db max -25]]
} -result {13.1 -60}

test limit-text {both bounds are written in signoff's words} -body {
    crossings::limit_text [row band sp s21_db min 1 max 2]
} -result {at least 1 and at most 2}

# ==============================================================================
# Configuration reader
# ==============================================================================

test config-rows {rows fed by the benches, stretch rows last} -body {
    set config [crossings::read_config tests/cases/crossings_rows.toml]
    lmap row [crossings::bench_rows $config] {
        list [dict get $row name] [dict get $row bench] [dict get $row corners] \
            [dict get $row stretch]
    }
} -result {{gain sp {} 0} {iq idle tt 0} {s11 sp {} 1}}

test config-values {strings, comments and added corners are read} -body {
    set config [crossings::read_config tests/cases/crossings_rows.toml]
    set s11 [crossings::find [dict get $config spec] s11]
    set corner [crossings::find [dict get $config corner] ff_highcap]
    list [dict get $s11 max] [dict get $s11 about] [dict get $corner temp] \
        [llength [dict get $config corner]]
} -result {-10 {input reflection, "S11", at 2.4 GHz} -40 2}

test config-garbled {a value with trailing text is an error} -body {
    crossings::read_config tests/cases/crossings_garbled.toml
} -returnCodes error -match glob -result {unparsed text after the value at*line 4*}

test config-missing {a missing configuration is an error} -body {
    crossings::read_config tests/cases/no_such.toml
} -returnCodes error -match glob -result {*cannot be read}

# ==============================================================================
# Signoff output
# ==============================================================================

test parse-known {the rows of a clean sp run, with signoff's limits} -body {
    set parsed [crossings::parse_output [case crossings_sp.txt] sp]
    set rows [dict get $parsed rows]
    list [dict get $parsed problems] [dict keys $rows] \
        [dict get $rows gain figure] [dict get $rows gain limit] \
        [dict get $rows s12 figure] [dict get $rows s12 where] \
        [dict get $rows mu unit] [dict get $rows mu figure]
} -result {{} {gain s12 mu s11} 17.1857 {at least 12} -83.2404 {ss_cold sample 22} {} 1.09483}

test judge-known {a clean sp run passes with stretch row s11 met} -body {
    set verdicts [crossings::judge [case crossings_sp.txt] 0 $sp_rows ss_cold ss_cold {}]
    list [dict get $verdicts problems] [dict get $verdicts results]
} -result {{} {gain {met 17.1857 {at least 12} 0 {}} s12 {met -83.2404 {at most -25} 0 {}} mu {met 1.09483 {at least 1} 0 {}} s11 {met -11.0341 {at most -10} 0 stretch}}}

test judge-missed-first {a missed row printed first fails alone} -body {
    set verdicts [crossings::judge [case crossings_missed_first.txt] 1 $pcomp_rows \
        ss_lowcap ss_lowcap {}]
    list [failed $verdicts] [dict get $verdicts problems] \
        [dict get $verdicts results ocp1db] [lindex [dict get $verdicts results function_tt] 0] \
        [dict get $verdicts results stress_vds]
} -result {ocp1db {} {missed 7.41 {at least 8} 1 {}} information {missed 2.95 {at most 1.95} 0 stretch}}

test judge-missed-last {a missed row printed last fails alone} -body {
    set verdicts [crossings::judge [case crossings_missed_last.txt] 1 $pcomp_rows \
        ss_lowcap ss_lowcap {}]
    list [failed $verdicts] [dict get $verdicts problems] \
        [dict get $verdicts results ocp1db]
} -result {ocp1db {} {missed 7.41 {at least 8} 1 {}}}

test judge-information {a row bounded at tt only gates nothing at a crossing} -body {
    set output "idle ff_hot vdd=1.62: iq_ma=45.2, ripple_mv=0.001
row iq, missed on the schematic: 45.2 mA (at most 30) at ff_hot vdd=1.62
row quiet, met on the schematic: 0.001 mV (at most 10) at ff_hot vdd=1.62
Not a sign-off. runs in build/signoff/biapa.sim.idle/spec"
    set verdicts [crossings::judge $output 0 $idle_rows ff_hot {ff_hot vdd=1.62} {}]
    list [failed $verdicts] [dict get $verdicts results iq]
} -result {{} {information 45.2 {at most 30} 0 {bounded at tt only}}}

test judge-wrong-corner {a row judged at another corner fails} -body {
    set verdicts [crossings::judge [case crossings_sp.txt] 0 $sp_rows ss_lowcap ss_lowcap {}]
    list [failed $verdicts] [lindex [dict get $verdicts results gain] 0]
} -result {{gain s12 mu s11} {judged elsewhere}}

# ==============================================================================
# Rows that signoff did not judge
# ==============================================================================

test own-judge-met {a row left out by signoff is judged from the logs} -body {
    set output [join [lsearch -all -inline -not [split [case crossings_sp.txt] \n] {row gain,*}] \n]
    set verdicts [crossings::judge $output 0 $sp_rows ss_cold ss_cold {s21_db 17.1857}]
    list [failed $verdicts] [dict get $verdicts results gain]
} -result {{} {met 17.1857 {at least 12} 0 {not judged by signoff}}}

test own-judge-missed {a row left out by signoff can be missed} -body {
    set output [join [lsearch -all -inline -not [split [case crossings_sp.txt] \n] {row gain,*}] \n]
    set verdicts [crossings::judge $output 0 $sp_rows ss_cold ss_cold {s21_db {13.0 11.5}}]
    list [failed $verdicts] [dict get $verdicts results gain]
} -result {gain {missed 11.5 {at least 12} 1 {not judged by signoff}}}

test own-judge-garbled {a garbled logged figure fails} -body {
    set output [join [lsearch -all -inline -not [split [case crossings_sp.txt] \n] {row gain,*}] \n]
    set verdicts [crossings::judge $output 0 $sp_rows ss_cold ss_cold {s21_db nan}]
    list [failed $verdicts] [lindex [dict get $verdicts results gain] 0]
} -result {gain {not measured}}

test log-figures {figures are read from name = number lines only} -body {
    crossings::log_figures [list "s21_db = 17.1\nDoing analysis at TEMP = -40.000000 and TNOM = 27\nout_re = -4e-11 from= 8e-09\nmu_min = 1.09" "s21_db = 16.9\nspur_ghz = none"]
} -result {s21_db {17.1 16.9} mu_min 1.09}

# ==============================================================================
# Missing and garbled runs
# ==============================================================================

test not-measured {rows that signoff could not measure fail} -body {
    set verdicts [crossings::judge [case crossings_not_measured.txt] 1 $idle_rows tt {tt vdd=0.2} {}]
    list [failed $verdicts] [lindex [dict get $verdicts results iq] 0] \
        [dict get $verdicts problems]
} -result {{iq quiet} {not measured} {}}

test truncated {a cut output fails its unprinted rows and its cut line} -body {
    set verdicts [crossings::judge [case crossings_sp_truncated.txt] 0 $sp_rows ss_cold ss_cold {}]
    list [failed $verdicts] [dict get $verdicts results gain] [dict get $verdicts problems]
} -match glob -result {{s12 mu s11} {met 17.1857 {at least 12} 0 {}} {{unparsed row line: row s12, met on the schematic: -83.2404*} {no closing line from signoff}}}

test empty-output {a run that printed nothing fails every row} -body {
    set verdicts [crossings::judge "" 2 $sp_rows ss_cold ss_cold {}]
    list [failed $verdicts] [lindex [dict get $verdicts results mu] 0] \
        [dict get $verdicts problems]
} -result {{gain s12 mu s11} {no figure} {{no closing line from signoff}}}

test unexplained-status {a non-zero exit with every row met fails the run} -body {
    set verdicts [crossings::judge [case crossings_sp.txt] 1 $sp_rows ss_cold ss_cold {}]
    list [failed $verdicts] [dict get $verdicts problems]
} -result {{} {{signoff sim exited with status 1}}}

test stray-line {an unexpected line fails the run} -body {
    set output "[case crossings_sp.txt]\nSegmentation fault"
    dict get [crossings::judge $output 0 $sp_rows ss_cold ss_cold {}] problems
} -result {{unparsed line: Segmentation fault}}

# ==============================================================================
# Document
# ==============================================================================

test table-columns {a simple table is ruled to its widest cells} -body {
    crossings::table {Row Figure} {{gain {17.19 met}} {s11 {-7.493 missed}}}
} -result {==== =============
Row  Figure
==== =============
gain 17.19 met
s11  -7.493 missed
==== =============}

test paragraph-units {lines are filled to the width and keep a number with its unit} -body {
    crossings::paragraph "ff_hot is run at 1.62 V here" 20
} -result {ff_hot is run at
1.62 V here}

test document-failures {a missed row and a failed run are listed} -body {
    set config [dict create tests/cases/crossings_rows.toml \
        [crossings::read_config tests/cases/crossings_rows.toml]]
    set crossings {{ff_highcap tests/cases/crossings_rows.toml ff_highcap {} ff_highcap}}
    set rows [list [row gain sp s21_db unit dB min 12]]
    set outcome [dict create ff_highcap [dict create \
        results {gain {missed 11.5 {at least 12} 1 {}}} \
        problems {sp {} idle {{signoff sim exited with status 2}}} \
        commands {{signoff sim tests/cases/crossings_rows.toml sp --corner ff_highcap}}]]
    set text [crossings::document $config $crossings $rows $outcome abc1234 1]
    list [string match ".. Generated by make crossings*" $text] \
        [regexp -line {^gain +ff_highcap +11\.5 +at least 12 +missed$} $text] \
        [regexp -line {^idle run +ff_highcap +none +none +signoff sim exited with status 2$} $text] \
        [string match "*commit abc1234 with uncommitted changes*" [string map {\n " "} $text]]
} -result {1 1 1 1}

cleanupTests
