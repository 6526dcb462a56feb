# ==============================================================================
# bias_core.tcl    V-to-I core, current mirror array and trim
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
source layout/drawing/channel.tcl
begin_leaf bias_core

# ------------------------------------------------------------------------------
# Netlist of the two rows
# ------------------------------------------------------------------------------

# strips of a multi-finger device, source first
proc strips {source drain nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$i % 2 ? $drain : $source}]
    }
    return $list
}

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

place_tracks
set n_right [half_row nfet 0.0 1 $n_base $n_devices]
set p_right [half_row pfet 0.0 1 $p_base $p_devices]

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
set shunt_pitch [expr {0.5 + $finger_space}]
set shunt1_x [tcl::mathfunc::max {*}[strip_xs ITAIL1]]
set shunt2_x [tcl::mathfunc::min {*}[strip_xs ITAIL2]]
device nfet 1 0.5 1 [expr {$shunt1_x - 0.145 - $shunt_pitch}] 1 $n_base {AVSS ITAIL1} CMPB
device nfet 1 0.5 1 [expr {$shunt2_x - 0.145}] 1 $n_base {ITAIL2 AVSS} CMPB
row_edges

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
    device_cell pfet $::unit_w $l 2 facing {viagate 100}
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
        set dx [expr {$x + $::contact_edge - $cx0}]
        set dy [expr {$base - ($cy0 - $::contact_edge)}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
        set top   [expr {$cy1 + $::contact_edge + $dy}]
        set pad_y [expr {([lindex $pads 1] + [lindex $pads 3]) / 2 + $dy}]
        set pitch [expr {$l + $::finger_space}]
        set xs {}
        foreach net [list $a $s $b] i {0 1 2} {
            set sx [expr {$cx0 + $::strip_offset + $i * $pitch + $dx}]
            lappend xs $sx
            lappend ::array_pins [list $index $net $sx $top]
        }
        if {$a eq "AVDD" && $b eq "AVDD"} {
            # dummy: gate to its own strips
            rect m1 [expr {[lindex $xs 0] - $::stub_half}] [expr {$pad_y - $::stub_half}] \
                [expr {[lindex $xs 2] + $::stub_half}] [expr {$pad_y + $::stub_half}]
            foreach sx $xs { stub $sx $pad_y [expr {$base + 0.1}] }
        } else {
            if {$first eq ""} { set first [lindex $xs 0] }
            set last [lindex $xs 2]
        }
        set x [expr {$x + [diff_width $l 2] + $::spacing}]
    }
    rect m1 [expr {$first - $::stub_half}] [expr {$pad_y - $::stub_half}] \
        [expr {$last + $::stub_half}] [expr {$pad_y + $::stub_half}]
    lappend ::row_gates [list $first $pad_y]
    return $top
}

set dummy {10 AVDD AVDD AVDD}
set base [expr {$p_top + $tap_width + 1.1}]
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
    set tap_y0 [expr {$y - $pitch + $track_half + 0.6}]
    lappend row_taps [list $top $tap_y0]
    set base [expr {$tap_y0 + $tap_width + 1.1}]
    incr index
}
set array_top [expr {$tap_y0 + $tap_width}]
set array_x1  [expr {$array_x0 + 14 * $unit_pitch}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

# R0 as six units with a dummy at each end, then XR2 and XR1, at the
# ladder's unit width. Units: 0 dummy, 1 to 6 XR3 to XR8, 7 dummy, 8 XR2, 9 XR1.
set res_width  1.41
set res_length 85.6
set res_units  10

lassign [poly_resistors bias_core_res $res_width $res_length $res_units] body heads res_pitch
lassign $body body_x0 body_y0 body_x1 body_y1
lassign $heads head_x0 head_y0 head_x1 head_y1

# placed left of the rows, lower heads just above the guard ring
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
    dict set trunk_x $net [expr {$x + $jumper_pitch / 2}]
    set x [expr {$x + $jumper_pitch}]
}
set jump_x1 $x

# MIMs beside the trunks
mim_cell bias_core_cap 10
lassign [dict get $caps bias_core_cap] plate_x0 - plate_x1
set cap_x0   [expr {$jump_x1 + 2.0}]
set cap_y    [expr {$p_top + 3.0}]
set cap_step [expr {$plate_x1 - $plate_x0 + 2.5}]
set cap_x1   [expr {$cap_x0 + 2 * $cap_step}]

set avdd_x0  [expr {$vbp_x - 0.8}]
set avdd_x1  [expr {$cap_x1 + 0.8}]
set well_top [expr {$array_top + 0.5}]
well AVDD $avdd_x0 $avdd_x1

p_ring [expr {$res_x0 - 1.0}] [expr {$avdd_x1 + 0.8}] \
    [expr {max($well_top, [lindex [head 0 top] 3]) + 0.8}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

pins_to_tracks
foreach net $jumpers {
    jumper $net [dict get $trunk_x $net]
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
    stub $x [expr {$top - 0.1}] [expr {$y + $track_half}]
    via1 $x $y
    dict lappend spans "row $r $net" $x
}

# tap strips to the AVDD bus, gates to the VBP bus
foreach taps $row_taps gate $row_gates {
    lassign $taps - tap_y0
    tap mvnsd mvnsc [expr {$avdd_x - 0.3}] $tap_y0 [expr {$array_x1 + 0.3}] [expr {$tap_y0 + $tap_width}]
    stack $avdd_x [expr {$tap_y0 + 0.205}]
    lassign $gate x y
    stack $vbp_x $y
    rect m2 [expr {$vbp_x - 0.2}] [expr {$y - $track_half}] [expr {$x + 0.5}] [expr {$y + $track_half}]
    via1 [expr {$x + 0.3}] $y
}
stack $avdd_x [expr {$p_top + 0.205}]
riser $avdd_x [expr {$p_top + 0.205}] [expr {$array_top - 0.205}]
to_track VBP $vbp_x [lindex $row_gates end 1]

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
    stack $x $y
    to_track $net $x $y
}

# XC1 from KICK to AVDD, XC2 from RUN to AVSS, top plate first
mim bias_core_cap $cap_x0 KICK AVDD
mim bias_core_cap [expr {$cap_x0 + $cap_step}] RUN AVSS

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# spans of the array rows are keyed "row r net"
proc span_y {args} {
    if {[lindex $args 0] ne "row"} { return [track_y {*}$args] }
    lassign $args - r net
    dict get $::row_tracks "$r $net"
}

draw_tracks span_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_ports AVDD AVSS EN CMP_EN VG VS VBP ILAD ITAIL1 ITAIL2 ICM IDIS IOS \
    TRIM0 TRIM1 TRIM2 TRIM3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
