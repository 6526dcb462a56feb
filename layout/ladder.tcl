# ==============================================================================
# ladder.tcl    threshold ladder, four units and two dummies
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
begin_leaf ladder

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------

# six units centred on the origin, XR0 and XR5 the dummies
set width  1.41
set length 20.5
set units  6

lassign [poly_resistors ladder_units $width $length $units] body heads pitch
lassign $body body_x0 body_y0 body_x1 body_y1
lassign $heads - head_y0 - head_y1
box values 0 0 0 0
getcell ladder_units child 0 0 parent 0 0

# contact head of one unit, covered in metal 1
proc head {index side} {
    set x0 [expr {$::body_x0 + $index * $::pitch}]
    set x1 [expr {$x0 + $::width}]
    if {$side eq "top"} { return [list $x0 $::body_y1 $x1 $::head_y1] }
    return [list $x0 $::head_y0 $x1 $::body_y0]
}

for {set index 0} {$index < $units} {incr index} {
    rect m1 {*}[head $index top]
    rect m1 {*}[head $index bottom]
}

# ------------------------------------------------------------------------------
# Guard ring on AVSS
# ------------------------------------------------------------------------------

# Contact and mcon run unbroken round the corners, unlike the 5 V leaves' rings
proc tap_ring {x0 y0 x1 y1 width} {
    set inset [expr {($width - 0.17) / 2}]
    foreach {layer grow} [list psd 0 psc $inset li 0 mcon $inset m1 0] {
        set a [expr {$x0 - $width + $grow}]
        set b [expr {$y0 - $width + $grow}]
        set c [expr {$x1 + $width - $grow}]
        set d [expr {$y1 + $width - $grow}]
        rect $layer $a $b $c [expr {$y0 - $grow}]
        rect $layer $a [expr {$y1 + $grow}] $c $d
        rect $layer $a $b [expr {$x0 - $grow}] $d
        rect $layer [expr {$x1 + $grow}] $b $c $d
    }
}

set gap    0.6
set ring   0.41
set ring_x [expr {$body_x1 + $gap}]
set ring_y [expr {$head_y1 + $gap}]
tap_ring -$ring_x -$ring_y $ring_x $ring_y $ring

# ------------------------------------------------------------------------------
# Series straps and dummy ties
# ------------------------------------------------------------------------------

# string VT-N1-N2-N3-CM
foreach {left right side} {1 2 bottom  2 3 top  3 4 bottom} {
    lassign [head $left $side] x0 y0
    lassign [head $right $side] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
}

# dummies to the ring
set ring_m1 [expr {$ring_x + $ring / 2}]
foreach side {top bottom} {
    lassign [head 0 $side] - y0 x1 y1
    rect m1 -$ring_m1 $y0 $x1 $y1
    lassign [head [expr {$units - 1}] $side] x0 y0 - y1
    rect m1 $x0 $y0 $ring_m1 $y1
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_label AVSS m1 -1.0 -[expr {$ring_y + $ring}] 1.0 -$ring_y 1
port_label VT   m1 {*}[head 1 top] 2
port_label CM   m1 {*}[head 4 top] 3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
