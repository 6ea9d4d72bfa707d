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

test flow-judge-pass {clean figures pass, in order} -body {
    flow::judge 0 {setup 18.16 hold 0.83} {setup 20.11 hold 0.088}
} -result {{{violations = 0} {setup_slack_slow_ns = 18.1600} {hold_slack_slow_ns = 0.8300} {setup_slack_fast_ns = 20.1100} {hold_slack_fast_ns = 0.0880}} 0}

test flow-judge-slow-hold {a negative hold slack at the slow corner fails} -body {
    lindex [flow::judge 0 {setup 18.16 hold -0.01} {setup 20.11 hold 0.088}] 1
} -result 1

test flow-judge-fast-setup {a negative setup slack at the fast corner fails} -body {
    lindex [flow::judge 0 {setup 18.16 hold 0.83} {setup -3.96 hold 0.088}] 1
} -result 1

test flow-judge-violation {a router violation fails} -body {
    lindex [flow::judge 8 {setup 18.16 hold 0.83} {setup 20.11 hold 0.088}] 1
} -result 1

test flow-judge-missing {a missing slack fails} -body {
    flow::judge 0 {setup 18.16} {setup 20.11 hold 0.088}
} -returnCodes error -match glob -result {*no hold slack*}

cleanupTests
