# ==============================================================================
# results.test: datasheet table parsing and margins
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl results.tcl]

set limits {
[[corner]]
name = "tt"

[[spec]]
name   = "gain"     # inline comment
figure = "sp.s21_db"
min    = 12
unit   = "dB"

[[spec]]
name   = "quiet"
figure = "idle.ripple_mv"
max    = 10
stretch = true
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test parse-rows {both rows with their bounds} -setup {
    set path [makeFile $limits limits.toml]
} -body {
    set specs [results::specs $path]
    list [dict keys $specs] [dict get $specs gain min] [dict get $specs quiet max] \
        [dict exists $specs gain max] [dict get $specs quiet stretch]
} -cleanup {
    removeFile limits.toml
} -result {{gain quiet} 12 10 0 true}

test parse-no-bound {a row with neither bound fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\n" limits.toml]
} -body {
    results::specs $path
} -cleanup {
    removeFile limits.toml
} -returnCodes error -match glob -result {*neither min nor max*}

test parse-garbled {a line that is no key and value fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nmin 12\n" limits.toml]
} -body {
    results::specs $path
} -cleanup {
    removeFile limits.toml
} -returnCodes error -match glob -result {unparsed line at *}

test parse-bare-word {a bound that is no number fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmin = twelve\n" limits.toml]
} -body {
    results::specs $path
} -cleanup {
    removeFile limits.toml
} -returnCodes error -match glob -result {unparsed value at *}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

set low  {name gain figure sp.s21_db min 12}
set high {name quiet figure idle.ripple_mv max 10}

test worst-min-first {least value of a min row, listed first} -body {
    results::worst $low {{ss_hot 14.5} {tt 19.1}}
} -result {ss_hot 14.5}

test worst-min-last {least value of a min row, listed last} -body {
    results::worst $low {{tt 19.1} {ss_hot 14.5}}
} -result {ss_hot 14.5}

test worst-max-first {greatest value of a max row, listed first} -body {
    results::worst $high {{ff_hot 3.0} {tt 1.0}}
} -result {ff_hot 3.0}

test worst-max-last {greatest value of a max row, listed last} -body {
    results::worst $high {{tt 1.0} {ff_hot 3.0}}
} -result {ff_hot 3.0}

test worst-empty {no figures fails} -body {
    results::worst $low {}
} -returnCodes error -match glob -result {*no figures*}

test margin-min {a min row's margin is value less limit} -body {
    list [crossings::margin 14.5 $low] [crossings::margin 11.0 $low]
} -result {2.5 -1.0}

test margin-max {a max row's margin is limit less value} -body {
    list [crossings::margin 4.0 $high] [crossings::margin 12.5 $high]
} -result {6.0 -2.5}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test values-missing {a missing values file fails} -body {
    results::read_values [file join $here cases no_such_values.csv]
} -returnCodes error -match glob -result {*no_such_values.csv*}

test values-garbled {a value that is no number fails} -body {
    results::read_values [file join $here cases values_garbled.csv]
} -returnCodes error -match glob -result {*no number for gain at ss_hot*}

test logged-figure {a printed figure is found once} -setup {
    set path [makeFile "pcomp: note\ngain_db = 19.06\nocp1db_dbm = 11.77\n" post.log]
} -body {
    results::logged_figure $path ocp1db_dbm
} -cleanup {
    removeFile post.log
} -result 11.77

test logged-figure-twice {a figure printed twice fails} -setup {
    set path [makeFile "gain_db = 19.06\ngain_db = 18.00\n" post.log]
} -body {
    results::logged_figure $path gain_db
} -cleanup {
    removeFile post.log
} -returnCodes error -match glob -result {*no single figure gain_db*}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

test source-drawn {cells whose layout a run read are extracted} -setup {
    set path [makeFile {{"verdict": "OPEN", "inputs": {"benches/sp.sp": "a1",
        "build/layout/biapa_pa_pair.mag": "b2", "build/layout/biapa_drv_pair.mag": "c3",
        "build/xschem/biapa_bias.spice": "d4"}}} report.json]
} -body {
    results::source $path
} -cleanup {
    removeFile report.json
} -result {extracted biapa_drv_pair, biapa_pa_pair}

test source-schematic {a run with no layout is schematic} -setup {
    set path [makeFile {{"inputs": {"build/xschem/biapa_bias.spice": "d4"}}} report.json]
} -body {
    results::source $path
} -cleanup {
    removeFile report.json
} -result schematic

test source-no-inputs {a report without inputs fails} -setup {
    set path [makeFile {{"verdict": "OPEN"}} report.json]
} -body {
    results::source $path
} -cleanup {
    removeFile report.json
} -returnCodes error -match glob -result {*lists no inputs}

test source-garbled {a report that is no JSON fails} -setup {
    set path [makeFile "\{\"inputs\": " report.json]
} -body {
    results::source $path
} -cleanup {
    removeFile report.json
} -returnCodes error -match glob -result *

cleanupTests
