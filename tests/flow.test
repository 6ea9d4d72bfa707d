# ==============================================================================
# flow.test: figures and verdict of the controller flow script
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow flow.tcl]

set log {[INFO RCX-0443] 72 nets finished
figure violations 2
figure setup 18.161714424206682
figure hold -0.0125}

set report {violation type: Short
	srcs: net:net4 net:probe
	bbox = (20.4000, 24.1300) - (20.5400, 24.2700) on Layer met2
violation type: Short
	srcs: net:net9 net:probe
	bbox = (13.0400, 24.1300) - (13.1800, 24.2700) on Layer met2
}

test flow-figures {figure lines are read and other lines skipped} -body {
    flow::figures $log
} -result {violations 2 setup 18.161714424206682 hold -0.0125}

test flow-figures-garbled {a figure that is no number fails} -body {
    flow::figures "figure setup INF-ish"
} -returnCodes error -match glob -result {*garbled figure line*}

test flow-violations {markers agreeing with the report give the count} -body {
    flow::violations [flow::figures $log] $report
} -result 2

test flow-violations-disagree {markers and report that disagree fail} -body {
    flow::violations {violations 3} $report
} -returnCodes error -match glob -result {*3 markers against 2 violations*}

test flow-violations-missing {no marker count fails} -body {
    flow::violations {setup 1.0} {}
} -returnCodes error -match glob -result {*no marker count*}

test flow-lines {figures print in order, a negative slack and a violation as they are} -body {
    flow::lines 8 {setup 18.16 hold -0.01} {setup -3.96 hold 0.088}
} -result {{violations = 8} {setup_slack_slow_ns = 18.1600} {hold_slack_slow_ns = -0.0100} {setup_slack_fast_ns = -3.9600} {hold_slack_fast_ns = 0.0880}}

test flow-lines-corners {slow and fast figures keep their places} -body {
    flow::lines 0 {setup 1.5 hold 0.25} {setup 2.5 hold 0.5}
} -result {{violations = 0} {setup_slack_slow_ns = 1.5000} {hold_slack_slow_ns = 0.2500} {setup_slack_fast_ns = 2.5000} {hold_slack_fast_ns = 0.5000}}

test flow-lines-missing {a missing slack fails} -body {
    flow::lines 0 {setup 18.16} {setup 20.11 hold 0.088}
} -returnCodes error -match glob -result {*no hold slack*}

test flow-lines-missing-fast {a missing slack at the fast corner fails} -body {
    flow::lines 0 {setup 18.16 hold 0.83} {hold 0.088}
} -returnCodes error -match glob -result {*no setup slack*}

cleanupTests
