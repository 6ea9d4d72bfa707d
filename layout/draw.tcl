# ==============================================================================
# draw.tcl: painting procs shared by the layout scripts
# ==============================================================================

units microns
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    paint $layer
}

# cut with its landing pads, lower metal first, each shape drawn by painter
proc via {cut x0 y0 x1 y1 {painter rect}} {
    set pads [dict get {
        via1 {metal1 0.03  metal2 0.03}
        via2 {metal2 0.045 metal3 0.025}
        via3 {metal3 0.03  metal4 0.005}
    } $cut]
    foreach {layer grow} $pads {
        $painter $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    $painter $cut $x0 $y0 $x1 $y1
}

proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device seed {*}$args
    set def [instance list celldef seed]
    select cell seed
    delete
    return $def
}

proc place {def name x y {orient ""}} {
    getcell $def {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc half_width {def} {
    lassign [cellname property $def FIXED_BBOX] x0 - x1
    return [expr {($x1 - $x0) / 2.0}]
}

# Runs body, then writes every cell and leaves Magic. Magic ends a script
# that fails with status 0, so the error is passed on.
proc draw {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    cellname delete (UNNAMED)
    writeall force
    quit -noprompt
}
