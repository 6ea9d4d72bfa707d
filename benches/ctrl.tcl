# ==============================================================================
# ctrl.tcl: controller benches around the model of the chain
# ==============================================================================

set root [pwd]
source [file join $root tcl rfmeas.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl amfit.tcl]

set bench::name ctrl
bench::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD}
set run      $env(SIGNOFF_DIR)
set corner   $env(SIGNOFF_CORNER)
set vdd      [rfmeas::positive $env(SIGNOFF_VDD) vdd]
set freq     2.4e9
set includes {spice/biapa.spice benches/chip_iref.spice}

# ------------------------------------------------------------------------------
# Transistor chain
# ------------------------------------------------------------------------------

# The steps deck, with one more point at 000 with pa_en low
set body [bench::deck_body $root steps.sp $includes]
set body [bench::before_endc $body {
alter vatt0 dc = 0
alter vatt1 dc = 0
alter vatt2 dc = 0
alter vpa dc = 0
sp lin 1 2.4g 2.4g
wrdata steps_off.txt S_1_1 S_2_1
}]
cd $run
foreach path [glob -nocomplain steps_*.txt enable*.txt] {
    file delete $path
}
bench::ngspice "biapa gain at each setting and powered down, $corner" $body steps.sp

# the enable deck as it stands, for the turn-on envelope
set body [bench::deck_body $root enable.sp $includes]
bench::ngspice "biapa turn-on at the -9 dB setting, $corner" $body enable.sp

# ------------------------------------------------------------------------------
# Settings of the model
# ------------------------------------------------------------------------------

proc s21_of {code} {
    set point [rfmeas::read_table steps_$code.txt]
    return [lindex [dict get $point S_2_1] 0]
}

proc degrees {value} {
    return [expr {atan2([lindex $value 1], [lindex $value 0])*180.0/acos(-1.0)}]
}

set full [s21_of 000]
set lines [list "# biapa settings at $corner, written by benches/ctrl.tcl"]
set off [s21_of off]
lappend lines [format "off     %10.4f %9.3f" [rfmeas::db20 [rfmeas::cabs $off]] [degrees $off]]
foreach code {000 001 011 111} value {0 1 3 7} {
    set ratio [rfmeas::cdiv [s21_of $code] $full]
    lappend lines [format "setting %d %10.4f %9.3f" $value \
        [rfmeas::db20 [rfmeas::cabs $ratio]] [degrees $ratio]]
}

# Turn-on in two-cycle windows after pa_en crosses mid-supply, against the
# small-signal gain with pa_en high, one point in four
set table [rfmeas::read_table enable.txt]
set times [dict get $table time]
set stop [lindex $times end]
set enabled [rfmeas::rising_edge $times [dict get $table v(pa_en)] [expr {0.5*$vdd}] 0]
set reference [rfmeas::cabs [lindex [dict get [rfmeas::read_table enable_ac.txt] gain_ac] 0]]
set final [expr {0.5*$reference*[rfmeas::cabs [rfmeas::fourier $times \
    [dict get $table v(src)] $freq [expr {$stop - 24/$freq}] 24]]}]
set envelope [rfmeas::envelope $times [dict get $table v(rfout)] $freq $enabled $stop 2]
set last [expr {[llength $envelope] - 1}]
for {set index 0} {$index <= $last} {incr index} {
    if {$index % 4 == 0 || $index == $last} {
        lassign [lindex $envelope $index] t amplitude
        lappend lines [format "turnon  %8.3f %10.4f" [expr {1e9*($t - $enabled)}] \
            [rfmeas::db20 [expr {max($amplitude, 1e-12)/$final}]]]
    }
}
# the model holds the settled gain after its last point
lappend lines [format "turnon  %8.3f %10.4f" [expr {1e9*($t - $enabled) + 1.0}] 0.0]
bench::write_file settings.txt "[join $lines \n]\n"

# The benches drive the model 20 dB and more below compression, so its
# AM-AM table is the small-signal gain at 000, flat over their levels.
set gain [rfmeas::db20 [rfmeas::cabs $full]]
set phase [degrees $full]
amfit::write_table model.tab [amfit::fit [list [list -20.0 $gain $phase] \
    [list -15.0 $gain $phase] [list -10.0 $gain $phase]]] \
    [list "biapa small-signal gain at $corner, written by benches/ctrl.tcl"]

# ------------------------------------------------------------------------------
# Icarus benches, on the RTL and on the gates that Yosys makes of it
# ------------------------------------------------------------------------------

set rtl [file join $root rtl biapa_ctrl.sv]
set iverilog {iverilog -g2012 -Wall -Wno-timescale}
if {[catch {exec yosys -q -p "read_verilog -sv $rtl; synth -top biapa_ctrl;\
        write_verilog -noattr biapa_ctrl_gates.v" > yosys.log 2>@1} message]} {
    bench::fail "yosys failed ($message), see [file join $run yosys.log]"
}

set failures 0
set unknowns 0
foreach view [list $rtl [file join $run biapa_ctrl_gates.v]] name {rtl gates} {
    if {[catch {exec {*}$iverilog -P biapa_ctrl_tb.TABLE=\"[file join $run model.tab]\" \
            -P biapa_ctrl_tb.SETTINGS=\"[file join $run settings.txt]\" -o ctrl_$name.vvp \
            $view [file join $root model biapa_model.sv] \
            [file join $root rtl biapa_ctrl_tb.sv] 2>@1} message]} {
        bench::fail "iverilog failed on the $name bench: $message"
    }
    if {[catch {exec {*}$iverilog -o reset_$name.vvp $view \
            [file join $root rtl biapa_ctrl_reset_tb.sv] 2>@1} message]} {
        bench::fail "iverilog failed on the $name reset test: $message"
    }
    set count [bench::vvp_figure ctrl_$name.vvp ctrl_$name.log failures]
    set reset [bench::vvp_figure reset_$name.vvp reset_$name.log reset_unknowns]
    puts "ctrl: $name bench $count failures, reset test $reset unknowns"
    incr failures $count
    incr unknowns $reset
}

rfmeas::print_figure failures $failures
rfmeas::print_figure reset_unknowns $unknowns
