# ==============================================================================
# crossings.tcl: benches at the crossings, datasheet section
# ==============================================================================

namespace eval crossings {
    variable build_dir build/crossings

    # Name, configuration, corner, supply override and column title
    variable crossings {
        {ss_cold     signoff/biapa.toml                 ss_cold    {}         ss_cold}
        {ff_hot_1v62 signoff/biapa.toml                 ff_hot     {vdd=1.62} {ff_hot 1.62 V}}
        {ss_lowcap   crossings/biapa_crossings.toml     ss_lowcap  {}         ss_lowcap}
        {ff_highcap  crossings/biapa_crossings.toml     ff_highcap {}         ff_highcap}
    }
}

# ==============================================================================
# Configuration reader
# ==============================================================================

# Reads the flat TOML of the sign-off configurations (tables, arrays of
# tables, strings, numbers, booleans, one-line arrays and inline tables). Any
# other line is an error rather than a guess.
proc crossings::toml_value {text where} {
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> value rest]} {
        return [list [subst -nocommands -novariables $value] $rest]
    }
    if {[regexp {^(true|false)(.*)$} $text -> value rest]} {
        return [list $value $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)(.*)$} $text -> value rest]
            && [string is double -strict [string map {_ {}} $value]]} {
        return [list [string map {_ {}} $value] $rest]
    }
    if {[regexp {^(\{[^{}]*\})(.*)$} $text -> value rest]} {
        return [list $value $rest]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} {
                error "unclosed array at $where"
            }
            lassign [toml_value $rest $where] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\]"} {
                error "unparsed array at $where"
            }
        }
        return [list $items [string range $rest 1 end]]
    }
    error "unparsed value at $where: $text"
}

# Returns {corner {name dict ...} spec {dict ...} bench {dict ...}},
# following include first
proc crossings::read_config {path {seen {}}} {
    if {$path in $seen} {
        error "configuration $path includes itself"
    }
    if {![file readable $path]} {
        error "configuration $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set config [dict create corner {} spec {} bench {}]
    set section {}
    set entry {}
    set number 0
    foreach line [concat $lines [list {[[end]]}]] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {[regexp {^\[\[\s*(\w+)\s*\]\]$} $line -> name]
                || [regexp {^\[\s*(\w+)\s*\]$} $line -> name]} {
            set config [store $config $section $entry]
            set section $name
            set entry {}
            continue
        }

        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key text]} {
            error "unparsed line at $where: $line"
        }
        lassign [toml_value $text $where] value rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "unparsed text after the value at $where: $rest"
        }

        if {$section eq "" && $key eq "include"} {
            set included [read_config $value [concat $seen [list $path]]]
            foreach group {corner spec bench} {
                dict lappend config $group {*}[dict get $included $group]
            }
        } else {
            dict set entry $key $value
        }
    }
    return $config
}

proc crossings::store {config section entry} {
    if {$section in {corner spec bench}} {
        if {![dict exists $entry name]} {
            error "a \[\[$section\]\] entry has no name"
        }
        dict lappend config $section $entry
    }
    return $config
}

proc crossings::find {entries name} {
    foreach entry $entries {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no entry named $name"
}

# ==============================================================================
# Rows and limits
# ==============================================================================

# Rows fed by the configuration's own benches, binding rows ahead of stretch rows
proc crossings::bench_rows {config} {
    set benches {}
    foreach bench [dict get $config bench] {
        lappend benches [dict get $bench name]
    }
    set binding {}
    set stretch {}
    foreach spec [dict get $config spec] {
        if {![dict exists $spec figure]
                || ![regexp {^(\w+)\.(\w+)$} [dict get $spec figure] -> bench figure]
                || $bench ni $benches} {
            continue
        }
        set row [dict create name [dict get $spec name] bench $bench figure $figure \
            unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}] \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}] \
            corners [expr {[dict exists $spec corners] ? [dict get $spec corners] : {}}]]
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                dict set row $bound [dict get $spec $bound]
            }
        }
        if {[dict get $row stretch]} {
            lappend stretch $row
        } else {
            lappend binding $row
        }
    }
    return [concat $binding $stretch]
}

proc crossings::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[llength $parts] == 0} {
        error "row [dict get $row name] has no limit"
    }
    return [join $parts " and "]
}

proc crossings::number {value what} {
    if {![string is double -strict $value]
            || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        error "$what is not a finite number: \"$value\""
    }
    return $value
}

proc crossings::compare {value row} {
    set value [number $value "figure of [dict get $row name]"]
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "row [dict get $row name] has no limit"
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return missed
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return missed
    }
    return met
}

# Distance of a value inside the row's limit, negative when it is missed. A
# row with both bounds takes the nearer one.
proc crossings::margin {value row} {
    set margin Inf
    if {[dict exists $row min]} {
        set margin [expr {min($margin, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set margin [expr {min($margin, [dict get $row max] - $value)}]
    }
    return $margin
}

# The value with the least margin to the row's limit
proc crossings::worst {values row} {
    if {[llength $values] == 0} {
        error "no value of [dict get $row name]"
    }
    set worst {}
    foreach value $values {
        set value [number $value "figure of [dict get $row name]"]
        set margin [margin $value $row]
        if {$worst eq "" || $margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

# ==============================================================================
# Reading a run
# ==============================================================================

# Splits what signoff sim printed into its row lines. Every line must be a
# bench line, a row line, a note or the closing line. Returns
# {rows {NAME {verdict figure unit limit where reason}} problems {...}}.
proc crossings::parse_output {output bench} {
    set rows [dict create]
    set problems {}
    set closed 0
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Not a sign-off\. } $line]} {
            set closed 1
            continue
        }
        if {[string match "$bench *" $line] || [string match "note: *" $line]} {
            continue
        }
        if {![regexp {^row (\S+), ([a-z ]+?)(?: on the \w+)?: (.*)$} $line -> name verdict body]} {
            lappend problems "unparsed line: $line"
            continue
        }
        if {[dict exists $rows $name]} {
            lappend problems "row $name printed twice"
            continue
        }

        if {$verdict in {met missed}} {
            if {![regexp {^(\S+)(?: (\S+))? \(([^()]+)\) at ([^;]+)(?:;.*)?$} $body -> figure unit limit where]
                    || [catch {number $figure "figure of $name"}]} {
                lappend problems "unparsed row line: $line"
                continue
            }
            dict set rows $name [dict create verdict $verdict figure $figure \
                unit $unit limit $limit where [string trim $where] reason {}]
        } else {
            dict set rows $name [dict create verdict $verdict figure {} \
                unit {} limit {} where {} reason $body]
        }
    }
    if {!$closed} {
        lappend problems "no closing line from signoff"
    }
    return [dict create rows $rows problems $problems]
}

# Values printed as "name = number" in a run's logs
proc crossings::log_figures {texts} {
    set figures [dict create]
    foreach text $texts {
        foreach {-> name value} [regexp -all -inline -line \
                {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
            if {[string is double -strict $value]} {
                dict lappend figures $name $value
            }
        }
    }
    return $figures
}

# One result for each row of the bench at one crossing. A row that signoff
# did not judge is compared here against its limit from the configuration.
# Results are {verdict figure limit failed note}, where failed marks a
# missing figure, a missed binding row or a bad line.
proc crossings::judge {output status rows crossing_corner label log_figures} {
    set parsed [parse_output $output [dict get [lindex $rows 0] bench]]
    set printed [dict get $parsed rows]
    set results [dict create]
    set problems [dict get $parsed problems]

    foreach row $rows {
        set name [dict get $row name]
        set information [expr {[llength [dict get $row corners]] > 0
            && $crossing_corner ni [dict get $row corners]}]
        set note {}
        if {$information} {
            set note [list "bounded at [join [dict get $row corners] {, }] only"]
        } elseif {[dict get $row stretch]} {
            set note [list stretch]
        }

        if {[dict exists $printed $name]} {
            set line [dict get $printed $name]
            set verdict [dict get $line verdict]
            if {$verdict ni {met missed}} {
                dict set results $name [list $verdict {} [limit_text $row] 1 \
                    [dict get $line reason]]
                continue
            }
            if {![string match "$label*" [dict get $line where]]} {
                dict set results $name [list "judged elsewhere" [dict get $line figure] \
                    [dict get $line limit] 1 "at [dict get $line where]"]
                continue
            }
            set figure [dict get $line figure]
            set limit [dict get $line limit]
        } elseif {[dict exists $log_figures [dict get $row figure]]} {
            if {[catch {
                set figure [worst [dict get $log_figures [dict get $row figure]] $row]
                set verdict [compare $figure $row]
            } message]} {
                dict set results $name [list "not measured" {} [limit_text $row] 1 $message]
                continue
            }
            set limit [limit_text $row]
            lappend note "not judged by signoff"
        } else {
            dict set results $name [list "no figure" {} [limit_text $row] 1 \
                "[dict get $row figure] was not printed"]
            continue
        }

        set failed [expr {$verdict eq "missed" && !$information
            && ![dict get $row stretch]}]
        if {$information} {
            set verdict information
        }
        dict set results $name [list $verdict $figure $limit $failed [join $note {, }]]
    }

    # A non-zero exit that no row explains is a failure of the run
    set explained 0
    dict for {name result} $results {
        if {[lindex $result 3]} {
            set explained 1
        }
    }
    if {$status != 0 && !$explained} {
        lappend problems "signoff sim exited with status $status"
    }
    return [dict create results $results problems $problems]
}

# ==============================================================================
# Runs
# ==============================================================================

proc crossings::command {config bench corner at} {
    set command [list signoff sim $config $bench --corner $corner]
    if {$at ne ""} {
        lappend command --at $at
    }
    return $command
}

proc crossings::read_text {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one bench at one crossing and keeps its output under build/crossings,
# because the next run of the same bench empties signoff's folder
proc crossings::run {crossing bench rows} {
    variable build_dir
    lassign $crossing name config corner at
    set command [command $config $bench $corner $at]
    set label [string trim "$corner $at"]
    set kept [file join $build_dir $name $bench]
    file delete -force $kept
    file mkdir $kept

    puts "== [join $command]"
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\nchild process exited abnormally$} $output {} output
        } else {
            set status -1
            set output "cannot run signoff: $output"
        }
    }
    puts $output
    write_text [file join $kept signoff.log] $output\n

    set logs {}
    if {[regexp -line {runs in (\S+)$} $output -> folder]} {
        foreach file {table.md values.csv} {
            if {[file exists [file join $folder $file]]} {
                file copy -force [file join $folder $file] $kept
            }
        }
        set run_dir [file join $folder $bench \
            [string trim "${corner}_[string map {= _} $at]" _]]
        foreach file {run.log post.log} {
            lappend logs [read_text [file join $run_dir $file]]
        }
    }

    set verdicts [judge $output $status $rows $corner $label [log_figures $logs]]
    dict set verdicts command [join $command]
    return $verdicts
}

proc crossings::commit {} {
    set commit [exec git rev-parse --short HEAD]
    set changes [exec git status --porcelain -- . :!doc/crossings.rst]
    return [list $commit [expr {[string trim $changes] ne ""}]]
}

# ==============================================================================
# Document
# ==============================================================================

# Simple reStructuredText table, the last column may run past its rule
proc crossings::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule " "]]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq ""} {
            lappend lines [join $rule " "]
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
    }
    lappend lines [join $rule " "]
    return [join $lines \n]
}

proc crossings::figure_text {figure} {
    if {$figure eq ""} {
        return none
    }
    return [format %.4g $figure]
}

# Greedy fill to the width of the title rules, a number kept with its unit
proc crossings::paragraph {text {width 78}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {[-+0-9.]+ (?:V|C|mV|mA|dB|dBm)\M[.,]?|\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc crossings::document {config crossings rows outcome commit dirty} {
    set text {}
    lappend text ".. Generated by make crossings (tcl/crossings.tcl). Do not edit by hand." ""
    lappend text [string repeat = 78] "biapa at the crossings" [string repeat = 78] ""

    # Crossings
    lappend text "1. Crossings" "------------" ""
    lappend text [paragraph "The locked corners of biapa move the MIM capacitors\
        and poly resistors with the transistors. The neutralization and tank\
        capacitors are MIM, while the pairs' own Cgd follows the transistors,\
        so every bench (sp, pcomp, neut and idle) is also run once at each of\
        the crossings in the following table."] ""
    set lines {}
    foreach crossing $crossings {
        lassign $crossing name file corner at title
        set entry [find [dict get $config $file corner] $corner]
        set vdd [dict get $entry vdd]
        regexp {^vdd=(.*)$} $at -> vdd
        set rc {}
        foreach key {res cap} {
            lappend rc [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typical"}]
        }
        lappend lines [list $title [dict get $entry process] "$vdd V" \
            "[dict get $entry temp] C" [join $rc " / "] $file]
    }
    lappend text [table {Crossing Process Supply Temperature {Res / cap} Configuration} \
        $lines] ""
    lappend text [paragraph "ss_cold is a locked corner, and ff_hot is run with\
        its supply lowered to 1.62 V. ss_lowcap and ff_highcap are defined in\
        crossings/biapa_crossings.toml, outside signoff/, so CI does not run\
        them. ss_lowcap is taken hot at the low supply for the least gain with\
        the tanks tuned high. ff_highcap is taken cold at the high supply for\
        the most gain and the least stability margin."] ""

    # Results
    lappend text "2. Results" "----------" ""
    lappend text [paragraph "The figure and verdict of every row that the benches\
        feed are listed in the following table. Limits and verdicts are those\
        printed by signoff, and a row with mismatch samples gives its worst\
        sample."] ""
    set header [list Row Limit]
    foreach crossing $crossings {
        lappend header [lindex $crossing 4]
    }
    set lines {}
    set remarks {}
    foreach row $rows {
        set name [dict get $row name]
        set limit {}
        set cells {}
        foreach crossing $crossings {
            lassign [dict get $outcome [lindex $crossing 0] results $name] \
                verdict figure row_limit failed note
            if {$limit eq ""} {
                set limit $row_limit
            }
            lappend cells "[figure_text $figure] $verdict"
            if {[string match "*not judged by signoff*" $note]} {
                lappend remarks "$name at [lindex $crossing 4]"
            }
        }
        set title $name
        if {[dict get $row stretch]} {
            append title " (stretch)"
        }
        lappend lines [concat [list $title [string trim "$limit [dict get $row unit]"]] $cells]
    }
    lappend text [table $header $lines] ""

    set information {}
    set corners {}
    foreach row $rows {
        if {[llength [dict get $row corners]] > 0} {
            lappend information [dict get $row name]
            lappend corners {*}[dict get $row corners]
        }
    }
    set note "Stretch rows are printed and gate nothing."
    if {[llength $information] > 0} {
        set note "Rows [join $information { and }] are bounded at\
            [join [lsort -unique $corners] {, }] only, so their figures at the\
            crossings are given for information. $note"
    }
    if {[llength $remarks] > 0} {
        append note " signoff printed no verdict for [join $remarks {, }], so\
            these figures were read from the run's logs and compared with the\
            limit of the configuration."
    }
    lappend text [paragraph $note] ""

    # Failures
    lappend text "3. Failures" "-----------" ""
    set lines {}
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        dict for {row result} [dict get $outcome $name results] {
            lassign $result verdict figure limit failed note
            if {$failed} {
                if {$note ne ""} {
                    append verdict ": $note"
                }
                lappend lines [list $row [lindex $crossing 4] [figure_text $figure] $limit $verdict]
            }
        }
        dict for {bench problems} [dict get $outcome $name problems] {
            foreach problem $problems {
                lappend lines [list "$bench run" [lindex $crossing 4] none none $problem]
            }
        }
    }
    if {[llength $lines] == 0} {
        lappend text [paragraph "Every binding row is met at every crossing, and\
            every run gave its figures. The stretch rows missed in section 2\
            gate nothing and are not listed here."] ""
    } else {
        lappend text [paragraph "The binding rows that were missed and the runs\
            that gave no figure are listed in the following table. The stretch\
            rows missed in section 2 gate nothing and are not listed here."] ""
        lappend text [table {Row Crossing Figure Limit Verdict} $lines] ""
    }

    # Runs
    lappend text "4. Runs" "-------" ""
    set state [expr {$dirty ? "with uncommitted changes in the working tree"
        : "with a clean working tree"}]
    lappend text [paragraph "The figures come from the following command lines,\
        run one after another from the project's root at commit $commit\
        $state. Each run's output, table.md and values.csv are kept under\
        build/crossings/."] ""
    lappend text ".. code-block:: sh" ""
    foreach crossing $crossings {
        foreach command [dict get $outcome [lindex $crossing 0] commands] {
            lappend text "   $command"
        }
    }
    lappend text ""
    return [join $text \n]
}

# ==============================================================================
# Main
# ==============================================================================

proc crossings::main {output_path} {
    variable crossings
    lassign [commit] commit dirty

    set config [dict create]
    foreach crossing $crossings {
        set file [lindex $crossing 1]
        if {![dict exists $config $file]} {
            dict set config $file [read_config $file]
        }
    }
    set rows [bench_rows [dict get $config signoff/biapa.toml]]

    set outcome [dict create]
    set failures 0
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        set results [dict create]
        set problems [dict create]
        set commands {}
        foreach bench [lmap entry [dict get $config [lindex $crossing 1] bench] {dict get $entry name}] {
            set fed [lmap row $rows {
                expr {[dict get $row bench] eq $bench ? $row : [continue]}
            }]
            if {[llength $fed] == 0} {
                continue
            }
            set verdicts [run $crossing $bench $fed]
            set results [dict merge $results [dict get $verdicts results]]
            dict set problems $bench [dict get $verdicts problems]
            lappend commands [dict get $verdicts command]
        }
        dict set outcome $name [dict create results $results problems $problems \
            commands $commands]

        dict for {row result} $results {
            incr failures [lindex $result 3]
        }
        dict for {bench list} $problems {
            incr failures [llength $list]
        }
    }

    write_text $output_path [document $config $crossings $rows $outcome $commit $dirty]
    puts "crossings: wrote $output_path, $failures failures"
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/crossings.tcl OUTPUT.rst"
        exit 2
    }
    if {[catch {crossings::main [lindex $argv 0]} status]} {
        puts stderr "crossings: $status"
        exit 1
    }
    exit $status
}
