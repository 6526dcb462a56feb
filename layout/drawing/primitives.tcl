# ==============================================================================
# primitives.tcl    shapes, cuts, taps and labels of every drawn leaf
# ==============================================================================

# Lengths are in um. The leaf's script sources this file first, then
# devices.tcl, and keeps only its own floorplan, matching and routing.

# ------------------------------------------------------------------------------
# The kit's rules as the leaves draw them (sky130A, 5 V devices)
# ------------------------------------------------------------------------------

# Cuts are square. A pad is given by its half sizes {x y} about the cut's
# centre; a pad that is longer one way meets the end-of-line enclosure that
# way only.
set cut_size(via1) 0.26
set cut_size(via2) 0.28
set cut_size(via3) 0.32
set pad_along_stub {0.13 0.16}   ;# metal 1 on via1, long along a vertical stub
set pad_along_bar  {0.16 0.13}   ;# metal 1 or 2 on via1, long along a bar
set pad_via1       {0.16 0.16}   ;# metal 1 or 2 on via1, square
set pad_via2_m2    {0.19 0.19}   ;# metal 2 on via2
set pad_via2_wide  {0.2 0.2}     ;# metal 2 or 3 on via2
set pad_via3       {0.23 0.23}   ;# metal 3 and 4 on via3
set pad_via3_wide  {0.25 0.25}

set tap_inset   0.12    ;# a tap's contact row (and mcon) inside its edges
set stub_half   0.115   ;# half the width of a metal 1 stub
set supply_pad  0.4     ;# metal 2 square of a stack onto a supply strip

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# rectangle from two corners, given in either order
proc rect {layer x0 y0 x1 y1} {
    lassign [lsort -real [list $x0 $x1]] left right
    lassign [lsort -real [list $y0 $y1]] bottom top
    box values {*}[lmap v [list $left $bottom $right $top] {format %.3fum $v}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# rectangle of half sizes {hx hy} about a centre
proc pad {layer x y half} {
    lassign $half hx hy
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# vertical metal 1 stub
proc stub {x y0 y1} {
    rect m1 [expr {$x - $::stub_half}] [expr {min($y0, $y1)}] [expr {$x + $::stub_half}] [expr {max($y0, $y1)}]
}

# ------------------------------------------------------------------------------
# Cuts
# ------------------------------------------------------------------------------

# a cut and its pads, each pad {layer {hx hy}}
proc cut {layer x y pads} {
    foreach {metal half} $pads { pad $metal $x $y $half }
    square $layer $x $y $::cut_size($layer)
}

# Onto a metal 2 or metal 3 track drawn apart: only the lower metal's pad, or
# only the upper one's for via2.
proc via1 {x y} { cut via1 $x $y [list m1 $::pad_along_stub] }
proc via2 {x y} { cut via2 $x $y [list m3 $::pad_via2_wide] }
proc via3 {x y} { cut via3 $x $y [list m3 $::pad_via3 m4 $::pad_via3] }

# With both pads: metal 1 along a stub (or a bar) and metal 2 along a bar
proc via1_pads {x y {along stub}} {
    set m1 [expr {$along eq "bar" ? $::pad_along_bar : $::pad_along_stub}]
    cut via1 $x $y [list m1 $m1 m2 $::pad_along_bar]
}
proc via2_pads {x y} { cut via2 $x $y [list m2 $::pad_via2_m2 m3 $::pad_via2_wide] }
proc via3_wide {x y} { cut via3 $x $y [list m3 $::pad_via3_wide m4 $::pad_via3_wide] }

# With square pads on both metals
proc via1_square {x y} { cut via1 $x $y [list m1 $::pad_via1 m2 $::pad_via1] }
proc via2_square {x y} { cut via2 $x $y [list m2 $::pad_via2_wide m3 $::pad_via2_wide] }

# metal 1 to metal 3 on a supply strip
proc stack {x y} {
    square m2 $x $y $::supply_pad
    via1 $x $y
    via2 $x $y
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# Tap strip with its contact row, strapped in metal 1 (top m1), or in local
# interconnect only (top li) so that metal 1 stubs cross it freely.
proc tap {diff contact x0 y0 x1 y1 {top m1}} {
    set i $::tap_inset
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + $i}] [expr {$y0 + $i}] [expr {$x1 - $i}] [expr {$y1 - $i}]
    rect li $x0 $y0 $x1 $y1
    if {$top eq "li"} { return }
    rect mcon [expr {$x0 + $i}] [expr {$y0 + $i}] [expr {$x1 - $i}] [expr {$y1 - $i}]
    rect m1 $x0 $y0 $x1 $y1
}

# tap ring of the given width outside an inner box
proc ring {diff contact x0 y0 x1 y1 width {top m1}} {
    set a [expr {$x0 - $width}]
    set b [expr {$y0 - $width}]
    set c [expr {$x1 + $width}]
    set d [expr {$y1 + $width}]
    tap $diff $contact $a $b $c $y0 $top
    tap $diff $contact $a $y1 $c $d $top
    tap $diff $contact $a $y0 $x0 $y1 $top
    tap $diff $contact $x1 $y0 $c $y1 $top
}

# ------------------------------------------------------------------------------
# Labels and measures
# ------------------------------------------------------------------------------

proc port_label {name layer x0 y0 x1 y1 index} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    label $name c $layer
    port make $index
}

# bounding box of some layers of the cell in edit, in um
proc measure {types} {
    select top cell
    select clear
    select area $types
    set scale [cif scale out]
    return [lmap v [select bbox] {expr {$v * $scale}}]
}

# ------------------------------------------------------------------------------
# Leaf cell
# ------------------------------------------------------------------------------

# A leaf is drawn in ${leaf}_draft, which holds its device cells as
# instances, and written flattened under its own name.
proc begin_leaf {name} {
    set ::leaf $name
    cellname rename (UNNAMED) ${name}_draft
    load ${name}_draft
}

proc write_leaf {} {
    flatten $::leaf
    load $::leaf
    gds write build/layout/$::leaf.gds
    save build/layout/$::leaf.mag
    quit -noprompt
}
