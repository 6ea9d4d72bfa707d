# ==============================================================================
# model.test: the SystemVerilog model against the fitted curves
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl amfit.tcl]

# Icarus is needed, and a missing one fails these tests
proc simulate {table samples} {
    global root
    set folder [tcltest::temporaryDirectory]
    set stimulus [file join $folder stimulus.txt]
    set response [file join $folder response.txt]
    set image [file join $folder model.vvp]
    set channel [open $stimulus w]
    foreach sample $samples {
        puts $channel [format "%.12e %.12e" {*}$sample]
    }
    close $channel
    file delete $response
    exec iverilog -g2012 -Wall -Wno-timescale -P biapa_model_tb.TABLE=\"$table\" \
        -o $image [file join $root model biapa_model.sv] \
        [file join $root model biapa_model_tb.sv] 2>@1
    exec vvp -n $image +stimulus=$stimulus +response=$response
    set channel [open $response r]
    set result [split [string trim [read $channel]] \n]
    close $channel
    return $result
}

# Expected output of one input sample from the Tcl curves
proc expected {rows sample} {
    lassign $sample re im
    set power [expr {($re*$re + $im*$im)/100.0}]
    lassign [amfit::evaluate $rows [expr {10*log10($power/1e-3)}]] gain phase
    set magnitude [expr {10**($gain/20.0)}]
    set angle [expr {$phase*acos(-1.0)/180.0}]
    return [list [expr {$magnitude*($re*cos($angle) - $im*sin($angle))}] \
                 [expr {$magnitude*($re*sin($angle) + $im*cos($angle))}]]
}

set rows [amfit::fit {{-24 20 5} {-13 19.9 6} {-11 19.7 7} {-9 19.2 9}
                      {-7 18.4 12} {-5 17.2 16} {-3 15.8 21} {-1 14.2 27}}]
set table [makeFile {} model.tab]
amfit::write_table $table $rows {"test table"}

# Inputs below, inside and above the table, in all four quadrants
set samples {}
foreach pin {-40 -24 -20 -12.3 -8 -4.5 -1 2} quadrant {{1 0} {0 1} {-1 0} {0 -1} {0.6 0.8} {-0.8 0.6} {0.6 -0.8} {1 0}} {
    set amplitude [expr {sqrt(100.0*1e-3*10**($pin/10.0))}]
    lassign $quadrant c s
    lappend samples [list [expr {$amplitude*$c}] [expr {$amplitude*$s}]]
}

test model-curves {the model follows the Tcl curves within 1e-9 relative} -body {
    set worst 0.0
    foreach sample $samples line [simulate $table $samples] {
        lassign [expected $rows $sample] re im
        lassign $line out_re out_im
        set scale [expr {hypot($re, $im)}]
        set worst [expr {max($worst, hypot($out_re - $re, $out_im - $im)/$scale)}]
    }
    expr {$worst < 1e-9}
} -result 1

test model-zero {no input gives no output} -body {
    simulate $table {{0 0}}
} -result {{0.000000000000e+00 0.000000000000e+00}}

test model-garbled-table {a garbled table stops the model} -body {
    set bad [makeFile "3\n-24 20 5 0 0\n-10 19 6 0\n-6 18 8 0 0" bad.tab]
    simulate $bad {{0.1 0}}
} -returnCodes error -match glob -result {*not five numbers*}

test model-swapped-table {a table whose rows are swapped stops the model} -body {
    set bad [makeFile "3\n-24 20 5 0 0\n-6 18 8 0 0\n-10 19 6 0 0" swapped.tab]
    simulate $bad {{0.1 0}}
} -returnCodes error -match glob -result {*pin not rising*}

test model-missing-table {a missing table stops the model} -body {
    simulate [file join [tcltest::temporaryDirectory] none.tab] {{0.1 0}}
} -returnCodes error -match glob -result {*cannot open*}

# ------------------------------------------------------------------------------
# Gain step, power-down and turn-on
# ------------------------------------------------------------------------------

# A driver that holds the inputs between lines, so an output that moves
# between two lines of the same inputs was moved by the model's own clock.
# A line is "time_ns" to sample, or "time_ns pa_en att in_re in_im" to set
# the inputs and sample 1 ps later.
set driver [makeFile {
`timescale 1ns/1ps
module model_drive_tb #(parameter TABLE = "", parameter SETTINGS = "");
    real in_re = 0.0, in_im = 0.0, out_re, out_im;
    real at, re, im;
    logic pa_en = 1'b0;
    logic [2:0] att = 3'b111;
    integer stimulus, response, fields, enable, code;
    reg [8*1024-1:0] line, path;

    biapa_model #(.TABLE(TABLE), .SETTINGS(SETTINGS)) dut (
        .in_re(in_re), .in_im(in_im), .pa_en(pa_en), .att(att),
        .out_re(out_re), .out_im(out_im));

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus");
        stimulus = $fopen(path, "r");
        if (!$value$plusargs("response=%s", path)) $fatal(1, "no +response");
        response = $fopen(path, "w");
        while ($fgets(line, stimulus) != 0) begin
            fields = $sscanf(line, "%f %d %d %f %f", at, enable, code, re, im);
            if (fields != 1 && fields != 5) $fatal(1, "driver line not understood");
            #(at - $realtime);
            if (fields == 5) begin
                pa_en = enable;
                att   = code;
                in_re = re;
                in_im = im;
            end
            #0.001;
            $fdisplay(response, "%.12e %.12e", out_re, out_im);
        end
        $fclose(response);
        $finish(0);
    end
endmodule
} model_drive_tb.sv]

proc drive {table settings lines} {
    global root driver
    set folder [tcltest::temporaryDirectory]
    set stimulus [file join $folder drive_stimulus.txt]
    set response [file join $folder drive_response.txt]
    set image [file join $folder drive.vvp]
    set channel [open $stimulus w]
    puts $channel [join $lines \n]
    close $channel
    file delete $response
    exec iverilog -g2012 -Wall -Wno-timescale -P model_drive_tb.TABLE=\"$table\" \
        -P model_drive_tb.SETTINGS=\"$settings\" -o $image \
        [file join $root model biapa_model.sv] $driver 2>@1
    exec vvp -n $image +stimulus=$stimulus +response=$response
    set channel [open $response r]
    set result [split [string trim [read $channel]] \n]
    close $channel
    return $result
}

proc amplitude {pin} {
    return [expr {sqrt(100.0*1e-3*10**($pin/10.0))}]
}

# complex gain of one output against its input, in dB and degrees
proc gain_of {output re im} {
    lassign $output out_re out_im
    set ratio_re [expr {($out_re*$re + $out_im*$im)/($re*$re + $im*$im)}]
    set ratio_im [expr {($out_im*$re - $out_re*$im)/($re*$re + $im*$im)}]
    return [list [expr {20*log10(hypot($ratio_re, $ratio_im))}] \
        [expr {atan2($ratio_im, $ratio_re)*180.0/acos(-1.0)}]]
}

# Steps of unequal size and phase, so that a swapped cell or sign shows
set settings_text {# settings for the model tests
off     -38.5   170
setting 0       0      0
setting 1      -2.8   11
setting 3      -6.1   25
setting 7      -9.4   -32
turnon  5      -20
turnon  40     -6
turnon  100    -1
turnon  150     0
}
set settings [makeFile $settings_text model.settings]
set setting_db  {0 0.0 1 -2.8 3 -6.1 7 -9.4}
set setting_deg {0 0.0 1 11.0 3 25.0 7 -32.0}

# Expected output of one sample with the cells of a code in, settled
proc expected_step {rows code sample} {
    global setting_db setting_deg
    set cells {{0 1} {1 3} {3 7}}
    set loss 0.0
    set turn 0.0
    for {set k 0} {$k < 3} {incr k} {
        if {$code & (1 << $k)} {
            lassign [lindex $cells $k] below above
            set loss [expr {$loss + [dict get $setting_db $above] - [dict get $setting_db $below]}]
            set turn [expr {$turn + [dict get $setting_deg $above] - [dict get $setting_deg $below]}]
        }
    }
    lassign $sample re im
    set scale [expr {10**($loss/20.0)}]
    set angle [expr {$turn*acos(-1.0)/180.0}]
    return [expected $rows [list [expr {$scale*($re*cos($angle) - $im*sin($angle))}] \
                                 [expr {$scale*($re*sin($angle) + $im*cos($angle))}]]]
}

# Every code at 0 dBm, where the curve has compressed by several dB, once the
# turn-on envelope has settled
test model-step-before-curve {the cells act on the input ahead of the curve} -body {
    set sample [list [expr {0.6*[amplitude 0]}] [expr {-0.8*[amplitude 0]}]]
    set codes {0 1 3 7 4 5}
    set lines [list "10 1 0 $sample"]
    foreach code $codes time {200 210 220 230 240 250} {
        lappend lines "$time 1 $code $sample"
    }
    set worst 0.0
    foreach code $codes output [lrange [drive $table $settings $lines] 1 end] {
        lassign [expected_step $rows $code $sample] re im
        lassign $output out_re out_im
        set worst [expr {max($worst, hypot($out_re - $re, $out_im - $im)/hypot($re, $im))}]
    }
    expr {$worst < 1e-9}
} -result 1

test model-step-loss {code 7 at 0 dBm gives the curve's output at -9.4 dBm} -body {
    set sample [list [amplitude 0] 0.0]
    set output [lindex [drive $table $settings [list "10 1 7 $sample" "200"]] 1]
    lassign [amfit::evaluate $rows -9.4] gain
    lassign [gain_of $output {*}$sample] measured
    expr {abs($measured - ($gain - 9.4)) < 1e-6 && $gain < 19.5}
} -result 1

# Below the table the curve adds its own 5 degrees.
test model-step-phase {the cells rotate the output by their phase} -body {
    set sample [list 0.0 [amplitude -40]]
    set outputs [drive $table $settings [list "10 1 0 $sample" "200 1 1 $sample" "210 1 7 $sample"]]
    set result {}
    foreach output [lrange $outputs 1 end] {
        lappend result [format %.6f [lindex [gain_of $output {*}$sample] 1]]
    }
    set result
} -result {16.000000 -27.000000}

# pa_en rises at 10 ns, and the samples without inputs are moved by the model
# alone
test model-turn-on {the turn-on gain is interpolated in time since pa_en rose} -body {
    set sample [list [amplitude -40] 0.0]
    set outputs [drive $table $settings [list "1 0 7 $sample" "10 1 7 $sample" \
        "13" "30" "80" "140" "300"]]
    set result {}
    foreach output [lrange $outputs 2 end] {
        lassign [gain_of $output {*}$sample] measured
        lappend result [format %.4f [expr {$measured - 20.0 + 9.4}]]
    }
    set result
} -result {-20.0000 -14.0000 -3.5000 -0.4000 0.0000}

test model-turn-on-again {a second rise of pa_en starts the envelope again} -body {
    set sample [list [amplitude -40] 0.0]
    set outputs [drive $table $settings [list "10 1 7 $sample" "300 0 7 $sample" \
        "400 1 7 $sample" "470"]]
    lassign [gain_of [lindex $outputs end] {*}$sample] measured
    format %.4f [expr {$measured - 20.0 + 9.4}]
} -result -3.5000

# A 0 dBm input would compress by several dB with pa_en high.
test model-off {with pa_en low the output is the input times the off gain} -body {
    set sample [list [expr {0.8*[amplitude 0]}] [expr {0.6*[amplitude 0]}]]
    set result {}
    foreach code {7 0} {
        set output [lindex [drive $table $settings [list "10 0 $code $sample"]] 0]
        lappend result {*}[lmap value [gain_of $output {*}$sample] {format %.6f $value}]
    }
    set result
} -result {-38.500000 170.000000 -38.500000 170.000000}

test model-no-settings {without settings every code is full gain and pa_en low gives nothing} -body {
    set sample [list [amplitude -40] 0.0]
    set outputs [drive $table "" [list "10 1 7 $sample" "20 1 0 $sample" "30 0 0 $sample"]]
    list [format %.6f [lindex [gain_of [lindex $outputs 0] {*}$sample] 0]] \
        [format %.6f [lindex [gain_of [lindex $outputs 1] {*}$sample] 0]] [lindex $outputs 2]
} -result {20.000000 20.000000 {0.000000000000e+00 0.000000000000e+00}}

# ------------------------------------------------------------------------------
# Broken settings files
# ------------------------------------------------------------------------------

proc broken {name text} {
    global table
    drive $table [makeFile $text $name] [list "10 1 0 0.01 0"]
}

test model-settings-missing {a missing settings file stops the model} -body {
    drive $table [file join [tcltest::temporaryDirectory] none.settings] [list "10 1 0 0.01 0"]
} -returnCodes error -match glob -result {*cannot open*none.settings*}

test model-settings-no-setting {a missing setting line stops the model} -body {
    broken no_setting.settings [string map {"setting 3      -6.1   25\n" ""} $settings_text]
} -returnCodes error -match glob -result {*has no setting 3 line*}

test model-settings-garbled {a garbled number stops the model and names its line} -body {
    broken garbled.settings [string map {"-6.1   25" "-6.1   2x5"} $settings_text]
} -returnCodes error -match glob -result {*line 5 of*is not setting*}

test model-settings-garbled-end {a number with a tail stops the model} -body {
    broken tail.settings [string map {"turnon  40     -6" "turnon  40     -6dB"} $settings_text]
} -returnCodes error -match glob -result {*line 8 of*is not turnon*}

test model-settings-not-rising {turn-on times that do not rise stop the model} -body {
    broken not_rising.settings [string map {"turnon  100    -1" "turnon  40     -1"} $settings_text]
} -returnCodes error -match glob -result {*line 9 of*does not rise*}

test model-settings-one-turn-on {a single turn-on line stops the model} -body {
    broken one_turn_on.settings "off -38 0\nsetting 0 0 0\nsetting 1 -3 0\nsetting 3 -6 0\nsetting 7 -9 0\nturnon 0 0\n"
} -returnCodes error -match glob -result {*fewer than two turnon lines*}

test model-settings-no-off {a missing off line stops the model} -body {
    broken no_off.settings [string map {"off     -38.5   170\n" ""} $settings_text]
} -returnCodes error -match glob -result {*has no off line*}

test model-settings-keyword {an unknown line stops the model} -body {
    broken keyword.settings "$settings_text\nsettings 3 -6 0\n"
} -returnCodes error -match glob -result {*line 12 of*no known keyword*}

test model-settings-code {a code other than 0, 1, 3 or 7 stops the model} -body {
    broken code.settings [string map {"setting 3 " "setting 2 "} $settings_text]
} -returnCodes error -match glob -result {*line 5 of*not 0, 1, 3 or 7*}

file delete {*}[lmap name {stimulus.txt response.txt model.vvp drive_stimulus.txt
    drive_response.txt drive.vvp} {file join [tcltest::temporaryDirectory] $name}]
cleanupTests
