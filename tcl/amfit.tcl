# ==============================================================================
# amfit.tcl: AM-AM and AM-PM curves of the chain model
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] rfmeas.tcl]

namespace eval amfit {
    namespace export fit evaluate write_table read_table unwrap
    variable columns {pin_dbm gain_db phase_deg gain_slope phase_slope}
}

# ==============================================================================
# Fit
# ==============================================================================

# Phases in degrees made continuous, each step taken as the shortest turn
proc amfit::unwrap {phases} {
    set result {}
    set previous {}
    foreach phase $phases {
        set phase [rfmeas::number $phase phase]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0*round(($phase - $previous)/360.0)}]
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# Shape-preserving slopes of a piecewise cubic through the points. An interior
# slope is the weighted harmonic mean of the two secants, or zero where they
# differ in sign, so the curve never overshoots the data. The first slope is
# zero to meet the small-signal hold below the table, and the last equals the
# last secant to meet the straight extrapolation above it.
proc amfit::slopes {xs ys} {
    set count [llength $xs]
    set secants {}
    set widths {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set width [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        lappend widths $width
        lappend secants [expr {([lindex $ys $k+1] - [lindex $ys $k])/$width}]
    }

    set result [list 0.0]
    for {set k 1} {$k < $count - 1} {incr k} {
        set before [lindex $secants $k-1]
        set after [lindex $secants $k]
        if {$before*$after <= 0} {
            lappend result 0.0
            continue
        }
        set width_before [lindex $widths $k-1]
        set width_after [lindex $widths $k]
        set weight_before [expr {2.0*$width_after + $width_before}]
        set weight_after [expr {$width_after + 2.0*$width_before}]
        lappend result [expr {($weight_before + $weight_after)
            /($weight_before/$before + $weight_after/$after)}]
    }
    lappend result [lindex $secants end]
    return $result
}

# Points are {pin_dbm gain_db phase_deg}, in any order. Returns the table
# rows {pin_dbm gain_db phase_deg gain_slope phase_slope} by rising pin.
proc amfit::fit {points} {
    if {![string is list $points] || [llength $points] < 3} {
        error "amfit: a fit needs at least three points"
    }
    set checked {}
    foreach point $points {
        if {![string is list $point] || [llength $point] != 3} {
            error "amfit: point is not {pin_dbm gain_db phase_deg}: \"$point\""
        }
        lassign $point pin gain phase
        lappend checked [list [rfmeas::number $pin pin_dbm] [rfmeas::number $gain gain_db] \
            [rfmeas::number $phase phase_deg]]
    }
    set checked [lsort -real -index 0 $checked]

    set pins {}
    set gains {}
    set phases {}
    foreach point $checked {
        lassign $point pin gain phase
        if {[llength $pins] > 0 && $pin <= [lindex $pins end]} {
            error "amfit: two points at $pin dBm"
        }
        lappend pins $pin
        lappend gains $gain
        lappend phases $phase
    }
    set phases [unwrap $phases]

    set rows {}
    foreach pin $pins gain $gains phase $phases \
            gain_slope [slopes $pins $gains] phase_slope [slopes $pins $phases] {
        lappend rows [list $pin $gain $phase $gain_slope $phase_slope]
    }
    return $rows
}

# ==============================================================================
# Evaluation
# ==============================================================================

proc amfit::hermite {x0 y0 m0 x1 y1 m1 x} {
    set width [expr {$x1 - $x0}]
    set t [expr {($x - $x0)/$width}]
    set h00 [expr {(1.0 + 2.0*$t)*(1.0 - $t)**2}]
    set h10 [expr {$t*(1.0 - $t)**2}]
    set h01 [expr {$t**2*(3.0 - 2.0*$t)}]
    set h11 [expr {$t**2*($t - 1.0)}]
    return [expr {$h00*$y0 + $h10*$width*$m0 + $h01*$y1 + $h11*$width*$m1}]
}

# Gain and phase at an available input power. Below the table the
# small-signal gain and phase hold, above it both follow the last secant.
proc amfit::evaluate {rows pin} {
    set pin [rfmeas::number $pin pin_dbm]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$pin <= [lindex $first 0]} {
        return [lrange $first 1 2]
    }
    if {$pin >= [lindex $last 0]} {
        lassign $last x gain phase gain_slope phase_slope
        set distance [expr {$pin - $x}]
        return [list [expr {$gain + $gain_slope*$distance}] \
            [expr {$phase + $phase_slope*$distance}]]
    }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {$pin <= [lindex $rows $k 0]} {
            break
        }
    }
    lassign [lindex $rows $k-1] x0 g0 p0 gs0 ps0
    lassign [lindex $rows $k] x1 g1 p1 gs1 ps1
    return [list [hermite $x0 $g0 $gs0 $x1 $g1 $gs1 $pin] \
        [hermite $x0 $p0 $ps0 $x1 $p1 $ps1 $pin]]
}

# ==============================================================================
# Table file
# ==============================================================================

# One row a line, five numbers, after comment lines starting with #. The
# model reads the same layout.
proc amfit::write_table {path rows {comments {}}} {
    variable columns
    set channel [open $path w]
    foreach line $comments {
        puts $channel "# $line"
    }
    puts $channel "# $columns"
    puts $channel [llength $rows]
    foreach row $rows {
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e" {*}$row]
    }
    close $channel
}

proc amfit::read_table {path} {
    if {![file isfile $path]} {
        error "amfit: no such table: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set body {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend body $line
    }
    set count [lindex $body 0]
    if {![string is integer -strict $count] || $count < 3} {
        error "amfit: $path has no row count of at least 3"
    }
    if {[llength $body] != $count + 1} {
        error "amfit: $path holds [expr {[llength $body] - 1}] rows, not $count"
    }

    set rows {}
    foreach line [lrange $body 1 end] {
        if {![string is list $line] || [llength $line] != 5} {
            error "amfit: row is not five numbers: \"$line\""
        }
        set row {}
        foreach value $line {
            lappend row [rfmeas::number $value "table entry"]
        }
        if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
            error "amfit: pin not strictly increasing at [lindex $row 0] dBm"
        }
        lappend rows $row
    }
    return $rows
}
