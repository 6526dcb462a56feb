# ==============================================================================
# discharge.tcl    cascoded 1:10 sink, bottom switches and one-shot
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
begin_leaf discharge

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One cell per size, gate contacts on top only and keeping the kit's metal 1
# over them (viagate 100), placed with the diffusion's lower left corner at
# (left, base). Each pin is a stub: source and drain strips drop to the
# channel below their row, gates rise to the channel above it. A pin is
# {net x y channel layer}. Returns the device's right edge.
proc place_device {kind w l nf left base strips gates row} {
    set cell [device_cell $kind $w $l $nf top {viagate 100}]
    lassign [dict get $::cells $cell] contacts pads
    lassign $contacts cx0 cy0
    set dx [expr {$left + $::contact_edge - $cx0}]
    set dy [expr {$base + $::contact_edge - $cy0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]

    set pitch [expr {$l + $::finger_space}]
    set pad_y [expr {([lindex $pads 1] + [lindex $pads 3]) / 2 + $dy}]
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx0 + $::strip_offset + $i * $pitch + $dx}]
        lappend ::pins [list [lindex $strips $i] $x [expr {$base + 0.2}] "$row.sd" m1]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx0 + $::strip_offset + ($i + 0.5) * $pitch + $dx}]
        lappend ::pins [list [lindex $gates $i] $x $pad_y "$row.gate" m1]
    }
    return [expr {$left + [diff_width $l $nf]}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Devices of a row are placed left to right with a gap between diffusions.
# Rows are centred on x = 0, so the two arrays share an axis.
set gap 1.0

# Strips of one array of four-finger units, S D S D S each, sharing sources
proc unit_strips {source drains} {
    set strips [list $source]
    foreach drain $drains {
        lappend strips $drain $source $drain $source
    }
    return $strips
}

# Sink mirror, L = 2 um: 20 output units (NE) about the 2 reference units (NC),
# one dummy finger at each end, wholly on AVSS
set mirror_drains [concat [lrepeat 10 NE] {NC NC} [lrepeat 10 NE]]
set mirror_strips [concat AVSS [unit_strips AVSS $mirror_drains] AVSS]
set mirror_gates  [concat AVSS [lrepeat 88 NB] AVSS]

# Cascodes, L = 1 um, in the same order. The reference and output sources
# differ, so the array is three diffusions, each end dummy on the NE it abuts.
set cascode_left   [concat NE [unit_strips NE [lrepeat 10 ND]]]
set cascode_right  [concat [unit_strips NE [lrepeat 10 ND]] NE]
set cascode_centre [unit_strips NC {NB NB}]

# timer mirror, 15 fingers to 2, and its cascode
set timer_ref     {}
set timer_cascode {}
for {set i 0} {$i <= 15} {incr i} {
    lappend timer_ref     [expr {$i % 2 ? "TD" : "AVDD"}]
    lappend timer_cascode [expr {$i % 2 ? "TC" : "TD"}]
}

# name, finger width, length, fingers, strips from the left, gates
set rows {
    mirror nfet {
        XM2_XM4   10  2    90  $mirror_strips   $mirror_gates
    }
    cascode nfet {
        XM6       10  0.5  4   {ND E1 ND E1 ND} G1
        XM3L      10  1    41  $cascode_left    {NE [lrepeat 40 IDIS]}
        XM1       10  1    8   $cascode_centre  IDIS
        XM3R      10  1    41  $cascode_right   {[lrepeat 40 IDIS] NE}
        XM7       10  0.5  4   {ND E2 ND E2 ND} G2
    }
    logic_n nfet {
        XM9       10  1    1   {TC TS}          IDIS
        XM10      10  2    1   {TS AVSS}        NB
        XM5       1   0.5  1   {IDIS AVSS}      ENB
        XM40      1   0.5  1   {ENB AVSS}       EN
        XM8       1   0.5  1   {ND AVSS}        ANYB
        XM13      2   0.5  1   {TMR AVSS}       ANYB
        XM14      2   4    1   {IOS AVSS}       IOS
        XM15      2   4    1   {CT AVSS}        IOS
        XM16      4   2    1   {CO CT}          TMR
        XM17      4   2    1   {CT CR}          VS
        XM22      1   0.5  1   {EXP AVSS}       CO
        XM25      1   0.5  1   {ANYB AVSS}      SK1
        XM26      1   0.5  1   {AVSS ANYB}      SK2
        XM28      0.5 20   1   {A1 AVSS}        SK1
        XM31      2   0.5  1   {G1 AVSS}        A1
        XM32      2   0.5  1   {AVSS G1}        EXP
        XM34      0.5 20   1   {A2 AVSS}        SK2
        XM37      2   0.5  1   {G2 AVSS}        A2
        XM38      2   0.5  1   {AVSS G2}        EXP
    }
    logic_p pfet {
        XM11      2   4    15  $timer_ref       TD
        XM12      2   4    2   {AVDD TM AVDD}   TD
        XM41      2   1    15  $timer_cascode   TC
        XM42      2   1    2   {TM TMR TM}      TC
        XM18      2   2    1   {CO AVDD}        CR
        XM19      2   2    1   {AVDD CR}        CR
        XM20      1   0.5  1   {CO AVDD}        EN
        XM21      1   0.5  1   {EXP AVDD}       CO
        XM23      2   0.5  1   {AVDD ANS}       SK1
        XM24      2   0.5  1   {ANS ANYB}       SK2
        XM27      2   0.5  1   {A1 AVDD}        SK1
        XM29      4   0.5  1   {AVDD N1S}       A1
        XM30      4   0.5  1   {N1S G1}         EXP
        XM33      2   0.5  1   {A2 AVDD}        SK2
        XM35      4   0.5  1   {AVDD N2S}       A2
        XM36      4   0.5  1   {N2S G2}         EXP
        XM39      1   0.5  1   {ENB AVDD}       EN
    }
}

# switches in their own guard rings, which need room beside them
set ring_gap 0.8
set ring     0.41
set switches {XM6 XM7}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set track_pitch 0.7
set margin      0.6

# tracks of a channel in order of first use
proc channel_nets {channel} {
    set nets {}
    foreach pin $::pins {
        lassign $pin net x y name
        if {$name eq $channel && $net ni $nets} { lappend nets $net }
    }
    return $nets
}

set track_y [dict create]
set row_extents [dict create]
set rings {}
set y 0.0

foreach {row kind devices} $rows {
    set supply [expr {$kind eq "nfet" ? "AVSS" : "AVDD"}]

    # fields of each device, its lists expanded
    set placed {}
    set sd_nets {}
    set width [expr {-$gap}]
    foreach {name w l nf strips gates} $devices {
        set strips [subst $strips]
        lappend placed $name $w $l $nf $strips [subst $gates]
        foreach net [concat $strips $supply] {
            if {$net ni $sd_nets} { lappend sd_nets $net }
        }
        set width [expr {$width + [diff_width $l $nf] + $gap}]
        if {$name in $switches} { set width [expr {$width + 2 * ($ring_gap + $ring)}] }
    }
    set left [expr {-$width / 2.0}]

    # source and drain channel, the top track nearest the row
    set top_track [expr {$y + $margin + ([llength $sd_nets] - 1) * $track_pitch}]
    set k 0
    foreach net $sd_nets {
        dict set track_y "$row.sd" $net [expr {$top_track - $k * $track_pitch}]
        incr k
    }
    set base [expr {$top_track + $margin + $ring + $ring_gap + 0.4}]

    # devices
    set edge $left
    set tallest 0
    foreach {name w l nf strips gates} $placed {
        if {$name in $switches} {
            set edge [expr {$edge + $ring_gap + $ring}]
            set start $edge
        }
        set edge [place_device $kind $w $l $nf $edge $base $strips $gates $row]
        if {$name in $switches} {
            lappend rings [list $start $base $edge [expr {$base + $w}]]
            set edge [expr {$edge + $ring_gap + $ring}]
        }
        set edge [expr {$edge + $gap}]
        set tallest [expr {max($tallest, $w)}]
    }
    set right [expr {$edge - $gap}]

    # tap strip under the row, joined to its supply at the left end
    set strip_y1 [expr {$base - $ring_gap}]
    set strip_y0 [expr {$strip_y1 - $ring}]
    set strip_x0 [expr {$left - 2.0}]
    if {$kind eq "nfet"} {
        tap mvpsd mvpsc $strip_x0 $strip_y0 $right $strip_y1 li
    } else {
        tap mvnsd mvnsc $strip_x0 $strip_y0 $right $strip_y1 li
    }
    set strip_x [expr {$strip_x0 + 0.6}]
    set strip_y [expr {($strip_y0 + $strip_y1) / 2}]
    square mcon $strip_x $strip_y 0.17
    square m1 $strip_x $strip_y 0.3
    lappend pins [list $supply $strip_x $strip_y "$row.sd" m1]

    set row_top [expr {$base + $tallest + 0.45}]
    if {$row eq "cascode"} {
        set row_top [expr {$base + $tallest + 0.1 + $ring_gap + $ring}]
    }
    if {$kind eq "pfet"} {
        rect nwell [expr {$strip_x0 - 0.6}] [expr {$strip_y0 - 0.6}] \
            [expr {$right + 0.6}] [expr {$row_top + 0.3}]
    }

    # gate channel above the row
    set gate_nets [channel_nets "$row.gate"]
    set first_track [expr {$row_top + $margin + 0.3}]
    set k 0
    foreach net $gate_nets {
        dict set track_y "$row.gate" $net [expr {$first_track + $k * $track_pitch}]
        incr k
    }
    dict set row_extents $row [list $strip_x0 $right]
    set y [expr {$first_track + ([llength $gate_nets] - 1) * $track_pitch + $margin}]
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Each switch sits in a ring of substrate taps whose lower side is the row's
# strip. E1 and E2 swing to both rails, so the ring collects what a pin
# driven below AVSS injects.
foreach switch $rings {
    lassign $switch x0 y0 x1 y1
    set a [expr {$x0 - $ring_gap - $ring}]
    set b [expr {$y0 - $ring_gap - $ring}]
    set c [expr {$x1 + $ring_gap + $ring}]
    set d [expr {$y1 + 0.1 + $ring_gap + $ring}]
    tap mvpsd mvpsc $a [expr {$d - $ring}] $c $d li
    tap mvpsd mvpsc $a $b [expr {$a + $ring}] $d li
    tap mvpsd mvpsc [expr {$c - $ring}] $b $c $d li
}

# ------------------------------------------------------------------------------
# One-shot MIM, delay MIMs and cascode bias resistor
# ------------------------------------------------------------------------------

# Set apart above the logic, each plate dropping to a channel of its own
set passives {
    XC1  cap  48.3  TMR
    XC2  cap  14    A1
    XC3  cap  14    A2
    XR1  res  35.25 {NB IDIS}
}
set passive_nets {TMR AVSS A1 A2 NB IDIS}
set k 0
foreach net $passive_nets {
    dict set track_y passive $net [expr {$y + $margin + $k * $track_pitch}]
    incr k
}
set plate_y [expr {$y + 2 * $margin + $k * $track_pitch + 2.5}]

load discharge_cap_c1
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 48.3 l 48.3}]
set cap_c1 [list [measure m3] [measure mimcapcontact]]
load discharge_cap_c2
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 14 l 14}]
set cap_c2 [list [measure m3] [measure mimcapcontact]]
load discharge_res
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {l 35.25 guard 0}]
set res_r1 [measure xpolycontact]
load discharge_draft

set x [lindex [dict get $row_extents logic_p] 0]
foreach {cell shape net} {discharge_cap_c1 cap_c1 TMR discharge_cap_c2 cap_c2 A1 discharge_cap_c2 cap_c2 A2} {
    lassign [set $shape] plate contact
    lassign $plate px0 py0 px1 py1
    set dx [expr {$x - $px0}]
    set dy [expr {$plate_y - $py0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]

    # bottom plate in metal 3, top plate through a metal 4 strap below the plate
    lappend pins [list AVSS [expr {$x + 0.5}] [expr {$plate_y + 0.2}] passive m3]
    lassign $contact tx0 ty0 tx1 ty1
    set top_x [expr {($tx0 + $tx1) / 2 + $dx}]
    set drop  [expr {$plate_y - 2.0}]
    rect m4 [expr {$top_x - 0.5}] $drop [expr {$top_x + 0.5}] [expr {$ty0 + $dy + 1.0}]
    via3 $top_x $drop
    lappend pins [list $net $top_x $drop passive m3]
    set x [expr {$px1 + $dx + 2.0}]
}

# resistor standing on the plates' line, its far end returned beside it
lassign $res_r1 rx0 ry0 rx1 ry1
set dx [expr {$x - $rx0}]
set dy [expr {$plate_y - $ry0}]
box values 0 0 0 0
getcell discharge_res child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
set res_x   [expr {($rx0 + $rx1) / 2 + $dx}]
set res_top [expr {$ry1 + $dy - 0.3}]
set return_x [expr {$rx1 + $dx + 1.0}]
lappend pins [list NB $res_x [expr {$plate_y + 0.3}] passive m1]
rect m1 [expr {$res_x - 0.115}] [expr {$res_top - 0.115}] [expr {$return_x + 0.115}] [expr {$res_top + 0.115}]
rect m1 [expr {$return_x - 0.115}] [expr {$plate_y - 1.0}] [expr {$return_x + 0.115}] $res_top
lappend pins [list IDIS $return_x [expr {$plate_y - 1.0}] passive m1]
set passive_right [expr {$return_x + 1.0}]
set cell_top [expr {$plate_y + [lindex [lindex $cap_c1 0] 3] - [lindex [lindex $cap_c1 0] 1] + 1.0}]

# ------------------------------------------------------------------------------
# Stubs, tracks and trunks
# ------------------------------------------------------------------------------

set ports {AVDD AVSS EN IDIS IOS VS SK1 SK2 E1 E2}

# channels of each net, and the extent of its pins in each
set spans [dict create]
foreach pin $pins {
    lassign $pin net x y channel layer
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x0 x1
        dict set spans $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# A net on more than one channel, or a port, gets a metal 3 trunk in the right
# margin; E1 runs in the left one, beside its switch.
set right_edge $passive_right
dict for {row extent} $row_extents {
    set right_edge [expr {max($right_edge, [lindex $extent 1])}]
}
set left_edge [lindex [dict get $row_extents mirror] 0]
foreach extent [dict values $row_extents] {
    set left_edge [expr {min($left_edge, [lindex $extent 0])}]
}
set trunk_x [dict create]
set count [dict create]
foreach key [dict keys $spans] {
    dict incr count [lindex $key 1]
}
set next [expr {$right_edge + 2.0}]
foreach net [lsort [dict keys $count]] {
    if {[dict get $count $net] < 2 && $net ni $ports} { continue }
    if {$net eq "E1"} {
        dict set trunk_x $net [expr {$left_edge - 2.0}]
        continue
    }
    dict set trunk_x $net $next
    set next [expr {$next + 1.0}]
}

# stubs
foreach pin $pins {
    lassign $pin net x y channel layer
    set ty [dict get $track_y $channel $net]
    if {$layer eq "m1"} {
        stub $x $y $ty
        via1_square $x $ty
    } else {
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
        via2_square $x $ty
    }
}

# tracks, each run out to its trunk
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x0 x1
    set ty [dict get $track_y $channel $net]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set x0 [expr {min($x0, $tx)}]
        set x1 [expr {max($x1, $tx)}]
        via2_square $tx $ty
    }
    rect m2 [expr {$x0 - 0.2}] [expr {$ty - 0.16}] [expr {$x1 + 0.2}] [expr {$ty + 0.16}]
}

# trunks, those of ports up to the top edge for their labels
dict for {net tx} $trunk_x {
    set levels {}
    dict for {key span} $spans {
        if {[lindex $key 1] eq $net} { lappend levels [dict get $track_y {*}$key] }
    }
    set y0 [tcl::mathfunc::min {*}$levels]
    set y1 [expr {$net in $ports ? $cell_top : [tcl::mathfunc::max {*}$levels]}]
    rect m3 [expr {$tx - 0.2}] [expr {$y0 - 0.2}] [expr {$tx + 0.2}] [expr {$y1 + 0.2}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set tx [dict get $trunk_x $net]
    port_label $net m3 [expr {$tx - 0.2}] [expr {$cell_top - 0.6}] [expr {$tx + 0.2}] [expr {$cell_top + 0.2}] $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
