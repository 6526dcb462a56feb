# ==============================================================================
# devices.tcl    the kit's 5 V transistors placed in rows
# ==============================================================================

# Sourced after primitives.tcl. Devices are drawn as cells named after the
# leaf and placed into the draft cell that begin_leaf opened.

# Each device is one cell per size, drawn by the kit without guard ring. Gate
# contacts keep only local interconnect, because the kit's gate contact
# carries metal 1 as wide as the gate and would block the drain and source
# stubs beside it; each gate gets a narrow metal 1 stub instead.
set cells [dict create]
set pins  {}

set finger_space 0.29   ;# diffusion between two gates, and at each end
set strip_offset 0.085  ;# a source or drain strip's centre from its contact's edge
set contact_edge 0.06   ;# diffusion beyond the contact row

proc diff_width {l nf} { expr {$nf * ($l + $::finger_space) + $::finger_space} }

# Gate contacts face the channel between the rows (facing: nmos up, pmos
# down) or all face up (top). Extra kit parameters make a cell of its own,
# named with a _unit suffix.
proc device_cell {kind w l nf {gates facing} {extra {}}} {
    set name [string map {. p} "${::leaf}_${kind}_w${w}_l${l}_nf${nf}"]
    if {$extra ne ""} { append name _unit }
    if {[dict exists $::cells $name]} { return $name }
    load $name
    if {$kind eq "nfet" || $gates eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set diffc [expr {$kind eq "nfet" ? "mvndiffc" : "mvpdiffc"}]
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 viagate 0] $contacts $extra]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
    dict set ::cells $name [list [measure $diffc] [measure polycont]]
    load ${::leaf}_draft
    return $name
}

# Device from a diffusion edge towards side (1 right, -1 left), its contact
# row's channel side on base; returns its far edge. Each strip and gate is
# added to pins as {net x near far row strip|gate}, near being on base.
proc device {kind w l nf edge side base strips gate} {
    set cell [device_cell $kind $w $l $nf]
    lassign [dict get $::cells $cell] contacts pads
    lassign $contacts cx0 cy0 cx1 cy1
    set c     $::contact_edge
    set width [diff_width $l $nf]
    set left  [expr {$side > 0 ? $edge : $edge - $width}]
    set dx    [expr {$left + $c - $cx0}]
    if {$kind eq "nfet"} {
        set dy [expr {$base - ($cy1 + $c)}]
    } else {
        set dy [expr {$base - ($cy0 - $c)}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]

    set row   [expr {$kind eq "nfet" ? "n" : "p"}]
    set pitch [expr {$l + $::finger_space}]
    set far   [expr {$kind eq "nfet" ? $cy0 - $c + $dy : $cy1 + $c + $dy}]
    set pad_y [expr {([lindex $pads 1] + [lindex $pads 3]) / 2 + $dy}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx0 + $::strip_offset + $i * $pitch + $dx}]
        lappend ::pins [list [lindex $strips $i] $x $base $far $row strip]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx0 + $::strip_offset + ($i + 0.5) * $pitch + $dx}]
        lappend ::pins [list $gate $x $pad_y $pad_y $row gate]
    }
    return [expr {$edge + $side * $width}]
}

# Row of devices from an edge outwards, spacing apart; a GAP entry whose w
# is its width keeps groups apart. Returns the edge after the last spacing.
proc half_row {kind edge side base devices} {
    foreach {name w l nf strips gate} $devices {
        if {$name eq "GAP"} {
            set edge [expr {$edge + $side * $w}]
            continue
        }
        set edge [device $kind $w $l $nf $edge $side $base $strips $gate]
        set edge [expr {$edge + $side * $::spacing}]
    }
    return $edge
}

# smallest or largest of one field of the pins of a row (pick min or max)
proc extreme {row index pick} {
    set values {}
    foreach pin $::pins {
        if {[lindex $pin 4] eq $row} { lappend values [lindex $pin $index] }
    }
    return [tcl::mathfunc::$pick {*}$values]
}

# Row of nx high-resistance poly units of width w (1.41 um) and length l, in
# a cell of its own. Returns the box over the bodies, the box over the heads
# and the unit pitch.
proc poly_resistors {cell w l nx} {
    load $cell
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [list w $w l $l nx $nx guard 0]]
    set body  [measure ppolyres]
    set heads [measure xpolycontact]
    set pitch [expr {([lindex $body 2] - [lindex $body 0] - $w) / ($nx - 1)}]
    load ${::leaf}_draft
    return [list $body $heads $pitch]
}
