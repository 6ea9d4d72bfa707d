# ==============================================================================
# model.tcl: fits the chain model and compares it with the transistors
# ==============================================================================

set root [pwd]
source [file join $root tcl rfmeas.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl amfit.tcl]
source [file join $root tcl twotone.tcl]

set bench::name model
bench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
set run     $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set cycles  30
set r0      50.0
set samples 256

proc fail {message} {
    bench::fail $message
}

# ------------------------------------------------------------------------------
# Transistor deck
# ------------------------------------------------------------------------------

# The deck is pcomp's own, ladder and all, with the fit levels appended to its
# control block. The loop reuses the ladder's vectors, because vectors first
# made after a transient belong to that transient's plot.
set body [bench::deck_body $root pcomp.sp {spice/biapa.spice benches/chip_iref.spice}]
set fit_loop {
* fit levels, 1 dB above the reference and half a step above each ladder level
let level = 0
while level <= 7
  if level = 0
    let pin_dbm = ref_dbm + 1
  else
    let pin_dbm = bottom_dbm + spacing*(level - 1) + spacing/2
    if level = 1
      let pin_dbm = first_dbm + spacing/2
    end
  end
  let amp = sqrt(8*50*1e-3*10^(pin_dbm/10))
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop $&tsave $&tstep
  wrdata fit{$&level}.txt v(src) v(rfout) v(vsup) i(vsup)
  let level = level + 1
end
}
set body [bench::before_endc $body $fit_loop]

cd $run
foreach path [glob -nocomplain level*.txt fit*.txt] {
    file delete $path
}
bench::ngspice "biapa model fit at $corner" $body model.sp
foreach name {level fit} {
    for {set index 0} {$index < 8} {incr index} {
        if {![file isfile $name$index.txt]} {
            fail "ngspice wrote no $name$index.txt, see [file join $run model.log]"
        }
    }
}
set freq [rfmeas::read_printed freq.txt fc]
set start [expr {20/$freq}]

# ------------------------------------------------------------------------------
# Transistor compression
# ------------------------------------------------------------------------------

set ladder {}
for {set index 0} {$index < 8} {incr index} {
    lappend ladder [rfmeas::level_powers [rfmeas::read_table level$index.txt] \
        $freq $start $cycles $r0 $r0]
}
set transistor [rfmeas::compression $ladder]

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Gain is the rfout fundamental over the available input wave, half the
# open-circuit source, so that its magnitude squared is the transducer gain.
set points {}
for {set index 0} {$index < 8} {incr index} {
    set table [rfmeas::read_table fit$index.txt]
    set times [dict get $table time]
    set source [rfmeas::fourier $times [dict get $table v(src)] $freq $start $cycles]
    set output [rfmeas::fourier $times [dict get $table v(rfout)] $freq $start $cycles]
    set ratio [rfmeas::cdiv $output [list [expr {0.5*[lindex $source 0]}] \
        [expr {0.5*[lindex $source 1]}]]]
    set pin [rfmeas::dbm_of_watts [expr {[rfmeas::cabs $source]**2/(8.0*$r0)}]]
    lappend points [list $pin [rfmeas::db20 [rfmeas::cabs $ratio]] \
        [expr {atan2([lindex $ratio 1], [lindex $ratio 0])*180.0/acos(-1.0)}]]
}
foreach point $points {
    foreach level $ladder {
        if {abs([lindex $point 0] - [lindex $level 0]) < 0.05} {
            fail "fit level at [lindex $point 0] dBm lies on a ladder level"
        }
    }
}
set rows [amfit::fit $points]
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
amfit::write_table model.tab $rows [list \
    "biapa AM-AM and AM-PM at $corner, written by benches/model.tcl" \
    "transistor chain of commit $commit, eight fit levels"]

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc amplitude_of_dbm {dbm} {
    global r0
    return [expr {sqrt(2.0*$r0*[rfmeas::watts_of_dbm $dbm])}]
}

# output power of one model sample into the load
proc output_dbm {output} {
    global r0
    return [rfmeas::dbm_of_watts [rfmeas::power_of_peak \
        [expr {hypot([lindex $output 0], [lindex $output 1])}] $r0]]
}

proc simulate {name inputs} {
    set channel [open $name.in w]
    foreach sample $inputs {
        puts $channel [format "%.12e %.12e" {*}$sample]
    }
    close $channel
    file delete $name.out
    if {[catch {exec vvp -n model.vvp +stimulus=$name.in +response=$name.out} message]} {
        fail "the model run $name failed: $message"
    }
    set outputs {}
    foreach line [split [string trim [rfmeas::read_text $name.out]] \n] {
        if {[llength $line] != 2} {
            fail "the model run $name wrote \"$line\""
        }
        lappend outputs $line
    }
    if {[llength $outputs] != [llength $inputs]} {
        fail "the model run $name gave [llength $outputs] of [llength $inputs] samples"
    }
    return $outputs
}

if {[catch {exec iverilog -g2012 -Wall -Wno-timescale \
        -P biapa_model_tb.TABLE=\"[file join $run model.tab]\" -o model.vvp \
        [file join $root model biapa_model.sv] \
        [file join $root model biapa_model_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}

# the ladder's levels, judged against the transistors
set inputs {}
foreach level $ladder {
    lappend inputs [list [amplitude_of_dbm [lindex $level 0]] 0.0]
}
set model_levels {}
foreach level $ladder output [simulate ladder $inputs] {
    lappend model_levels [list [lindex $level 0] [output_dbm $output] [lindex $level 2]]
}
set model [rfmeas::compression $model_levels]

# a curve for the datasheet plot, from the reference to 4 dB past the ladder
set low [lindex $ladder 0 0]
set high [expr {[lindex $ladder end 0] + 4.0}]
set inputs {}
set curve_pins {}
for {set step 0} {$step <= 60} {incr step} {
    set pin [expr {$low + ($high - $low)*$step/60.0}]
    lappend curve_pins $pin
    lappend inputs [list [amplitude_of_dbm $pin] 0.0]
}
set channel [open model_curve.txt w]
puts $channel "pin_dbm pout_dbm"
foreach pin $curve_pins output [simulate curve $inputs] {
    puts $channel [format "%.4f %.4f" $pin [output_dbm $output]]
}
close $channel

# two tones, each 10 dB below the model's input compression point
set tone_dbm [expr {[dict get $model icp1db_dbm] - 10.0}]
set response [simulate twotone [twotone::envelope [amplitude_of_dbm $tone_dbm] $samples]]
set intercept [twotone::from_envelope $response $r0]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "%-6s %9s %9s %9s" level pin_dbm pout_dbm model_dbm]
for {set index 0} {$index < 8} {incr index} {
    puts [format "%-6d %9.3f %9.3f %9.3f" $index {*}[lrange [lindex $ladder $index] 0 1] \
        [lindex $model_levels $index 1]]
}
puts [format "%-6s %9s %9s %9s" fit pin_dbm gain_db phase_deg]
for {set index 0} {$index < 8} {incr index} {
    puts [format "%-6d %9.3f %9.3f %9.3f" $index {*}[lindex $points $index]]
}

for {set index 0} {$index < 8} {incr index} {
    rfmeas::print_figure level${index}_pin_dbm [lindex $ladder $index 0]
    rfmeas::print_figure level${index}_pout_dbm [lindex $ladder $index 1]
    rfmeas::print_figure level${index}_model_dbm [lindex $model_levels $index 1]
}

set ocp_model [dict get $model ocp1db_dbm]
set ocp_transistor [dict get $transistor ocp1db_dbm]
rfmeas::print_figure ocp1db_dbm $ocp_model
rfmeas::print_figure error_db [expr {abs($ocp_model - $ocp_transistor)}]
rfmeas::print_figure oip3_margin_db [expr {[dict get $intercept oip3_dbm] - $ocp_model}]
rfmeas::print_figure transistor_ocp1db_dbm $ocp_transistor
rfmeas::print_figure transistor_icp1db_dbm [dict get $transistor icp1db_dbm]
rfmeas::print_figure icp1db_dbm [dict get $model icp1db_dbm]
rfmeas::print_figure oip3_dbm [dict get $intercept oip3_dbm]
rfmeas::print_figure tone_dbm $tone_dbm
rfmeas::print_figure im3_dbc [expr {[dict get $intercept im3_dbm] - [dict get $intercept tone_dbm]}]
