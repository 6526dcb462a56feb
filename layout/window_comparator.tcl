# ==============================================================================
# window_comparator.tcl    floorplan of the drawn window comparator
# ==============================================================================

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# Read-only leaves are copied into the output unchanged, so the assembly holds
# exactly the GDS that sign-off judged.
gds readonly true
foreach cell {ladder preamp latch} {
    gds read build/layout/$cell.gds
}

set scale [cif scale out]

proc um {args} {lmap value $args {format %.3fum $value}}

# Magic's bounding box leaves out the thick-oxide marker and the implants that
# the GDS output grows past the paint, so each outline is taken from those
# generated layers.
proc outline {cell} {
    load $cell
    select top cell
    set bounds [select bbox]
    box values {*}$bounds
    box grow c 2um
    feedback clear
    foreach layer {HVI PSDM NSDM} {
        cif see $layer
    }

    # areas read back from a saved list, which keeps the log quiet
    close [file tempfile path]
    feedback save $path
    feedback clear
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] ne "box"} { continue }
        set bounds [lmap value [lrange $line 1 4] bound $bounds pick {min min max max} {
            tcl::mathfunc::$pick $value $bound
        }]
    }
    close $channel
    file delete $path
    return [lmap value $bounds {expr {$value * $::scale}}]
}

# x midway between two port labels
proc axis {cell first second} {
    load $cell
    set sum 0
    foreach name [list $first $second] {
        box values 0 0 0 0
        findlabel $name
        lassign [box values] x0 - x1 -
        set sum [expr {$sum + ($x0 + $x1) * $::scale / 4}]
    }
    return $sum
}

foreach cell {ladder preamp latch} {
    set outlines($cell) [outline $cell]
}
set output_x [axis preamp OUTP OUTN]
set input_x  [axis latch  INP  INN]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Cells sit 2 um apart, the spacing of 5 V n-wells (nwell.8). This also clears
# thick oxide to thick oxide and to n-well (hvi.2a, hvi.5) and keeps the
# ladder's thin-oxide taps out of the neighbours' thick-oxide marker.
set gap 2.0

load window_comparator

set extent {}

# Places a cell with its outline's lower left corner at left, bottom. Flip h
# mirrors the cell left to right and v upside down.
proc place {cell name left bottom {flip ""}} {
    lassign $::outlines($cell) x0 y0 x1 y1
    set x [expr {$flip eq "h" ? $x1 : $x0}]
    set y [expr {$flip eq "v" ? $y1 : $y0}]
    box values 0 0 0 0
    getcell $cell {*}$flip child {*}[um $x $y] parent {*}[um $left $bottom]
    identify $name
    lappend ::extent [list $left $bottom [expr {$left + $x1 - $x0}] [expr {$bottom + $y1 - $y0}]]
}

lassign $outlines(preamp) preamp_x0 preamp_y0 preamp_x1 preamp_y1
lassign $outlines(ladder) ladder_x0 - ladder_x1 -
lassign $outlines(latch)  latch_x0  - latch_x1  -
set ladder_left [expr {$preamp_x1 - $preamp_x0 + $gap}]
set low_left    [expr {$ladder_left + $ladder_x1 - $ladder_x0 + $gap}]
set latch_row   [expr {$preamp_y1 - $preamp_y0 + $gap}]

# Preamplifiers mirrored about the ladder, which is turned upside down so that
# its VT and CM ports face the input edge.
place preamp xpre_high 0            0
place ladder xladder   $ladder_left 0 v
place preamp xpre_low  $low_left    0 h

# latches centred over their preamplifier's outputs
set high_axis [expr {$output_x - $preamp_x0}]
set low_axis  [expr {$low_left + $preamp_x1 - $output_x}]
place latch xlatch_high [expr {$high_axis - ($input_x - $latch_x0)}] $latch_row
place latch xlatch_low  [expr {$low_axis - ($latch_x1 - $input_x)}]  $latch_row h

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Magic reports eight thick-oxide disagreements between parent and child at the
# latches' upper edge while writing. The top cell holds no shapes and the
# leaves are copied, so the GDS is not affected.
gds write build/layout/window_comparator.gds

foreach index {0 1 2 3} pick {min min max max} {
    lappend bounds [tcl::mathfunc::$pick {*}[lmap box $extent {lindex $box $index}]]
}
lassign $bounds x0 y0 x1 y1
set width  [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
puts [format "window_comparator width  %8.3f um" $width]
puts [format "window_comparator height %8.3f um" $height]
puts [format "window_comparator area   %8.1f um2" [expr {$width * $height}]]
quit -noprompt
