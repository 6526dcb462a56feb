# ==============================================================================
# level_shifter.tcl    1.8 V to 5 V level shifter with hold
# ==============================================================================

set leaf level_shifter
source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) level_shifter_draft
load level_shifter_draft

set spacing  0.6
set n_base   0.0

# Metal 2 tracks, counted from each row into the channel. Nets of both rows
# cross the channel in metal 3 at the jumpers right of the rows.
set n_tracks {IN INB X XB HOLD OUTB OUT}
set p_tracks {XH INB X XB HOLD OUTB OUT IN}
set pitch    0.5
set n_track0 1.0
set p_track0 [expr {$n_track0 + ([llength $n_tracks] + [llength $p_tracks] - 1) * $pitch}]
set p_base   [expr {$p_track0 + 0.32 + 0.6}]

proc track_y {row net} {
    set index [lsearch -exact [set ::${row}_tracks] $net]
    if {$row eq "n"} { return [expr {$::n_track0 + $index * $::pitch}] }
    return [expr {$::p_track0 - $index * $::pitch}]
}

# nmos row: the pull-down pair mirrored about x = 0
# columns: name, w, l, nf, strips from left to right, gate
set n_left [half_row nfet -0.3 -1 $n_base {
    XM3   4    0.5  1  {AVSS XB}    IN
    XM2   0.5  0.5  1  {AVSS INB}   IN
}]
set n_right [half_row nfet 0.3 1 $n_base {
    XM4   4    0.5  1  {X AVSS}     INB
    XM8   2    0.5  1  {X AVSS}     HOLD
    XM10  1    0.5  1  {OUTB AVSS}  X
    XM12  2    0.5  1  {OUT AVSS}   OUTB
}]

# pmos row: the cross-coupled loads mirrored about x = 0, the input
# inverter's pmos in its own DVDD well on the left
set p_left [half_row pfet -0.3 -1 $p_base {
    XM5   0.5  2    1  {AVDD XB}    X
}]
set p_right [half_row pfet 0.3 1 $p_base {
    XM6   0.5  2    1  {X XH}       XB
    XM7   1    0.5  1  {XH AVDD}    HOLD
    XM9   2    0.5  1  {OUTB AVDD}  X
    XM11  4    0.5  1  {OUT AVDD}   OUTB
}]
set well_gap 3.0
set dvdd_right [expr {$p_left - $well_gap}]
set p_end [half_row pfet $dvdd_right -1 $p_base {
    XM1   1    0.5  1  {DVDD INB}   IN
}]

# ------------------------------------------------------------------------------
# Wells, taps and guard ring
# ------------------------------------------------------------------------------

proc extreme {row index pick} {
    set values {}
    foreach pin $::pins {
        if {[lindex $pin 4] eq $row} { lappend values [lindex $pin $index] }
    }
    return [tcl::mathfunc::$pick {*}$values]
}

set jumpers  {IN INB X XB HOLD OUTB OUT}
set jump_x0  [expr {max($n_right, $p_right) + 0.3}]
set jump_x1  [expr {$jump_x0 + 0.7 * [llength $jumpers]}]

set n_bottom [extreme n 3 min]
set p_top    [expr {[extreme p 3 max] + 0.6}]
set p_pads   [expr {[extreme p 2 min] - 0.5}]
set avdd_x0  [expr {$p_left + $spacing - 0.8}]
set avdd_x1  [expr {$jump_x1 + 0.8}]
set dvdd_x0  [expr {$p_end + $spacing - 0.8}]
set dvdd_x1  [expr {$dvdd_right + 0.8}]
set well_top [expr {$p_top + 0.41 + 0.5}]

rect nwell $avdd_x0 $p_pads $avdd_x1 $well_top
rect nwell $dvdd_x0 $p_pads $dvdd_x1 $well_top
tap mvnsd mvnsc [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] [expr {$p_top + 0.41}]
tap mvnsd mvnsc [expr {$dvdd_x0 + 0.5}] $p_top [expr {$dvdd_x1 - 0.5}] [expr {$p_top + 0.41}]

# MIMs above the pmos row, their plates reaching down to the channel
set cap_y  [expr {$well_top + 3.5}]
set ring_x0 [expr {min($n_left + $spacing, $dvdd_x0) - 0.8}]
set ring_x1 [expr {$avdd_x1 + 0.8}]
set ring_y0 [expr {$n_bottom - 0.13 - 0.6}]
set ring_y1 [expr {$cap_y + 2.2 + 1.5}]
set ring    0.41
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] $ring_y1 [expr {$ring_x1 + $ring}] [expr {$ring_y1 + $ring}]
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] $ring_y0 $ring_x0 $ring_y1
tap mvpsd mvpsc $ring_x1 $ring_y0 [expr {$ring_x1 + $ring}] $ring_y1

# ------------------------------------------------------------------------------
# Stubs, tracks and jumpers
# ------------------------------------------------------------------------------

set spans [dict create]

proc stub {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

foreach pin $pins {
    lassign $pin net x near far row what
    set up [expr {$row eq "n" ? 1 : -1}]
    switch $net {
        AVSS    { stub $x [expr {$far + 0.1}] $ring_y0; continue }
        AVDD -
        DVDD    { stub $x [expr {$far - 0.1}] [expr {$p_top + 0.2}]; continue }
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

set x $jump_x0
foreach net $jumpers {
    set x [expr {$x + 0.35}]
    set y0 [track_y n $net]
    set y1 [track_y p $net]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend spans "n $net" $x
    dict lappend spans "p $net" $x
    set x [expr {$x + 0.35}]
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

load level_shifter_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4 l 4}]
lassign [measure m3] plate_x0 plate_y0 plate_x1 plate_y1
lassign [measure mimcap] mim_x0 - mim_x1 -
load level_shifter_draft

# Each plate drops a metal 3 tab to a channel track (or rises to the ring).
# The top plate first steps down in metal 4, because any other metal 3 must
# keep 1.2 um from the bottom plate and 1.34 um from the cap.
proc mim {x top bottom} {
    box values 0 0 0 0
    getcell level_shifter_cap child 0 0 parent [format %.3fum $x] [format %.3fum $::cap_y]
    set y0 [expr {$::cap_y + $::plate_y0}]
    set y1 [expr {$::cap_y + $::plate_y1}]

    set top_x [expr {$x + ($::mim_x0 + $::mim_x1) / 2}]
    set pad_y [expr {$y0 - 1.5}]
    rect m4 [expr {$top_x - 0.23}] $pad_y [expr {$top_x + 0.23}] [expr {$::cap_y - 1.0}]
    via3 $top_x $pad_y
    terminal $top $top_x $pad_y 0.2

    set bottom_x [expr {$x + $::plate_x1 + 0.1}]
    terminal $bottom $bottom_x [expr {$bottom eq "AVSS" ? $y1 - 0.5 : $y0 + 0.5}] 0.3
}

proc terminal {net x from half} {
    switch $net {
        AVSS { set y [expr {$::ring_y1 + $::ring / 2}]; stack $x $y }
        AVDD { set y [expr {$::p_top + 0.205}]; stack $x $y }
        default {
            set y [track_y n $net]
            via2 $x $y
            dict lappend ::spans "n $net" $x
        }
    }
    rect m3 [expr {$x - $half}] [expr {min($y, $from)}] [expr {$x + $half}] [expr {max($y, $from)}]
}

# XC1 from X to AVSS and XC2 from AVDD to XB, top plate first
mim -6.0 X AVSS
mim 2.0 AVDD XB

dict for {key xs} $spans {
    lassign $key row net
    set y [track_y $row $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    dict set spans $key [list $x0 $x1]
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc track_label {net index} {
    lassign [dict get $::spans "n $net"] x0 x1
    set y [track_y n $net]
    port_label $net m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}] $index
}

set tap_y1 [expr {$p_top + 0.41}]
port_label DVDD m1 [expr {$dvdd_x0 + 0.5}] $p_top [expr {$dvdd_x1 - 0.5}] $tap_y1 1
port_label AVDD m1 [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] $tap_y1 2
port_label AVSS m1 [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0 3
track_label IN   4
track_label HOLD 5
track_label OUT  6
track_label OUTB 7

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

flatten level_shifter
load level_shifter
gds write build/layout/level_shifter.gds
save build/layout/level_shifter.mag
quit -noprompt
