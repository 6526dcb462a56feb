# ==============================================================================
# dvdd_guard.tcl    DVDD-good detector in the AVDD domain
# ==============================================================================

set leaf dvdd_guard
source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) dvdd_guard_draft
load dvdd_guard_draft

set spacing  0.6
set n_base   0.0

# Metal 2 tracks, counted from each row into the channel. Nets of both rows
# cross the channel in metal 3 at the jumpers right of the rows and caps.
set n_tracks {DVDD X XB HOLD}
set p_tracks {G X XB HOLD}
set pitch    0.5
set n_track0 1.0
set p_track0 [expr {$n_track0 + ([llength $n_tracks] + [llength $p_tracks] - 1) * $pitch}]
set p_base   [expr {$p_track0 + 0.32 + 0.6}]

proc track_y {row net} {
    set index [lsearch -exact [set ::${row}_tracks] $net]
    if {$row eq "n"} { return [expr {$::n_track0 + $index * $::pitch}] }
    return [expr {$::p_track0 - $index * $::pitch}]
}

# columns: name, w, l, nf, strips from left to right, gate
set n_right [half_row nfet 0.0 1 $n_base {
    XM1   4    1    1  {X AVSS}     DVDD
    XM6   1    0.5  1  {XB AVSS}    X
    XM8   2    0.5  1  {HOLD AVSS}  XB
}]
set p_right [half_row pfet 0.0 1 $p_base {
    XM4   0.5  4    1  {G AVDD}     G
    XM2   8    0.5  1  {X AVDD}     G
    XM3   0.5  8    1  {X AVDD}     XB
    XM5   1    0.5  1  {XB AVDD}    X
    XM7   4    0.5  1  {HOLD AVDD}  XB
}]

# both rows start at x = 0, one spacing right of the well and ring edges
set n_left -0.6
set p_left -0.6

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

# MIMs side by side above the pmos row, plates in a dict by cell
set caps [dict create]
foreach {cell size} {dvdd_guard_cap20 20 dvdd_guard_cap6 6} {
    load $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    dict set caps $cell [concat [measure m3] [measure mimcap]]
}
load dvdd_guard_draft
# plates 1.2 um clear of each other's bottom-plate tab
set cap_x {dvdd_guard_cap20 0.0 dvdd_guard_cap6 23.8 dvdd_guard_cap6 33.5}
set cap_right 41.8
set cap_top 20.4

set jumpers  {X XB HOLD}
set jump_x0  [expr {max($n_right, $p_right, $cap_right) + 1.5}]
set jump_x1  [expr {$jump_x0 + 0.7 * [llength $jumpers]}]

set n_bottom [extreme n 3 min]
set p_top    [expr {[extreme p 3 max] + 0.6}]
set p_pads   [expr {[extreme p 2 min] - 0.5}]
set avdd_x0  [expr {$p_left + $spacing - 0.8}]
set avdd_x1  [expr {$jump_x1 + 0.8}]
set well_top [expr {$p_top + 0.41 + 0.5}]

rect nwell $avdd_x0 $p_pads $avdd_x1 $well_top
tap mvnsd mvnsc [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] [expr {$p_top + 0.41}]

# MIMs above the pmos row, their plates reaching down to the channel
set cap_y  [expr {$well_top + 1.3}]
set ring_x0 [expr {min($n_left + $spacing, $avdd_x0) - 0.8}]
set ring_x1 [expr {$avdd_x1 + 0.8}]
set ring_y0 [expr {$n_bottom - 0.13 - 0.6}]
set ring_y1 [expr {$cap_y + $cap_top + 1.5}]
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
        AVDD    { stub $x [expr {$far - 0.1}] [expr {$p_top + 0.2}]; continue }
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

# Each plate drops a metal 3 tab to a channel track (or rises to the ring).
# The top plate first steps down in metal 4, because any other metal 3 must
# keep 1.2 um from the bottom plate and 1.34 um from the cap.
proc mim {cell x top bottom} {
    lassign [dict get $::caps $cell] plate_x0 plate_y0 plate_x1 plate_y1 mim_x0 - mim_x1 -
    set dx [expr {$x - $plate_x0}]
    set dy [expr {$::cap_y - $plate_y0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    set y0 $::cap_y
    set y1 [expr {$plate_y1 + $dy}]

    set top_x [expr {$dx + ($mim_x0 + $mim_x1) / 2}]
    set pad_y [expr {$y0 - 1.5}]
    rect m4 [expr {$top_x - 0.23}] $pad_y [expr {$top_x + 0.23}] [expr {$y0 + 1.0}]
    via3 $top_x $pad_y
    terminal $top $top_x $pad_y 0.2

    set bottom_x [expr {$dx + $plate_x1 + 0.1}]
    terminal $bottom $bottom_x [expr {$bottom eq "AVSS" ? $y1 - 0.5 : $y0 + 0.5}] 0.3
}

proc terminal {net x from half} {
    switch $net {
        AVSS { set y [expr {$::ring_y1 + $::ring / 2}]; stack $x $y }
        AVDD { set y [expr {$::p_top + 0.205}]; stack $x $y }
        default {
            set row [expr {$net in $::n_tracks ? "n" : "p"}]
            set y [track_y $row $net]
            via2 $x $y
            dict lappend ::spans "$row $net" $x
        }
    }
    rect m3 [expr {$x - $half}] [expr {min($y, $from)}] [expr {$x + $half}] [expr {max($y, $from)}]
}

# top plate first
foreach {cell x} $cap_x {top bottom} {DVDD G  AVDD X  XB AVSS} {
    mim $cell $x $top $bottom
}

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
port_label AVDD m1 [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] $tap_y1 1
port_label AVSS m1 [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0 2
track_label DVDD 3
track_label HOLD 4

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

flatten dvdd_guard
load dvdd_guard
gds write build/layout/dvdd_guard.gds
save build/layout/dvdd_guard.mag
quit -noprompt
