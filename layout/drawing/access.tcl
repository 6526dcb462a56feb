# ==============================================================================
# access.tcl    columns from a placed leaf's ports to channel tracks
# ==============================================================================

# Sourced after assembly.tcl. A port is reached by a column that leaves its
# leaf across the edge facing the channel: metal 4 from a via stack on the
# port, or metal 3 to just outside the leaf and metal 4 from there. Positions
# along the port are tried from a hint outwards until the column clears the
# leaf's own metal and every shape already drawn in the parent. Points of a
# leaf are in its own coordinates and mapped by at; the rest is the parent's.

set clear(m1) 0.14
set clear(m2) 0.14
set clear(m3) 0.3
set clear(m4) 0.4       ;# wide metal 4 (met4.5b)
set probe     0.08      ;# narrower than any metal spacing
set outside   0.7       ;# least step of a metal 3 column past the leaf's edge
set drawn     {}        ;# {layer x0 y0 x1 y1} in the parent

# ------------------------------------------------------------------------------
# Leaf queries
# ------------------------------------------------------------------------------

# bounding box of the shapes of some layers that touch an area of the leaf in
# edit, or nothing
proc found {types x0 y0 x1 y1} {
    box values {*}[um $x0 $y0 $x1 $y1]
    select clear
    select area $types
    if {[lindex [what -list] 0] eq ""} { return {} }
    lmap value [select bbox] {expr {$value * $::scale}}
}

# layer (m1 to m4) and box of a port label of a leaf
proc port_of {cell name} {
    if {[info exists ::port_labels($cell,$name)]} { return $::port_labels($cell,$name) }
    load $cell
    box values 0 0 0 0
    findlabel $name
    set area [lmap value [box values] {expr {$value * $::scale}}]
    select clear
    select area labels
    foreach entry [lindex [what -list] 1] {
        lassign $entry text type
        if {$text eq $name} {
            set ::port_labels($cell,$name) [list [string map {metal m} $type] {*}$area]
            return $::port_labels($cell,$name)
        }
    }
    error "$cell has no port $name"
}

# Some leaves label only the end of a track, so a metal 2 port is followed
# both ways along its centre line for as long as probes stay covered.
proc track_extent {x0 y0 x1 y1} {
    set y [expr {($y0 + $y1) / 2}]
    set p $::probe
    foreach side {-1 1} {
        set x [expr {$side < 0 ? $x0 : $x1}]
        while 1 {
            set a [expr {$side < 0 ? $x - $p : $x}]
            set hit [found allm2 $a [expr {$y - 0.01}] [expr {$a + $p}] [expr {$y + 0.01}]]
            if {$hit eq "" || [lindex $hit 0] > $a + 0.001 || [lindex $hit 2] < $a + $p - 0.001} {
                break
            }
            set x [expr {$x + $side * $p}]
        }
        set end($side) $x
    }
    list $end(-1) $end(1)
}

# ------------------------------------------------------------------------------
# Shapes drawn in the parent
# ------------------------------------------------------------------------------

proc keep {layer x0 y0 x1 y1} {
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    lappend ::drawn [list $layer $x0 $y0 $x1 $y1]
}

proc keep_rect {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    keep $layer $x0 $y0 $x1 $y1
}

# the first drawn shape of a layer that comes closer than its spacing to a box
proc crowded {layer x0 y0 x1 y1} {
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign [lsort -real [list $y0 $y1]] y0 y1
    set c $::clear($layer)
    foreach shape $::drawn {
        lassign $shape l a b c2 d
        if {$l ne $layer} continue
        if {$a < $x1 + $c && $c2 > $x0 - $c && $b < $y1 + $c && $d > $y0 - $c} {
            return [list $a $b $c2 $d]
        }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Shapes of the column of a port at leaf x, as {where layer x0 y0 x1 y1},
# where being leaf (leaf coordinates, checked against the leaf's shapes) or
# parent. A port on metal 3 or 4 lies at the leaf's edge and needs no room in
# the leaf.
proc column_shapes {inst access x} {
    dict with access {}
    set cell [lindex [dict get $::placed $inst] 0]
    lassign [dict get $::outlines $cell] - oy0 - oy1
    set edge [expr {$side < 0 ? $oy0 : $oy1}]
    set half [expr {$width / 2.0}]
    set pad  [expr {max($half, 0.25)}]
    set shapes {}

    # stack on the port and the column to the leaf's edge
    if {$port eq "m1"} {
        set m2 [expr {max($half, 0.2)}]
        lappend shapes [list leaf m2 [expr {$x - $m2}] [expr {$y - $m2}] [expr {$x + $m2}] [expr {$y + $m2}]]
    }
    if {$port in {m1 m2}} {
        lappend shapes [list leaf m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
        lappend shapes [list leaf $style [expr {$x - $half}] [expr {$y - $side * $pad}] [expr {$x + $half}] $edge]
    }

    # the same in the parent, on to the track
    lassign [at $inst $x $y] px py
    lassign [at $inst $x $edge] - pedge
    set down [expr {$track < $py ? -1 : 1}]
    set from $py
    if {$style eq "m3"} {
        set from [expr {$pedge + $down * max($::outside, $pad + 0.45)}]
        lappend shapes [list parent m3 [expr {$px - $half}] $py [expr {$px + $half}] [expr {$from + $down * $pad}]]
        lappend shapes [list parent m4 [expr {$px - $pad}] [expr {$from - $pad}] [expr {$px + $pad}] [expr {$from + $pad}]]
    }
    lappend shapes [list parent m4 [expr {$px - $half}] $from [expr {$px + $half}] $track]
    lappend shapes [list parent m4 [expr {$px - $pad}] [expr {$track - $pad}] [expr {$px + $pad}] [expr {$track + $pad}]]
    if {$port in {m1 m2}} {
        if {$style eq "m4"} {
            lappend shapes [list parent m4 [expr {$px - $pad}] [expr {$py - $pad}] [expr {$px + $pad}] [expr {$py + $pad}]]
        }
        lappend shapes [list parent m3 [expr {$px - $pad}] [expr {$py - $pad}] [expr {$px + $pad}] [expr {$py + $pad}]]
    }
    if {$port eq "m1"} {
        lappend shapes [list parent m2 [expr {$px - $pad}] [expr {$py - $pad}] [expr {$px + $pad}] [expr {$py + $pad}]]
    }
    return $shapes
}

# Nothing when the column fits at leaf x, else the leaf x to try next on
# either side: just far enough to clear the first shape in the way. The leaf
# must be in edit.
proc blocked {inst access x} {
    set mirrored [expr {[lindex [dict get $::placed $inst] 3] eq "h"}]
    foreach shape [column_shapes $inst $access $x] {
        lassign $shape where layer x0 y0 x1 y1
        set c $::clear($layer)
        if {$where eq "leaf"} {
            set types [expr {$layer eq "m4" ? "allm4,mimcap" : "all$layer"}]
            set hit [found $types [expr {$x0 - $c}] [expr {$y0 - $c}] [expr {$x1 + $c}] [expr {$y1 + $c}]]
        } else {
            set hit [crowded $layer $x0 $y0 $x1 $y1]
        }
        if {$hit eq ""} continue
        lassign $hit a - b -
        set right [expr {$b + $c - $x0}]
        set left  [expr {$x1 - $a + $c}]
        if {$where eq "parent" && $mirrored} { lassign [list $left $right] right left }
        return [list [expr {$x + $right + 0.005}] [expr {$x - $left - 0.005}]]
    }
    return {}
}

# Finds the column of a port nearest a leaf x (the label's centre by
# default) and returns its access, extended by x.
proc find_column {inst name track {width 0.4} {hint ""}} {
    set cell [lindex [dict get $::placed $inst] 0]
    lassign [port_of $cell $name] layer x0 y0 x1 y1
    load $cell
    if {$hint eq ""} { set hint [expr {($x0 + $x1) / 2}] }
    if {$layer eq "m2"} {
        lassign [track_extent $x0 $y0 $x1 $y1] x0 x1
    }
    set y [expr {($y0 + $y1) / 2}]

    # the side of the leaf that faces the track, in the leaf's coordinates
    lassign [at $inst 0 $y] - py
    set down [expr {$track < $py}]
    set flipped [expr {[lindex [dict get $::placed $inst] 3] eq "v"}]
    set side [expr {$down != $flipped ? -1 : 1}]

    set half [expr {$width / 2.0}]
    set lo [expr {$x0 + max($half, 0.14)}]
    set hi [expr {$x1 - max($half, 0.14)}]
    if {$lo > $hi} { set lo [set hi [expr {($x0 + $x1) / 2}]] }
    set hint [expr {min(max($hint, $lo), $hi)}]

    set styles [dict get {m1 {m4 m3} m2 {m4 m3} m3 m3 m4 m4} $layer]
    foreach style $styles {
        set access [dict create port $layer y $y side $side width $width track $track style $style]
        set best {}
        foreach direction {0 1} {
            set x $hint
            while {$x >= $lo - 1e-6 && $x <= $hi + 1e-6} {
                set x [expr {round($x * 100) / 100.0}]
                set next [blocked $inst $access $x]
                if {$next eq ""} {
                    if {$best eq "" || abs($x - $hint) < abs($best - $hint)} { set best $x }
                    break
                }
                set step [lindex $next $direction]
                set x [expr {$direction ? min($step, $x - 0.01) : max($step, $x + 0.01)}]
            }
        }
        if {$best ne ""} {
            dict set access x $best
            foreach shape [column_shapes $inst $access $best] {
                if {[lindex $shape 0] eq "parent"} { keep {*}[lrange $shape 1 end] }
            }
            return $access
        }
    }
    error "no room for a column from $inst $name"
}

# Draws a column found by find_column, in the parent; returns its x there.
proc draw_column {inst access} {
    dict with access {}
    set cell [lindex [dict get $::placed $inst] 0]
    lassign [dict get $::outlines $cell] - oy0 - oy1
    set edge [expr {$side < 0 ? $oy0 : $oy1}]
    lassign [at $inst $x $y] px py
    lassign [at $inst $x $edge] - pedge
    set down [expr {$track < $py ? -1 : 1}]
    set half [expr {$width / 2.0}]

    # stack on the port, with arrays of cuts under a wide column
    if {$width > 1.0 && $port eq "m2"} {
        set cut [expr {$half - 0.2}]
        pad via2 $px $py [list $cut $cut]
        pad m3 $px $py [list $half $half]
    } elseif {$port eq "m2"} {
        via2 $px $py
    } elseif {$port eq "m1"} {
        stack $px $py
    }
    if {$style eq "m4" && $port in {m1 m2}} { via_stack $px $py $width }

    # column, through metal 3 to just outside the leaf where its metal 4 is
    # in the way
    set from $py
    if {$style eq "m3"} {
        set from [expr {$pedge + $down * max($::outside, max($half, 0.25) + 0.45)}]
        rect m3 [expr {$px - $half}] $py [expr {$px + $half}] $from
        via_stack $px $from $width
    }
    rect m4 [expr {$px - $half}] $from [expr {$px + $half}] $track
    via_stack $px $track $width
    return $px
}

# via 3 with its pads, an array for a wide column
proc via_stack {x y width} {
    if {$width <= 1.0} {
        via3_wide $x $y
        return
    }
    set half [expr {$width / 2.0}]
    set cut  [expr {$half - 0.2}]
    pad m3 $x $y [list $half $half]
    pad m4 $x $y [list $half $half]
    pad via3 $x $y [list $cut $cut]
}
