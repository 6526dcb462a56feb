# ==============================================================================
# bias_core.tcl    V-to-I core, current mirror array and trim
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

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

# metal 1 to metal 3
proc stack {x y} {
    square m2 $x $y 0.4
    via1 $x $y
    via2 $x $y
}

proc stub {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

proc riser {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1)}] [expr {$x + 0.2}] [expr {max($y0, $y1)}]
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

proc device_cell {kind w l nf {extra {}}} {
    set name [string map {. p} "bias_core_${kind}_w${w}_l${l}_nf${nf}"]
    if {$extra ne ""} { set name ${name}_unit }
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
        [list w $w l $l nf $nf guard 0 viagate 0] $contacts $extra]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
    dict set ::cells $name [list [measure $diffc] [measure polycont]]
    load bias_core_draft
    return $name
}

# device from a diffusion edge to the right, returning its far edge
proc device {kind w l nf edge base strips gate} {
    set cell [device_cell $kind $w $l $nf]
    lassign [dict get $::cells $cell] contacts pads
    lassign $contacts cx0 cy0 cx1 cy1
    set dx [expr {$edge + 0.06 - $cx0}]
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
    return [expr {$edge + [diff_width $l $nf]}]
}

# row from its left edge; GAP entries keep groups apart
proc row {kind edge base devices} {
    foreach {name w l nf strips gate} $devices {
        if {$name ne "GAP"} {
            set edge [device $kind $w $l $nf $edge $base $strips $gate]
        }
        set edge [expr {$edge + ($name eq "GAP" ? $w : $::spacing)}]
    }
    return $edge
}

# strips of a multi-finger device, source first
proc strips {source drain nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$i % 2 ? $drain : $source}]
    }
    return $list
}

# ------------------------------------------------------------------------------
# Netlist of the two rows
# ------------------------------------------------------------------------------

# columns: name, w, l, nf, strips from left to right, gate
# follower and trim switches, then power-down with the comparator enable,
# then start-up
set n_devices {
    XM3   10   1    2  {VS VBPC VS}  VG
    XM24  2    2    1  {T0 IDIS}     TRIM0
    XM25  2    2    1  {T1 IDIS}     TRIM1
    XM26  2    2    1  {T2 IDIS}     TRIM2
    XM27  2    2    1  {T3 IDIS}     TRIM3
    GAP   4    -    -  -             -
    XM41  0.42 2    1  {CMPB AVSS}   CMP_EN
    XM29  3    0.5  1  {ENB AVSS}    EN
    XM31  3    0.5  1  {VG AVSS}     ENB
    GAP   4    -    -  -             -
    XM34  10   1    1  {KICK AVSS}   VS
    XM38  1    2    1  {KICK AVSS}   ENB
    XM37  1    2    1  {RUN AVSS}    KICK
    XM39  1    2    1  {RUN AVSS}    ENB
    XM35  1    20   1  {VBPC AVSS}   KICK
}

# cascodes in the order of the mirror outputs, then power-down with the
# comparator enable, then start-up
set p_devices {}
foreach {name out mirror nf} {
    XM2  VBP    NR       30
    XM5  ILAD   CILAD    6
    XM7  ITAIL1 CITAIL1  30
    XM9  ITAIL2 CITAIL2  30
    XM11 ICM    CICM     15
    XM13 IOS    CIOS     3
    XM15 IDIS   CIDIS    75
    XM17 T0     CT0      2
    XM19 T1     CT1      4
    XM21 T2     CT2      8
    XM23 T3     CT3      16
} {
    lappend p_devices $name 2 0.7 $nf [strips $mirror $out $nf] VBPC
}
lappend p_devices {*}{
    GAP   4    -    -  -             -
    XM28  1    0.5  1  {ENB AVDD}    EN
    XM45  1    0.5  1  {RAMP AVDD}   EN
    XM40  1    0.5  1  {CMPB RAMP}   CMP_EN
    XM44  2    10   2  {RAMP AVDD RAMP}  VBP
    XM30  2    0.5  1  {VBP AVDD}    EN
    GAP   4    -    -  -             -
    XM32  1    0.5  1  {SU AVDD}     ENB
    XM33  0.42 20   1  {KICK SU}     RUN
    XM36  2    10   1  {RUN AVDD}    VBP
}

# Metal 2 tracks of the channel, one per net of each row in order of use.
# Nets of both rows cross the channel in metal 3 at the jumpers. The tail
# shunts are placed apart, and their drains have no track of their own.
proc nets_of {devices} {
    set nets {}
    foreach {name w l nf strips gate} $devices {
        if {$name eq "GAP"} continue
        foreach net [concat $strips $gate] {
            if {$net ni {AVDD AVSS} && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# The comparator enable nets run between ENB and EN, both driven logic, so
# that their edges reach no analog track. CMPB falls fast only beside ENB,
# which XM29 then holds low.
proc after_net {tracks anchor nets} {
    set tracks [lmap net $tracks {expr {$net in $nets ? [continue] : $net}}]
    linsert $tracks [expr {[lsearch -exact $tracks $anchor] + 1}] {*}$nets
}

set n_tracks [after_net [nets_of $n_devices] ENB {CMPB CMP_EN}]
set p_tracks [after_net [nets_of $p_devices] ENB {RAMP CMPB CMP_EN}]
set jumpers  [lmap net $n_tracks {expr {$net in $p_tracks ? $net : [continue]}}]

# ------------------------------------------------------------------------------
# Placement of the two rows
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) bias_core_draft
load bias_core_draft

set spacing  0.6
set n_base   0.0
set pitch    0.5
set n_track0 1.0
set p_track0 [expr {$n_track0 + ([llength $n_tracks] + [llength $p_tracks] - 1) * $pitch}]
set p_base   [expr {$p_track0 + 0.32 + 0.6}]

proc track_y {row net} {
    set index [lsearch -exact [set ::${row}_tracks] $net]
    if {$row eq "n"} { return [expr {$::n_track0 + $index * $::pitch}] }
    return [expr {$::p_track0 - $index * $::pitch}]
}

set n_right [row nfet 0.0 $n_base $n_devices]
set p_right [row pfet 0.0 $p_base $p_devices]

# Tail shunts, mirrored about the axis between the tail cascodes XM7 and
# XM9, each under the innermost drain strip of its own cascode. A drain rises
# in metal 1 straight into that strip, so both outputs gain the same wiring
# and neither output track grows.
proc strip_xs {net} {
    lmap pin $::pins {
        lassign $pin name x - - row what
        expr {$name eq $net && $row eq "p" && $what eq "strip" ? $x : [continue]}
    }
}
set shunt_pitch [expr {0.5 + 0.29}]
set shunt1_x [tcl::mathfunc::max {*}[strip_xs ITAIL1]]
set shunt2_x [tcl::mathfunc::min {*}[strip_xs ITAIL2]]
device nfet 1 0.5 1 [expr {$shunt1_x - 0.145 - $shunt_pitch}] $n_base {AVSS ITAIL1} CMPB
device nfet 1 0.5 1 [expr {$shunt2_x - 0.145}] $n_base {ITAIL2 AVSS} CMPB

proc extreme {row index pick} {
    set values {}
    foreach pin $::pins {
        if {[lindex $pin 4] eq $row} { lappend values [lindex $pin $index] }
    }
    return [tcl::mathfunc::$pick {*}$values]
}

set n_bottom [extreme n 3 min]
set p_top    [expr {[extreme p 3 max] + 0.6}]
set p_pads   [expr {[extreme p 2 min] - 0.5}]

# ------------------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------------------

# Unit of two L = 10 um fingers about a shared source, each finger with its
# own drain. Rows 0 to 8 hold the 214 fingers of the mirror, point symmetric
# about the array centre, so every output has its centroid there. The middle
# row is one unit short, because 107 units leave no spare finger.
set unit_w     2
set row_units  {12 12 12 12 11 12 12 12 12}

# fingers by output, nearest the centre first
set outputs {
    CITAIL1  30  CITAIL2  30  NR  30  CILAD  6  CICM  15  CT3  16
    CT2  8  CT1  4  CIDIS  75
}

# slots: row, finger; partner: the point reflection of a slot
set slots {}
foreach count $row_units r {0 1 2 3 4 5 6 7 8} {
    for {set f 0} {$f < 2 * $count} {incr f} {
        set centre [expr {(2 * $count - 1) / 2.0}]
        set distance [expr {hypot($r - 4, $f - $centre)}]
        if {$r < 4 || ($r == 4 && $f < $count)} {
            lappend slots [list $r $f $distance]
        }
    }
}
set slots [lsort -real -index 2 $slots]

proc partner {r f} {
    set count [lindex $::row_units $r]
    list [expr {8 - $r}] [expr {2 * $count - 1 - $f}]
}

# ITAIL1 and ITAIL2 alternate like a chessboard folded about the centre
# column, which keeps each slot and its partner on the same output.
set finger [dict create]
set left [dict create {*}$outputs]
proc take {net r f} {
    dict set ::finger "$r [expr {$f}]" $net
    dict set ::finger [partner $r $f] $net
    dict incr ::left $net -2
}
set odd {}
foreach slot $slots {
    lassign $slot r f
    set count [lindex $row_units $r]
    set column [expr {min($f / 2, $count - 1 - $f / 2)}]
    set tail [expr {($r + $column) % 2 ? "CITAIL2" : "CITAIL1"}]
    if {[dict get $left $tail] > 0} { take $tail $r $f; continue }
    set other [expr {$tail eq "CITAIL1" ? "CITAIL2" : "CITAIL1"}]
    if {[dict get $left $other] > 0} { take $other $r $f; continue }
    foreach net {NR CILAD CICM CT3 CT2 CT1 CIDIS} {
        if {[dict get $left $net] >= 2} { take $net $r $f; break }
    }
    if {![dict exists $finger "$r $f"]} { lappend odd $r $f }
}

# ICM and IDIS have an odd count, so they share the last pair of slots.
lassign $odd r f
dict set finger "$r $f" CICM
dict set finger [partner $r $f] CIDIS

# units of the other lengths in a row of their own above
set extra_rows {
    {{13.33 AVDD AVDD AVDD} {13.33 CIOS AVDD CIOS} {13.33 CIOS AVDD CIOS}
     {20 CT0 AVDD CT0} {20 CT0 AVDD CT0} {20 AVDD AVDD AVDD}}
}

# unit cell: gate contacts below with metal 1, all fingers on one gate
proc unit_cell {l} {
    set cell [device_cell pfet $::unit_w $l 2 {viagate 100}]
    return $cell
}

set unit_pitch [expr {[diff_width 10 2] + $spacing}]
set array_x0   0.0
set array_pins {}
set row_tracks [dict create]
set row_gates  {}

# one row of units from x, bottom of its diffusion at base
proc array_row {index x base units} {
    set first ""
    foreach unit $units {
        lassign $unit l a s b
        set cell [unit_cell $l]
        lassign [dict get $::cells $cell] contacts pads
        lassign $contacts cx0 cy0 cx1 cy1
        set dx [expr {$x + 0.06 - $cx0}]
        set dy [expr {$base - ($cy0 - 0.06)}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
        set top   [expr {$cy1 + 0.06 + $dy}]
        set pad_y [expr {([lindex $pads 1] + [lindex $pads 3]) / 2 + $dy}]
        set pitch [expr {$l + 0.29}]
        set xs {}
        foreach net [list $a $s $b] i {0 1 2} {
            set sx [expr {$cx0 + 0.085 + $i * $pitch + $dx}]
            lappend xs $sx
            lappend ::array_pins [list $index $net $sx $top]
        }
        if {$a eq "AVDD" && $b eq "AVDD"} {
            # dummy: gate to its own strips
            rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$pad_y - 0.115}] \
                [expr {[lindex $xs 2] + 0.115}] [expr {$pad_y + 0.115}]
            foreach sx $xs { stub $sx $pad_y [expr {$base + 0.1}] }
        } else {
            if {$first eq ""} { set first [lindex $xs 0] }
            set last [lindex $xs 2]
        }
        set x [expr {$x + [diff_width $l 2] + $::spacing}]
    }
    rect m1 [expr {$first - 0.115}] [expr {$pad_y - 0.115}] [expr {$last + 0.115}] [expr {$pad_y + 0.115}]
    lappend ::row_gates [list $first $pad_y]
    return $top
}

set dummy {10 AVDD AVDD AVDD}
set base [expr {$p_top + 0.41 + 1.1}]
set rows {}
foreach count $row_units r {0 1 2 3 4 5 6 7 8} {
    set units [list $dummy]
    for {set u 0} {$u < $count} {incr u} {
        lappend units [list 10 [dict get $finger "$r [expr {2 * $u}]"] AVDD \
            [dict get $finger "$r [expr {2 * $u + 1}]"]]
    }
    lappend units $dummy
    lappend rows [list [expr {$array_x0 + (12 - $count) * $unit_pitch / 2}] $units]
}
foreach units $extra_rows {
    lappend rows [list $array_x0 $units]
}

# rows upwards: units, then their tracks, then a tap strip
set row_taps {}
set index 0
foreach entry $rows {
    lassign $entry x units
    set top [array_row $index $x $base $units]
    set nets {}
    foreach pin $array_pins {
        lassign $pin r net
        if {$r == $index && $net ne "AVDD" && $net ni $nets} { lappend nets $net }
    }
    set y [expr {$top + 0.9}]
    foreach net $nets {
        dict set row_tracks "$index $net" $y
        set y [expr {$y + $pitch}]
    }
    set tap_y0 [expr {$y - $pitch + 0.16 + 0.6}]
    lappend row_taps [list $top $tap_y0]
    set base [expr {$tap_y0 + 0.41 + 1.1}]
    incr index
}
set array_top [expr {$tap_y0 + 0.41}]
set array_x1  [expr {$array_x0 + 14 * $unit_pitch}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# R0 as six units with a dummy at each end, then XR2 and XR1, at the
# ladder's unit width. Units: 0 dummy, 1 to 6 XR3 to XR8, 7 dummy, 8 XR2, 9 XR1.
set res_width  1.41
set res_length 85.6
set res_units  10

load bias_core_res
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list w $res_width l $res_length nx $res_units guard 0]]
lassign [measure ppolyres] body_x0 body_y0 body_x1 body_y1
lassign [measure xpolycontact] head_x0 head_y0 head_x1 head_y1
set res_pitch [expr {($body_x1 - $body_x0 - $res_width) / ($res_units - 1)}]
load bias_core_draft

# placed left of the rows, lower heads just above the guard ring
set ring_y0 [expr {$n_bottom - 0.13 - 0.6}]
set res_dx  [expr {-6.0 - $body_x1}]
set res_dy  [expr {$ring_y0 + 1.2 - $head_y0}]
box values 0 0 0 0
getcell bias_core_res child 0 0 parent [format %.3fum $res_dx] [format %.3fum $res_dy]

proc head {index side} {
    set x0 [expr {$::body_x0 + $::res_dx + $index * $::res_pitch}]
    set x1 [expr {$x0 + $::res_width}]
    if {$side eq "top"} {
        return [list $x0 [expr {$::body_y1 + $::res_dy}] $x1 [expr {$::head_y1 + $::res_dy}]]
    }
    return [list $x0 [expr {$::head_y0 + $::res_dy}] $x1 [expr {$::body_y0 + $::res_dy}]]
}

for {set index 0} {$index < $res_units} {incr index} {
    rect m1 {*}[head $index top]
    rect m1 {*}[head $index bottom]
}

# series straps
foreach {left right side} {1 2 top  2 3 bottom  3 4 top  4 5 bottom  5 6 top  6 7 bottom  8 9 top} {
    lassign [head $left $side] x0 y0
    lassign [head $right $side] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
}

# dummies: metal 1 from head to head, and down to the ring
foreach index {0 7} {
    lassign [head $index bottom] x0 y0 x1
    lassign [head $index top] - - - y1
    rect m1 $x0 $y0 $x1 $y1
    rect m1 $x0 $ring_y0 $x1 $y0
}

set res_x0 [expr {[lindex [head 0 bottom] 0] - 0.3}]

# ------------------------------------------------------------------------------
# Wells, taps and guard ring
# ------------------------------------------------------------------------------

# left of the array: the VBP gate bus and the AVDD tap bus, in metal 3
set vbp_x  -3.2
set avdd_x -2.2

# right of everything: jumpers, then the trunks to the array rows
set trunks {NR CILAD CITAIL1 CITAIL2 CICM CIOS CIDIS CT0 CT1 CT2 CT3}
set jump_x0 [expr {max($n_right, $p_right, $array_x1) + 1.0}]
set trunk_x [dict create]
set x $jump_x0
foreach net [concat $jumpers $trunks] {
    dict set trunk_x $net [expr {$x + 0.35}]
    set x [expr {$x + 0.7}]
}
set jump_x1 $x

# MIMs beside the trunks
load bias_core_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
lassign [measure m3] plate_x0 plate_y0 plate_x1 plate_y1
lassign [measure mimcap] mim_x0 - mim_x1 -
load bias_core_draft
set cap_x0   [expr {$jump_x1 + 2.0}]
set cap_y    [expr {$p_top + 3.0}]
set cap_step [expr {$plate_x1 - $plate_x0 + 2.5}]
set cap_x1   [expr {$cap_x0 + 2 * $cap_step}]

set avdd_x0  [expr {$vbp_x - 0.8}]
set avdd_x1  [expr {$cap_x1 + 0.8}]
set well_top [expr {$array_top + 0.5}]
rect nwell $avdd_x0 $p_pads $avdd_x1 $well_top
tap mvnsd mvnsc [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] [expr {$p_top + 0.41}]

set ring_x0 [expr {$res_x0 - 1.0}]
set ring_x1 [expr {$avdd_x1 + 0.8}]
set ring_y1 [expr {max($well_top, [lindex [head 0 top] 3]) + 0.8}]
set ring    0.41
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] $ring_y1 [expr {$ring_x1 + $ring}] [expr {$ring_y1 + $ring}]
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] $ring_y0 $ring_x0 $ring_y1
tap mvpsd mvpsc $ring_x1 $ring_y0 [expr {$ring_x1 + $ring}] $ring_y1

# ------------------------------------------------------------------------------
# Channel: stubs, tracks and jumpers
# ------------------------------------------------------------------------------

set spans [dict create]

foreach pin $pins {
    lassign $pin net x near far row what
    set up [expr {$row eq "n" ? 1 : -1}]
    switch $net {
        AVSS { stub $x [expr {$far + 0.1}] $ring_y0; continue }
        AVDD { stub $x [expr {$far - 0.1}] [expr {$p_top + 0.2}]; continue }
    }
    # shunt drains
    if {$row eq "n" && $net ni $n_tracks} {
        stub $x [expr {$near - 0.1}] [track_y p $net]
        continue
    }
    set y [track_y $row $net]
    if {$what eq "gate"} {
        rect mcon [expr {$x - 0.085}] [expr {$near - 0.085}] [expr {$x + 0.085}] [expr {$near + 0.085}]
        stub $x [expr {$near - $up * 0.145}] [expr {$y + $up * 0.16}]
    } else {
        stub $x [expr {$near - $up * 0.1}] [expr {$y + $up * 0.16}]
    }
    via1 $x $y
    dict lappend spans "$row $net" $x
}

foreach net $jumpers {
    set x [dict get $trunk_x $net]
    set y0 [track_y n $net]
    set y1 [track_y p $net]
    riser $x $y0 $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend spans "n $net" $x
    dict lappend spans "p $net" $x
}

# a net of the channel at x: via 2 on its track, which reaches x
proc channel {net x from} {
    set row [expr {$net in $::n_tracks ? "n" : "p"}]
    set y [track_y $row $net]
    via2 $x $y
    riser $x $y $from
    dict lappend ::spans "$row $net" $x
}

# ------------------------------------------------------------------------------
# Array wiring
# ------------------------------------------------------------------------------

# drains to the row tracks, sources to the row tap strip
foreach pin $array_pins {
    lassign $pin r net x top
    lassign [lindex $row_taps $r] - tap_y0
    if {$net eq "AVDD"} {
        stub $x [expr {$top - 0.1}] [expr {$tap_y0 + 0.2}]
        continue
    }
    set y [dict get $row_tracks "$r $net"]
    stub $x [expr {$top - 0.1}] [expr {$y + 0.16}]
    via1 $x $y
    dict lappend spans "row $r $net" $x
}

# tap strips to the AVDD bus, gates to the VBP bus
foreach taps $row_taps gate $row_gates {
    lassign $taps - tap_y0
    tap mvnsd mvnsc [expr {$avdd_x - 0.3}] $tap_y0 [expr {$array_x1 + 0.3}] [expr {$tap_y0 + 0.41}]
    stack $avdd_x [expr {$tap_y0 + 0.205}]
    lassign $gate x y
    stack $vbp_x $y
    rect m2 [expr {$vbp_x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.5}] [expr {$y + 0.16}]
    via1 [expr {$x + 0.3}] $y
}
stack $avdd_x [expr {$p_top + 0.205}]
riser $avdd_x [expr {$p_top + 0.205}] [expr {$array_top - 0.205}]
channel VBP $vbp_x [lindex $row_gates end 1]

# trunks from the channel to every row that holds the net
foreach net $trunks {
    set x [dict get $trunk_x $net]
    set y0 [track_y p $net]
    set y1 $y0
    via2 $x $y0
    dict lappend spans "p $net" $x
    dict for {key y} $row_tracks {
        lassign $key r name
        if {$name ne $net} continue
        via2 $x $y
        dict lappend spans "row $r $net" $x
        set y1 [expr {max($y1, $y)}]
    }
    riser $x $y0 $y1
}

# ------------------------------------------------------------------------------
# Resistor and capacitor terminals
# ------------------------------------------------------------------------------

foreach index {1 8 9} net {VS VBPC VBP} {
    lassign [head $index bottom] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {($y0 + $y1) / 2}]
    square m2 $x $y 0.4
    via1 $x $y
    via2 $x $y
    channel $net $x $y
}

# Each plate drops a metal 3 tab. The top plate first steps down in metal 4,
# because any other metal 3 must keep 1.2 um from the bottom plate and
# 1.34 um from the cap.
proc mim {x top bottom} {
    set dx [expr {$x - $::plate_x0}]
    set dy [expr {$::cap_y - $::plate_y0}]
    box values 0 0 0 0
    getcell bias_core_cap child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    set y0 $::cap_y
    set y1 [expr {$::plate_y1 + $dy}]

    set top_x [expr {$dx + ($::mim_x0 + $::mim_x1) / 2}]
    set pad_y [expr {$y0 - 1.5}]
    rect m4 [expr {$top_x - 0.23}] $pad_y [expr {$top_x + 0.23}] [expr {$y0 + 1.0}]
    via3 $top_x $pad_y
    channel $top $top_x $pad_y

    set x [expr {$dx + $::plate_x1 + 0.1}]
    switch $bottom {
        AVDD { set y [expr {$::p_top + 0.205}]; set from [expr {$y0 + 0.5}] }
        AVSS { set y [expr {$::ring_y1 + $::ring / 2}]; set from [expr {$y1 - 0.5}] }
    }
    stack $x $y
    rect m3 [expr {$x - 0.3}] [expr {min($y, $from)}] [expr {$x + 0.3}] [expr {max($y, $from)}]
}

# XC1 from KICK to AVDD, XC2 from RUN to AVSS, top plate first
mim $cap_x0 KICK AVDD
mim [expr {$cap_x0 + $cap_step}] RUN AVSS

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

dict for {key xs} $spans {
    if {[lindex $key 0] eq "row"} {
        lassign $key - r net
        set y [dict get $row_tracks "$r $net"]
    } else {
        lassign $key row net
        set y [track_y $row $net]
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    dict set spans $key [list $x0 $x1]
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc track_label {net index} {
    set row [expr {$net in $::n_tracks ? "n" : "p"}]
    lassign [dict get $::spans "$row $net"] x0 x1
    set y [track_y $row $net]
    port_label $net m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}] $index
}

set tap_y1 [expr {$p_top + 0.41}]
port_label AVDD m1 [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] $tap_y1 1
port_label AVSS m1 [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0 2
set index 3
foreach net {EN CMP_EN VG VS VBP ILAD ITAIL1 ITAIL2 ICM IDIS IOS TRIM0 TRIM1 TRIM2 TRIM3} {
    track_label $net $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

flatten bias_core
load bias_core
gds write build/layout/bias_core.gds
save build/layout/bias_core.mag
quit -noprompt
