# ==============================================================================
# xfmr.test: transformer impedance and coupling checks
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl xfmr.tcl]

# Complex values, error relative to the expected magnitude
proc near {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    set error2 0.0
    set norm2 0.0
    foreach a $actual e $expected {
        if {![string is double -strict $a]} {
            return 0
        }
        set error2 [expr {$error2 + ($a - $e)**2}]
        set norm2 [expr {$norm2 + $e**2}]
    }
    return [expr {sqrt($error2) <= $tolerance*sqrt($norm2)}]
}

# Every element relative to itself
proc each {tolerance expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach a $actual e $expected {
        if {![string is double -strict $a] || abs($a - $e) > $tolerance*abs($e)} {
            return 0
        }
    }
    return 1
}
customMatch complex1e-3 [list near 1e-3]
customMatch complex1e-6 [list near 1e-6]
customMatch each1e-12   [list each 1e-12]

set omega [expr {2*acos(-1.0)*2.4e9}]

# ==============================================================================
# zin
# ==============================================================================

test zin-ideal {k = 1 with a large secondary reflects (L1/L2) ZL} -body {
    xfmr::zin $omega 1e-9 0 10e-6 0 1 {30 20}
} -match complex1e-3 -result {0.003 0.002}

test zin-uncoupled {k = 0 returns Z1 exactly} -body {
    xfmr::zin $omega 1e-9 0.5 2e-9 0.3 0 {50 -10}
} -result [list 0.5 [expr {$omega*1e-9}]]

# Hand case: Q = 10 windings, k = 0.8, ZL = 50 ohm
#   omega         = 2 pi 2.4e9                 = 1.5079644737e10 rad/s
#   X1, R1        = omega 1 nH, X1/10          = 15.079644737, 1.5079644737
#   X2, R2        = omega 2 nH, X2/10          = 30.159289474, 3.0159289474
#   (omega M)^2   = 0.64 * 15.079644737 * 30.159289474
#                 = 0.64 * 454.79137080        = 291.06647731
#   Z2 + ZL       = 53.015928947 + j30.159289474
#   |Z2 + ZL|^2   = 2810.6887222 + 909.58274160 = 3720.2714638
#   reflected     = 291.06647731 * (53.015928947 - j30.159289474) / 3720.2714638
#                 = 4.1478585180 - j2.3596015052
#   Z_in          = 5.6558229917 + j12.720043232
test zin-lossy {hand-worked lossy transformer} -body {
    xfmr::zin $omega 1e-9 [expr {$omega*1e-10}] 2e-9 [expr {$omega*2e-10}] \
        0.8 {50 0}
} -match complex1e-6 -result {5.6558229917 12.720043232}

test zin-k-range {k above one fails} -body {
    xfmr::zin $omega 1e-9 0 2e-9 0 1.01 {50 0}
} -returnCodes error -match glob -result {*k must lie*}

test zin-k-negative {negative k fails} -body {
    xfmr::zin $omega 1e-9 0 2e-9 0 -0.1 {50 0}
} -returnCodes error -match glob -result {*k must lie*}

test zin-negative-l {negative inductance fails} -body {
    xfmr::zin $omega 1e-9 0 -2e-9 0 0.5 {50 0}
} -returnCodes error -match glob -result {*l2 must not be negative*}

test zin-negative-r {negative resistance fails} -body {
    xfmr::zin $omega 1e-9 -0.1 2e-9 0 0.5 {50 0}
} -returnCodes error -match glob -result {*r1 must not be negative*}

test zin-garbled {non-numeric arguments fail} -body {
    set failures 0
    foreach arguments [list \
            [list abc 1e-9 0 2e-9 0 0.5 {50 0}] \
            [list $omega 1e-9 0 2e-9 0 NaN {50 0}] \
            [list $omega Inf 0 2e-9 0 0.5 {50 0}] \
            [list $omega 1e-9 0 2e-9 0 0.5 50] \
            [list $omega 1e-9 0 2e-9 0 0.5 {50 x}] \
            [list $omega 1e-9 0 2e-9 0 0.5 "\{50 0"]] {
        incr failures [catch {xfmr::zin {*}$arguments}]
    }
    set failures
} -result 6

test zin-zero-denominator {Z2 + ZL = 0 fails} -body {
    xfmr::zin $omega 1e-9 0 2e-9 0 0.5 [list 0 [expr {-$omega*2e-9}]]
} -returnCodes error -match glob -result {*is zero*}

# ==============================================================================
# cross_coupling
# ==============================================================================

# Whole-winding L and M from the 4x4 matrix of half windings p1 p2 s1 s2
proc whole_windings {l1 l2 k kh} {
    set kc [xfmr::cross_coupling $k $kh]
    set half [list [expr {$l1/(2*(1 + $kh))}] [expr {$l1/(2*(1 + $kh))}] \
                   [expr {$l2/(2*(1 + $kh))}] [expr {$l2/(2*(1 + $kh))}]]
    set matrix {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            if {$i == $j} {
                set coupling 1.0
            } elseif {($i < 2) == ($j < 2)} {
                set coupling $kh
            } else {
                set coupling $kc
            }
            lappend row [expr {$coupling*sqrt([lindex $half $i]*[lindex $half $j])}]
        }
        lappend matrix $row
    }
    set primary 0.0
    set secondary 0.0
    set mutual 0.0
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set element [lindex $matrix $i $j]
            if {$i < 2 && $j < 2} {
                set primary [expr {$primary + $element}]
            } elseif {$i >= 2 && $j >= 2} {
                set secondary [expr {$secondary + $element}]
            } elseif {$i < 2} {
                set mutual [expr {$mutual + $element}]
            }
        }
    }
    return [list $primary $secondary [expr {$mutual/sqrt($primary*$secondary)}]]
}

test cross-coupling-value {k (1 + kh) / 2} -body {
    xfmr::cross_coupling 0.8 0.5
} -match each1e-12 -result 0.6

test cross-coupling-whole {whole windings keep L1, L2 and k} -body {
    set results {}
    foreach {k kh} {0.8 0.5  0.6 0.0  0.95 0.9} {
        lappend results {*}[whole_windings 1e-9 2e-9 $k $kh]
    }
    set results
} -match each1e-12 -result {1e-9 2e-9 0.8  1e-9 2e-9 0.6  1e-9 2e-9 0.95}

test cross-coupling-kh-one {kh = 1 fails} -body {
    xfmr::cross_coupling 0.8 1.0
} -returnCodes error -match glob -result {*kh must lie*}

test cross-coupling-kh-negative {negative kh fails} -body {
    xfmr::cross_coupling 0.8 -0.2
} -returnCodes error -match glob -result {*kh must lie*}

test cross-coupling-garbled {bad k fails} -body {
    list [catch {xfmr::cross_coupling 1.2 0.5}] [catch {xfmr::cross_coupling x 0.5}]
} -result {1 1}

# ==============================================================================
# Netlist values
# ==============================================================================

# Netlist text in a file of its own, removed by remove_netlists
set netlist_folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    xfmr_test.[pid]]
file mkdir $netlist_folder
proc netlist {name text} {
    global netlist_folder
    set path [file join $netlist_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set model_path [netlist model.spice {
* model defaults
.subckt biapa_xfmr p1 p2 pct s1 s2 sct lp=1n ls=1n k=0.8 kh=0.4 qw=10 fq=2.4e9
.param lph = {lp/(2*(1+kh))}
Lp1 p1 np1 {lph}
.ends biapa_xfmr
}]

set network_text {
* other cell first
.subckt other a b
R1 a b 1k
.ends other

.subckt net_a dp dn vdd rfout vss
* transformer, split over a continuation
Xt3 dp dn vdd rfout vss t3ct biapa_xfmr lp = 3.2n
+ ls=1.6n k=0.81   ; inline comment
Xcd dp dn sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XCO1 rfout vss Sky130_fd_pr__cap_mim_m3_1 w=10 l=20 m=2
Xrd dn dp vss sky130_fd_pr__res_high_po_0p69 L=1.5 mult=1 m=1
.ends net_a
}

test spice-number-values {suffixes and exponents} -body {
    lmap text {5n 3.2N 0.75 1e-9 1meg 1m 2k .5p 1.5e3u 7f -2g 25mil 1t} {
        xfmr::spice_number $text value
    }
} -match each1e-12 -result {5e-9 3.2e-9 0.75 1e-9 1e6 1e-3 2e3 5e-13 1.5e-3 7e-15 -2e9
    6.35e-4 1e12}

test spice-number-garbled {expressions, units and junk fail} -body {
    set failures 0
    foreach text {3.2x {{lp}} {} 1e 5nh . abc 1..2 1meg5} {
        incr failures [catch {xfmr::spice_number $text value}]
    }
    set failures
} -result 9

test read-subckt-lines {continuations, comments, case and spaced =} -body {
    set subckt [xfmr::read_subckt [netlist a.spice $network_text] NET_A]
    set element [lindex [dict get $subckt elements] 0]
    list [dict get $subckt ports] [dict get $element name] [dict get $element nodes] \
        [dict get $element model] [dict get $element params] \
        [dict get [lindex [dict get $subckt elements] 2] model]
} -result {{dp dn vdd rfout vss} xt3 {dp dn vdd rfout vss t3ct} biapa_xfmr {lp 3.2n ls 1.6n k 0.81} sky130_fd_pr__cap_mim_m3_1}

test read-subckt-header {default parameters, with params: accepted} -body {
    set path [netlist b.spice ".subckt cell a b params: x=1 y = 2n\nR1 a b 1k\n.ends\n"]
    dict get [xfmr::read_subckt $path cell] params
} -result {x 1 y 2n}

test read-subckt-missing-file {no file fails} -body {
    xfmr::read_subckt [file join $netlist_folder nokit.spice] net_a
} -returnCodes error -match glob -result {xfmr: no such file: *nokit.spice}

test read-subckt-missing {no such subcircuit fails} -body {
    xfmr::read_subckt [netlist a.spice $network_text] net_b
} -returnCodes error -match glob -result {xfmr: no .subckt net_b in *}

test read-subckt-unterminated {no .ends fails} -body {
    xfmr::read_subckt [netlist c.spice [string map {{.ends net_a} {}} $network_text]] net_a
} -returnCodes error -match glob -result {*has no .ends}

test read-subckt-twice {a parameter given twice fails} -body {
    xfmr::read_subckt [netlist d.spice [string map {k=0.81 {k=0.81 k=0.8}} $network_text]] net_a
} -returnCodes error -match glob -result {*parameter k given twice}

test read-subckt-orphan {a continuation with no line before it fails} -body {
    xfmr::read_subckt [netlist e.spice "+ ls=1n\n.subckt net_a a\n.ends\n"] net_a
} -returnCodes error -match glob -result {*continuation with no line before it}

test network-values {transformer and capacitors read} -body {
    set network [xfmr::network [netlist a.spice $network_text] net_a]
    set transformer [dict get $network transformer]
    list [dict get $transformer p1] [dict get $transformer s2] [dict get $transformer lp] \
        [dict get $transformer ls] [dict get $transformer k] \
        [lmap capacitor [dict get $network capacitors] {
            list [dict get $capacitor nodes] [dict get $capacitor w] \
                [dict get $capacitor l] [dict get $capacitor m]
        }]
} -match glob -result {dp vss 3.2*e-9 1.6*e-9 0.81 {{{dp dn} 19.0 19.0 1.0} {{rfout vss} 10.0 20.0 2.0}}}

# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------

customMatch each1e-5 [list each 1e-5]

proc resistor_network {name map} {
    global network_text
    set text [string map $map $network_text]
    if {$map ne {} && $text eq $network_text} {
        error "map $map does not change the network"
    }
    return [xfmr::network [netlist $name $text] net_a]
}

# Known answers are the DC resistance in ngspice 45 with the combined tt
# models at 27 C, matched to 1e-5.
test network-resistor {res_high_po_0p69 across the primary} -body {
    set resistor [lindex [dict get [resistor_network r1.spice {}] resistors] 0]
    lmap key {name nodes winding w l} {dict get $resistor $key}
} -result {xrd {dn dp} primary 0.69 1.5}

test network-resistor-value {L = 1.5 reads ngspice's 1232.16 ohm} -body {
    dict get [lindex [dict get [resistor_network r1.spice {}] resistors] 0] resistance
} -match each1e-5 -result 1232.16

test network-resistor-secondary {a resistor across the secondary} -body {
    set network [resistor_network r2.spice {{Xrd dn dp vss} {Xrd rfout vss vss}}]
    dict get [lindex [dict get $network resistors] 0] winding
} -result secondary

test network-resistor-series {a resistor in the secondary's return moves its end} -body {
    set network [resistor_network r10.spice {{rfout vss t3ct} {rfout sret t3ct}
        {Xrd dn dp vss} {Xrd sret vss vss}}]
    set resistor [lindex [dict get $network resistors] 0]
    list [dict get $network transformer s2] [dict get $resistor winding] \
        [dict get $resistor placement] \
        [lmap capacitor [dict get $network capacitors] {dict get $capacitor nodes}]
} -result {vss secondary series {{dp dn} {rfout vss}}}

test network-resistor-series-shared {a winding end with a capacitor on it is no return} -body {
    resistor_network r11.spice {{rfout vss t3ct} {rfout sret t3ct}
        {Xrd dn dp vss} {Xrd sret vss vss} {XCO1 rfout vss} {XCO1 sret vdd}}
} -returnCodes error -match glob -result {*xrd on sret-vss is across neither winding of xt3}

test network-resistor-series-port {a winding end that is a port is no return} -body {
    resistor_network r12.spice {{net_a dp dn vdd rfout vss} {net_a dp dn vdd rfout sret vss}
        {rfout vss t3ct} {rfout sret t3ct} {Xrd dn dp vss} {Xrd sret vss vss}}
} -returnCodes error -match glob -result {*xrd on sret-vss is across neither winding of xt3}

test poly-resistance-values {each model against ngspice, 1e-5} -body {
    list \
        [xfmr::poly_resistance sky130_fd_pr__res_high_po_0p69 0.69 1.5] \
        [xfmr::poly_resistance sky130_fd_pr__res_high_po_0p69 0.69 10] \
        [xfmr::poly_resistance sky130_fd_pr__res_high_po_0p35 0.35 3] \
        [xfmr::poly_resistance sky130_fd_pr__res_high_po_5p73 5.73 20] \
        [xfmr::poly_resistance sky130_fd_pr__res_high_po 1.41 4] \
        [xfmr::poly_resistance sky130_fd_pr__res_generic_po 0.5 5]
} -match each1e-5 -result {1232.160 5235.455 3948.141 1205.599 1199.120 542.7928}

test network-resistor-missing-l {a resistor without L fails} -body {
    resistor_network r3.spice {{0p69 L=1.5} 0p69}
} -returnCodes error -match glob -result {*poly resistor xrd has no L}

test network-resistor-garbled-l {a garbled L fails} -body {
    resistor_network r4.spice {L=1.5 L=1.5x}
} -returnCodes error -match glob -result {* l is not a plain SPICE number: "1.5x"}

test network-resistor-metres {an L in metres fails} -body {
    resistor_network r5.spice {L=1.5 L=1.5u}
} -returnCodes error -match glob -result {*L = 1.5e-* is not a size in um}

test network-resistor-stray {a resistor across neither winding fails} -body {
    resistor_network r6.spice {{Xrd dn dp} {Xrd dn vdd}}
} -returnCodes error -match glob -result {*xrd on dn-vdd is across neither winding of xt3}

test network-resistor-body {a body off vss fails} -body {
    resistor_network r7.spice {{dp vss sky130} {dp vdd sky130}}
} -returnCodes error -match glob -result {*body of xrd is on vdd, not vss}

test network-resistor-multiplier {a multiplier other than 1 fails} -body {
    resistor_network r8.spice {m=1 m=2}
} -returnCodes error -match glob -result {*m of xrd must be 1: 2.0}

test network-resistor-fixed-width {W on a fixed-width resistor fails} -body {
    resistor_network r9.spice {L=1.5 {W=1 L=1.5}}
} -returnCodes error -match glob -result {*unknown sky130_fd_pr__res_high_po_0p69 parameter w}

test network-resistor-no-width {a scalable resistor without W fails} -body {
    resistor_network r10.spice {res_high_po_0p69 res_high_po}
} -returnCodes error -match glob -result {*poly resistor xrd has no W}

test network-resistor-nodes {a generic poly resistor with a body fails} -body {
    resistor_network r11.spice {res_high_po_0p69 {res_generic_po W=1}}
} -returnCodes error -match glob -result {*sky130_fd_pr__res_generic_po needs 2 nodes, has 3}

test poly-resistance-unknown {a model that is not a poly resistor fails} -body {
    xfmr::poly_resistance sky130_fd_pr__res_nokit_po 1 1
} -returnCodes error -result {xfmr: sky130_fd_pr__res_nokit_po is not a poly resistor model}

test poly-resistance-wrong-width {a fixed-width model at another W fails} -body {
    xfmr::poly_resistance sky130_fd_pr__res_high_po_0p69 1.41 1.5
} -returnCodes error -match glob -result {*0.69 um wide, not 1.41}

test network-stray-element {an element other than the transformer, MIM and poly fails} -body {
    xfmr::network [netlist f.spice [string map {{Xcd dp} {Rcd dp}} $network_text]] net_a
} -returnCodes error -match glob \
    -result {*rcd is not biapa_xfmr, a MIM capacitor or a poly resistor}

test network-second-transformer {two transformers fail} -body {
    set text [string map {{Xcd dp dn sky130_fd_pr__cap_mim_m3_1 W=19 L=19}
        {Xt4 dp dn vdd a vss b biapa_xfmr lp=1n ls=1n k=0.5}} $network_text]
    xfmr::network [netlist g.spice $text] net_a
} -returnCodes error -match glob -result {*second biapa_xfmr in net_a}

test network-missing-lp {a transformer without lp fails} -body {
    xfmr::network [netlist h.spice [string map {{lp = 3.2n} {}} $network_text]] net_a
} -returnCodes error -match glob -result {*biapa_xfmr has no lp}

test network-unknown-parameter {an unknown transformer parameter fails} -body {
    xfmr::network [netlist i.spice [string map {k=0.81 {k=0.81 q=10}} $network_text]] net_a
} -returnCodes error -match glob -result {*unknown biapa_xfmr parameter q}

test network-node-count {a MIM capacitor with three nodes fails} -body {
    xfmr::network [netlist j.spice [string map {{Xcd dp dn} {Xcd dp dn vss}} $network_text]] net_a
} -returnCodes error -match glob -result {*MIM capacitor needs 2 nodes, has 3}

test network-expression {a parameter expression fails} -body {
    xfmr::network [netlist k.spice [string map {ls=1.6n ls={lt3}} $network_text]] net_a
} -returnCodes error -match glob -result {*ls is not a plain SPICE number: "{lt3}"}

# Q = 10 at 2.4 GHz: rp = 2 pi 2.4e9 5e-9 / 10 = 7.5398223686 ohm. With qw = 20
# and fq = 1 GHz on the instance: rs = 2 pi 1e9 2e-9 / 20 = 0.6283185307 ohm.
test windings-defaults {model defaults fill kh, qw and fq} -body {
    set windings [xfmr::windings {lp 5e-9 ls 8e-9 k 0.75} $model_path]
    lmap key {kh qw fq rp rs} {dict get $windings $key}
} -match each1e-12 -result {0.4 10 2.4e9 7.5398223686155 12.063715789785}

test windings-override {instance values win over the defaults} -body {
    set windings [xfmr::windings {lp 2e-9 ls 2e-9 k 0.5 qw 20 fq 1e9 kh 0.2} $model_path]
    lmap key {kh qw fq rp rs} {dict get $windings $key}
} -match each1e-12 -result {0.2 20 1e9 0.62831853071796 0.62831853071796}

test windings-bad-k {k above one fails} -body {
    xfmr::windings {lp 5e-9 ls 8e-9 k 1.2} $model_path
} -returnCodes error -match glob -result {*k must lie*}

test windings-no-model {a model without defaults fails} -body {
    xfmr::windings {lp 5e-9 ls 8e-9 k 0.5} [netlist l.spice ".subckt biapa_xfmr a b\n.ends\n"]
} -returnCodes error -match glob -result {*has no default kh}

# 2e-15 F/um^2 with sides grown by 0.15 um:
#   20 x 20 = 2e-15 * 20.15^2       = 812.045 fF
#   10 x 20 = 2e-15 * 10.15 * 20.15 = 409.045 fF
test mim-capacitance-values {typical MIM values, both orders of W and L} -body {
    list [xfmr::mim_capacitance 20 20] [xfmr::mim_capacitance 10 20] \
        [xfmr::mim_capacitance 20 10] [xfmr::mim_capacitance 10 20 2]
} -match each1e-12 -result {812.045e-15 409.045e-15 409.045e-15 818.09e-15}

# The kit's low and high capacitance corners on a 20 um square:
#   low  = 1.78e-15 * 20.055^2 = 715.9213845 fF
#   high = 2.23e-15 * 20.245^2 = 913.98785575 fF
test mim-capacitance-corners {MIM values at the capacitance corners} -body {
    list [xfmr::mim_capacitance 20 20 1 low] [xfmr::mim_capacitance 20 20 1 high] \
        [xfmr::mim_capacitance 20 20 1 typical]
} -match each1e-12 -result {715.9213845e-15 913.98785575e-15 812.045e-15}

test mim-capacitance-corner-unknown {an unknown capacitance corner fails} -body {
    xfmr::mim_capacitance 20 20 1 slow
} -returnCodes error -match glob -result {*unknown MIM corner "slow"*}

test mim-capacitance-metres {a side given in metres fails} -body {
    xfmr::mim_capacitance 20e-6 20
} -returnCodes error -match glob -result {*is not a side in um}

test mim-capacitance-multiplier {a fractional multiplier fails} -body {
    xfmr::mim_capacitance 20 20 1.5
} -returnCodes error -match glob -result {*whole number*}

file delete -force $netlist_folder

cleanupTests
