# ==============================================================================
# leaf_drawing.tcl    drawing procedures shared by the small analog leaves
# ==============================================================================

# The leaf's name is set as leaf before this file is sourced; device cells are
# named after it.

proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tap {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
}

proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc via3 {x y} {
    square m3 $x $y 0.46
    square m4 $x $y 0.46
    square via3 $x $y 0.32
}

# metal 1 to metal 3 on a supply strip
proc stack {x y} {
    square m2 $x $y 0.4
    via1 $x $y
    via2 $x $y
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    label $name c $layer
    port make $index
}

proc measure {types} {
    select top cell
    select clear
    select area $types
    set scale [cif scale out]
    return [lmap v [select bbox] {expr {$v * $scale}}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# nmos gate contacts face up and pmos ones down, into the routing channel
# between the rows. Gates keep local interconnect only and get a narrow
# metal 1 stub, so the stubs of the strips beside them stay clear.
set cells [dict create]
set pins  {}

proc diff_width {l nf} { expr {$nf * ($l + 0.29) + 0.29} }

proc device_cell {kind w l nf} {
    set name [string map {. p} "${::leaf}_${kind}_w${w}_l${l}_nf${nf}"]
    if {[dict exists $::cells $name]} { return $name }
    load $name
    if {$kind eq "nfet"} {
        set contacts {topc 1 botc 0}
        set diffc mvndiffc
    } else {
        set contacts {topc 0 botc 1}
        set diffc mvpdiffc
    }
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 viagate 0] $contacts]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
    dict set ::cells $name [list [measure $diffc] [measure polycont]]
    load ${::leaf}_draft
    return $name
}

# device from a diffusion edge towards side, returning its far edge
proc device {kind w l nf edge side base strips gate} {
    set cell [device_cell $kind $w $l $nf]
    lassign [dict get $::cells $cell] contacts pads
    lassign $contacts cx0 cy0 cx1 cy1
    set width [diff_width $l $nf]
    set left  [expr {$side > 0 ? $edge : $edge - $width}]
    set dx    [expr {$left + 0.06 - $cx0}]
    if {$kind eq "nfet"} {
        set dy [expr {$base - ($cy1 + 0.06)}]
    } else {
        set dy [expr {$base - ($cy0 - 0.06)}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]

    set row   [expr {$kind eq "nfet" ? "n" : "p"}]
    set pitch [expr {$l + 0.29}]
    set far   [expr {$kind eq "nfet" ? $cy0 - 0.06 + $dy : $cy1 + 0.06 + $dy}]
    set pad_y [expr {([lindex $pads 1] + [lindex $pads 3]) / 2 + $dy}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx0 + 0.085 + $i * $pitch + $dx}]
        lappend ::pins [list [lindex $strips $i] $x $base $far $row strip]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx0 + 0.085 + ($i + 0.5) * $pitch + $dx}]
        lappend ::pins [list $gate $x $pad_y $pad_y $row gate]
    }
    return [expr {$edge + $side * $width}]
}

# half row from the axis outwards
proc half_row {kind edge side base devices} {
    foreach {name w l nf strips gate} $devices {
        set edge [device $kind $w $l $nf $edge $side $base $strips $gate]
        set edge [expr {$edge + $side * $::spacing}]
    }
    return $edge
}
