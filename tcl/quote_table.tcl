# ==============================================================================
# quote_table.tcl: signoff's spec tables quoted for the datasheet
# ==============================================================================

namespace eval quote {
    variable values_header "row,where,value,unit,netlist"
    variable table_header  "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc quote::lines {path} {
    if {![file readable $path]} {
        error "quote: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# values.csv as a list of {row where value unit} in file order. An empty
# value is kept and shown as no figure.
proc quote::read_values {path} {
    variable values_header
    set lines [lines $path]
    if {[lindex $lines 0] ne $values_header} {
        error "quote: $path does not start with \"$values_header\""
    }
    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields row where value unit
        if {[llength $fields] != 5 || $row eq "" || $where eq ""} {
            error "quote: $path line $number not understood: $line"
        }
        if {$value ne "" && ![string is double -strict $value]} {
            error "quote: $path line $number has no number for $row at $where: $value"
        }
        if {[list $row $where] in $seen} {
            error "quote: $path line $number repeats $row at $where"
        }
        lappend seen [list $row $where]
        lappend values [list $row $where $value $unit]
    }
    if {[llength $values] == 0} {
        error "quote: $path holds no figure"
    }
    return $values
}

# table.md as a list of dicts {about limit worst unit where status}, one a
# row, in file order. Its first column is the row's description, not its
# name, and a pipe inside a cell is escaped.
proc quote::read_table {path} {
    variable table_header
    set lines [lines $path]
    if {[lindex $lines 0] ne $table_header} {
        error "quote: $path does not start with signoff's table header"
    }
    if {![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        error "quote: $path line 2 is not the header rule"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            error "quote: $path line $number not understood: $line"
        }
        set inner [string map [list "\\|" \x1e " | " \x1f] $inner]
        set cells [split [string map [list \x1e |] $inner] \x1f]
        if {[llength $cells] != 8} {
            error "quote: $path line $number has [llength $cells] cells, not 8"
        }
        lassign $cells about limit worst unit where least greatest status
        if {$status eq ""} {
            error "quote: $path line $number has no status"
        }
        lappend rows [dict create about $about limit $limit worst $worst \
            unit $unit where $where status $status]
    }
    if {[llength $rows] == 0} {
        error "quote: $path holds no row"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Pairing
# ------------------------------------------------------------------------------

# signoff writes both files in the same row order, and a row with no figure
# is in table.md alone, with no worst figure. The pairing is held to that
# order and to the worst figure that table.md quotes being the one that
# values.csv holds for the row at that place, so a shifted or reordered file
# fails rather than giving a row another row's status. Returns
# {rows {NAME dict ...} unnamed {dict ...}}, the second for the rows with no
# figure.
proc quote::pair {values table} {
    set names {}
    foreach entry $values {
        set row [lindex $entry 0]
        if {$row ni $names} {
            lappend names $row
        }
    }
    set measured {}
    set unnamed {}
    foreach line $table {
        if {[dict get $line worst] eq ""} {
            lappend unnamed $line
        } else {
            lappend measured $line
        }
    }
    if {[llength $names] != [llength $measured]} {
        error "quote: values.csv has [llength $names] rows with figures and table.md\
            [llength $measured]"
    }

    set rows [dict create]
    foreach name $names line $measured {
        set places [dict create]
        foreach entry $values {
            lassign $entry row where value unit
            if {$row eq $name} {
                dict set places $where $value
                if {$unit ne [dict get $line unit]} {
                    error "quote: row $name is in \"$unit\" in values.csv and\
                        \"[dict get $line unit]\" in table.md"
                }
            }
        }
        set worst [dict get $line worst]
        set where [dict get $line where]
        if {![dict exists $places $where]} {
            error "quote: table.md puts row $name at $where, where values.csv has no figure"
        }
        set value [dict get $places $where]
        if {![string is double -strict $worst] || $value eq ""
                || abs($value - $worst) > 1e-4 * abs($worst)} {
            error "quote: table.md quotes $worst for row $name at $where,\
                values.csv holds $value"
        }
        dict set rows $name [dict merge $line [dict create places $places]]
    }
    return [dict create rows $rows unnamed $unnamed]
}

proc quote::read_run {folder} {
    set values [read_values [file join $folder values.csv]]
    set table [read_table [file join $folder table.md]]
    return [pair $values $table]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc quote::number {value} {
    return [format %.4g $value]
}

# Figure of a row at one corner. Mismatch samples give their range, and a
# figure at a setting of the row's at list is given with that setting.
proc quote::cell {places corner} {
    set plain {}
    set samples {}
    set settings {}
    dict for {where value} $places {
        if {$value eq ""} {
            continue
        }
        if {$where eq $corner} {
            set plain [number $value]
        } elseif {[string match "$corner sample *" $where]} {
            lappend samples $value
        } elseif {[string match "$corner *=*" $where]} {
            lappend settings [list [string range $where [string length "$corner "] end] $value]
        }
    }
    set parts {}
    if {$plain ne ""} {
        lappend parts $plain
    }
    if {[llength $samples]} {
        set samples [lsort -real $samples]
        lappend parts "[number [lindex $samples 0]] to [number [lindex $samples end]]\
            ([llength $samples] samples)"
    }
    foreach setting [lsort -index 0 $settings] {
        lassign $setting name value
        lappend parts "[number $value] ($name)"
    }
    return [join $parts ", "]
}

# A figure at a place outside the columns would be dropped, so it fails
proc quote::check_places {rows corners} {
    dict for {name row} $rows {
        foreach where [dict keys [dict get $row places]] {
            if {![regexp {^(\S+)( sample \d+|( [^ =]+=\S+)+)?$} $where -> corner]
                    || $corner ni $corners} {
                error "quote: row $name has a figure at $where, which is no column"
            }
        }
    }
}

proc quote::label {name row} {
    set unit [dict get $row unit]
    if {$unit eq ""} {
        return $name
    }
    return "$name ($unit)"
}

# Corners that a run holds, in values.csv order
proc quote::run_corners {rows} {
    set corners {}
    dict for {name row} $rows {
        foreach where [dict keys [dict get $row places]] {
            set corner [lindex [split $where " "] 0]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    return $corners
}

# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

# Rows against corners from one run, with signoff's worst, where and status,
# and a list of the rows that have no figure
proc quote::markdown {run corners} {
    set rows [dict get $run rows]
    check_places $rows $corners
    set lines {}
    lappend lines "| Row | Limit | [join $corners { | }] | Worst | Where | Status |"
    lappend lines "|[string repeat {---|} [expr {[llength $corners] + 5}]]"
    dict for {name row} $rows {
        set cells [list [label $name $row] [dict get $row limit]]
        foreach corner $corners {
            lappend cells [cell [dict get $row places] $corner]
        }
        foreach key {worst where status} {
            lappend cells [dict get $row $key]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set unnamed [dict get $run unnamed]
    if {[llength $unnamed]} {
        lappend lines "" "Rows with no figure, as table.md gives them:" ""
        foreach line $unnamed {
            lappend lines "- [dict get $line about] ([dict get $line limit]):\
                [dict get $line status]"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

# Simple table. A cell may be empty except in the first column.
proc quote::rst_table {header body} {
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach line $body {
        set index 0
        foreach text $line {
            if {[string length $text] > [lindex $widths $index]} {
                lset widths $index [string length $text]
            }
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule " "]
    set lines [list $rule [rst_line $header $widths] $rule]
    foreach line $body {
        lappend lines [rst_line $line $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc quote::rst_line {cells widths} {
    set parts {}
    foreach text $cells width $widths {
        lappend parts [format %-*s $width $text]
    }
    return [string trimright [join $parts " "]]
}

proc quote::paragraph {text {width 78}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc quote::heading {text} {
    return "$text\n[string repeat - [string length $text]]"
}

# Document from several runs, each a dict {run command status}. Figures go
# in one table against the corners, and each run's statuses in a column of
# the next one.
proc quote::rst {runs corners intro note commit command_line} {
    set names {}
    set limits [dict create]
    set labels [dict create]
    foreach run $runs {
        set rows [dict get $run run rows]
        check_places $rows $corners
        dict for {name row} $rows {
            if {$name ni $names} {
                lappend names $name
                dict set limits $name [dict get $row limit]
                dict set labels $name [label $name $row]
            } elseif {[dict get $limits $name] ne [dict get $row limit]} {
                error "quote: row $name has two limits,\
                    [dict get $limits $name] and [dict get $row limit]"
            }
        }
    }

    # figures and statuses
    set figures {}
    set statuses {}
    foreach name $names {
        set figure_line [list [dict get $labels $name] [dict get $limits $name]]
        set status_line [list $name]
        foreach corner $corners {
            set texts {}
            foreach run $runs {
                set rows [dict get $run run rows]
                if {[dict exists $rows $name]} {
                    set text [cell [dict get $rows $name places] $corner]
                    if {$text ne ""} {
                        lappend texts $text
                    }
                }
            }
            lappend figure_line [join $texts "; "]
        }
        foreach run $runs {
            set rows [dict get $run run rows]
            if {[dict exists $rows $name]} {
                lappend status_line [dict get $rows $name status]
            } else {
                lappend status_line ""
            }
        }
        lappend figures $figure_line
        lappend statuses $status_line
    }

    # runs
    set titles {}
    set commands {}
    set exits {}
    set unnamed {}
    foreach run $runs {
        set title [join [run_corners [dict get $run run rows]] ", "]
        lappend titles $title
        lappend commands "   [dict get $run command]"
        lappend exits [list $title [dict get $run status]]
        foreach line [dict get $run run unnamed] {
            lappend unnamed "- $title: [dict get $line about] ([dict get $line limit]),\
                [dict get $line status]"
        }
    }

    set text {}
    lappend text ".. Generated by $command_line with tcl/quote_table.tcl from the table.md"
    lappend text "   and values.csv of each run. Do not edit by hand." ""
    lappend text [string trimright $intro \n] ""

    lappend text [heading "2. Figures"] ""
    lappend text [paragraph "The figures of every row at each crossing are listed in\
        the following table as signoff wrote them to values.csv. A row with\
        mismatch samples gives the range of its samples. $note"] ""
    lappend text [rst_table [concat Row Limit $corners] $figures] ""

    lappend text [heading "3. Status"] ""
    lappend text [paragraph "The status that signoff gave each row in each run is\
        quoted from its table.md in the following table. Stretch rows are\
        printed and gate nothing."] ""
    lappend text [rst_table [concat Row $titles] $statuses] ""
    if {[llength $unnamed]} {
        lappend text [paragraph "signoff measured no figure for the following rows,\
            which table.md names by their description."] ""
        lappend text {*}$unnamed ""
    }

    lappend text [heading "4. Runs"] ""
    lappend text [paragraph "The runs were made one after another from the\
        project's root at commit $commit by the following command lines. Each\
        run's table.md and values.csv are kept in the spec folder under its\
        --out folder."] ""
    lappend text ".. code-block:: sh" "" {*}$commands ""
    lappend text [paragraph "The exit status of each run is listed in the following\
        table."] ""
    lappend text [rst_table {Run {Exit status}} $exits]
    return "[join $text \n]\n"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc quote::usage {} {
    return "usage: tclsh tcl/quote_table.tcl markdown CORNERS NOTE SPEC_DIR\n\
        \      tclsh tcl/quote_table.tcl rst CORNERS NOTE INTRO COMMIT MAKE_COMMAND\
        OUT SPEC_DIR COMMAND EXIT ..."
}

proc quote::main {arguments} {
    set format [lindex $arguments 0]
    if {$format eq "markdown" && [llength $arguments] == 4} {
        lassign $arguments format corners note folder
        set table [markdown [read_run $folder] $corners]
        puts "$note\n\n$table"
        return
    }

    set first 7
    set count [expr {[llength $arguments] - $first}]
    if {$format ne "rst" || $count < 3 || $count % 3 != 0} {
        error [usage]
    }
    lassign $arguments format corners note intro_path commit command_line out
    set intro [join [lines $intro_path] \n]
    set runs {}
    foreach {folder command status} [lrange $arguments $first end] {
        lappend runs [dict create run [read_run $folder] command $command status $status]
    }
    set text [rst $runs $corners $intro $note $commit $command_line]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "quote_table.tcl"} {
    if {[catch {quote::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
