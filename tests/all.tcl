# ==============================================================================
# all.tcl: runs every test file and sums the results
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]
set broken {}

# Each file runs in its own tclsh, so a file that dies is reported as broken
# instead of ending the run.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output

    set summary [regexp -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
        $output]
    if {[llength $summary] == 0} {
        lappend broken $name
        continue
    }
    lassign $summary line total passed skipped failed
    dict incr totals passed $passed
    dict incr totals failed $failed
    dict incr totals skipped $skipped
    if {$status != 0 && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        lappend broken $name
    }
}

foreach name $broken {
    puts "all.tcl: $name did not run to completion"
}
if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    puts "all.tcl: no test files found"
    lappend broken none
}

puts "tcltest: [dict get $totals passed] passed, [dict get $totals failed] failed,\
    [dict get $totals skipped] skipped"
exit [expr {[dict get $totals failed] > 0 || [llength $broken] > 0}]
