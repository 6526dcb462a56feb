# ==============================================================================
# assembly.tcl    read-only leaves placed by outline and strapped
# ==============================================================================

# Sourced after primitives.tcl by a parent cell. Lengths are in um; a point
# of a leaf is given in the leaf's own coordinates and mapped by at.

set scale    [cif scale out]
set placed   [dict create]
set outlines [dict create]

proc um {args} {lmap value $args {format %.3fum $value}}

# ------------------------------------------------------------------------------
# Outlines and labels of the leaves
# ------------------------------------------------------------------------------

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
    dict set ::outlines $cell [lmap value $bounds {expr {$value * $::scale}}]
}

# centre of a port label of a leaf
proc label_at {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    list [expr {($x0 + $x1) * $::scale / 2}] [expr {($y0 + $y1) * $::scale / 2}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Places a cell with its outline's lower left corner at left, bottom. Flip h
# mirrors the cell left to right and v upside down.
proc place {cell name left bottom {flip ""}} {
    lassign [dict get $::outlines $cell] x0 y0 x1 y1
    set x [expr {$flip eq "h" ? $x1 : $x0}]
    set y [expr {$flip eq "v" ? $y1 : $y0}]
    box values 0 0 0 0
    getcell $cell {*}$flip child {*}[um $x $y] parent {*}[um $left $bottom]
    identify $name
    dict set ::placed $name [list $cell $left $bottom $flip]
}

# a point of a placed leaf, in the parent
proc at {name x y} {
    lassign [dict get $::placed $name] cell left bottom flip
    lassign [dict get $::outlines $cell] x0 y0 x1 y1
    set px [expr {$flip eq "h" ? $left + $x1 - $x : $left + $x - $x0}]
    set py [expr {$flip eq "v" ? $bottom + $y1 - $y : $bottom + $y - $y0}]
    list $px $py
}

# box over every placed leaf
proc extent {} {
    set xs {}
    set ys {}
    dict for {name placement} $::placed {
        lassign [dict get $::outlines [lindex $placement 0]] x0 y0 x1 y1
        foreach {x y} [concat [at $name $x0 $y0] [at $name $x1 $y1]] {
            lappend xs $x
            lappend ys $y
        }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

proc hstrap {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vstrap {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Metal 1 to metal 4 on a supply strip or ring. The wide via3 pads give the
# metal 3 between the cuts its minimum area (met3.6).
proc drop {x y} {
    stack $x $y
    via3_wide $x $y
}
