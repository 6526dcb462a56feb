# ==============================================================================
# channel.tcl    two device rows joined by a metal 2 channel
# ==============================================================================

# Sourced after devices.tcl. Tracks are counted from each row into the
# channel, and each holds a list of names. A name ending in - or + is the
# left or right half of a net split at x = 0.

set spacing       0.6    ;# between devices of a row
set n_base        0.0    ;# nmos contact row
set pitch         0.5    ;# track pitch
set n_track0      1.0    ;# first nmos track
set track_half    0.16   ;# half the width of a track
set jumper_pitch  0.7    ;# metal 3 jumpers side by side
set tap_width     0.41   ;# well taps and the p tap ring

set spans [dict create]  ;# "row name" to the xs a track must reach
set wells [dict create]  ;# supply to its well's x0 and x1

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# channel height and pmos row base
proc place_tracks {} {
    set count [expr {[llength $::n_tracks] + [llength $::p_tracks]}]
    set ::p_track0 [expr {$::n_track0 + ($count - 1) * $::pitch}]
    set ::p_base   [expr {$::p_track0 + 0.32 + 0.6}]
}

proc has_track {row name} {
    foreach track [set ::${row}_tracks] {
        if {$name in $track} { return 1 }
    }
    return 0
}

proc track_row {name} { expr {[has_track n $name] ? "n" : "p"} }

proc track_y {row name} {
    set tracks [set ::${row}_tracks]
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        if {$name in [lindex $tracks $i]} { break }
    }
    if {$row eq "n"} { return [expr {$::n_track0 + $i * $::pitch}] }
    return [expr {$::p_track0 - $i * $::pitch}]
}

# track name of a net at x, with the half suffix where the net is split
proc track_name {row net x} {
    set half [expr {$x < 0 ? "$net-" : "$net+"}]
    if {[has_track $row $half]} { return $half }
    return $net
}

proc riser {x y0 y1 {half 0.2}} {
    rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# ------------------------------------------------------------------------------
# Wells and ring
# ------------------------------------------------------------------------------

# row edges, ring bottom and well top
proc row_edges {} {
    set ::n_bottom [extreme n 3 min]
    set ::p_top    [expr {[extreme p 3 max] + 0.6}]
    set ::p_pads   [expr {[extreme p 2 min] - 0.5}]
    set ::ring_y0  [expr {$::n_bottom - 0.13 - 0.6}]
    set ::well_top [expr {$::p_top + $::tap_width + 0.5}]
}

# 0.8 um past the outermost device of a row that half_row ended at edge
proc row_end {edge side} {
    expr {$edge - $side * $::spacing + $side * 0.8}
}

proc tap_strip {net} {
    lassign [dict get $::wells $net] x0 x1
    list [expr {$x0 + 0.5}] $::p_top [expr {$x1 - 0.5}] [expr {$::p_top + $::tap_width}]
}

# nwell of one supply over the pmos row, its tap strip along the top
proc well {net x0 x1} {
    dict set ::wells $net [list $x0 $x1]
    rect nwell $x0 $::p_pads $x1 $::well_top
    tap mvnsd mvnsc {*}[tap_strip $net]
}

# p tap ring on AVSS, its lower side doubling as the nmos source rail
proc p_ring {x0 x1 y1} {
    set ::ring_box [list $x0 $::ring_y0 $x1 $y1]
    ring mvpsd mvpsc $x0 $::ring_y0 $x1 $y1 $::tap_width
}

# the ring 0.8 um outside the nmos row and every well, up to y1
proc ring_round {n_left n_right y1} {
    set x0 [expr {$n_left + $::spacing}]
    set x1 [expr {$n_right - $::spacing}]
    foreach {net edges} $::wells {
        lassign $edges well_x0 well_x1
        set x0 [expr {min($x0, $well_x0)}]
        set x1 [expr {max($x1, $well_x1)}]
    }
    p_ring [expr {$x0 - 0.8}] [expr {$x1 + 0.8}] $y1
}

# ------------------------------------------------------------------------------
# Stubs and jumpers
# ------------------------------------------------------------------------------

# Each terminal rises in metal 1 to the track of its net. Pins of AVSS run to
# the ring and those of a well's supply to its tap strip, so the wells must be
# drawn first. A net with no track in its own row runs on to the other row's.
proc pins_to_tracks {} {
    foreach pin $::pins {
        lassign $pin net x near far row what
        set up [expr {$row eq "n" ? 1 : -1}]
        if {$net eq "AVSS"} {
            stub $x [expr {$far + 0.1}] $::ring_y0
            continue
        }
        if {[dict exists $::wells $net]} {
            stub $x [expr {$far - 0.1}] [expr {$::p_top + 0.2}]
            continue
        }
        set name [track_name $row $net $x]
        if {![has_track $row $name]} {
            set other [expr {$row eq "n" ? "p" : "n"}]
            stub $x [expr {$near - $up * 0.1}] [track_y $other $name]
            continue
        }
        set y [track_y $row $name]
        set end [expr {$y + $up * $::track_half}]
        if {$what eq "gate"} {
            square mcon $x $near 0.17
            stub $x [expr {$near - $up * 0.145}] $end
        } else {
            stub $x [expr {$near - $up * 0.1}] $end
        }
        via1 $x $y
        dict lappend ::spans "$row $name" $x
    }
}

# metal 3 between the tracks of a net in both rows
proc jumper {net x} {
    set n_name [track_name n $net $x]
    set p_name [track_name p $net $x]
    set y0 [track_y n $n_name]
    set y1 [track_y p $p_name]
    riser $x $y0 $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend ::spans "n $n_name" $x
    dict lappend ::spans "p $p_name" $x
}

# jumpers side by side from x0, returning the x past the last
proc jumpers {x0 nets} {
    set x $x0
    foreach net $nets {
        jumper $net [expr {$x + $::jumper_pitch / 2}]
        set x [expr {$x + $::jumper_pitch}]
    }
    return $x
}

# metal 3 from y down or up to the net's track at x
proc to_track {net x from {half 0.2}} {
    set row [track_row $net]
    set y [track_y $row $net]
    via2 $x $y
    dict lappend ::spans "$row $net" $x
    riser $x $y $from $half
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# square kit MIM in a cell of its own
set caps [dict create]
proc mim_cell {cell size} {
    load $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    dict set ::caps $cell [concat [measure m3] [measure mimcap]]
    load ${::leaf}_draft
}

# top of the tallest plate
proc caps_top {} {
    set height 0
    dict for {cell plates} $::caps {
        lassign $plates - y0 - y1
        set height [expr {max($height, $y1 - $y0)}]
    }
    expr {$::cap_y + $height}
}

# capacitor terminal on a supply tap or a track
proc terminal {net x from half} {
    if {$net eq "AVSS"} {
        set y [expr {[lindex $::ring_box 3] + $::tap_width / 2}]
    } elseif {[dict exists $::wells $net]} {
        set y [expr {$::p_top + $::tap_width / 2}]
    } else {
        to_track $net $x $from $half
        return
    }
    stack $x $y
    riser $x $y $from $half
}

# MIM with the lower left corner of its bottom plate at x and cap_y. Each
# plate drops a metal 3 tab to its terminal. The top plate first steps down
# in metal 4, whose tab reaches tab um above the plate's lower edge, because
# any other metal 3 must keep 1.2 um from the bottom plate and 1.34 um from
# the cap.
proc mim {cell x top bottom {tab 1.0}} {
    lassign [dict get $::caps $cell] plate_x0 plate_y0 plate_x1 plate_y1 mim_x0 - mim_x1 -
    set dx [expr {$x - $plate_x0}]
    set dy [expr {$::cap_y - $plate_y0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    set y0 $::cap_y
    set y1 [expr {$plate_y1 + $dy}]

    set top_x [expr {$dx + ($mim_x0 + $mim_x1) / 2}]
    set pad_y [expr {$y0 - 1.5}]
    rect m4 [expr {$top_x - 0.23}] $pad_y [expr {$top_x + 0.23}] [expr {$y0 + $tab}]
    via3 $top_x $pad_y
    terminal $top $top_x $pad_y 0.2

    set bottom_x [expr {$dx + $plate_x1 + 0.1}]
    terminal $bottom $bottom_x [expr {$bottom eq "AVSS" ? $y1 - 0.5 : $y0 + 0.5}] 0.3
}

# ------------------------------------------------------------------------------
# Spans and labels
# ------------------------------------------------------------------------------

# span ends past the outermost vias
proc close_spans {} {
    dict for {key xs} $::spans {
        dict set ::spans $key [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    }
}

# metal 2 of every span, at the y of its key by y_of
proc paint_spans {{y_of track_y}} {
    dict for {key span} $::spans {
        set y [{*}$y_of {*}$key]
        lassign $span x0 x1
        rect m2 $x0 [expr {$y - $::track_half}] $x1 [expr {$y + $::track_half}]
    }
}

proc draw_tracks {{y_of track_y}} {
    close_spans
    paint_spans $y_of
}

proc track_box {name} {
    set row [track_row $name]
    lassign [dict get $::spans "$row $name"] x0 x1
    set y [track_y $row $name]
    list $x0 [expr {$y - $::track_half}] $x1 [expr {$y + $::track_half}]
}

# Ports numbered in the order given: AVSS on the ring's lower side, a well's
# supply on its tap strip, any other net on its track. A pair {net name}
# labels the track of one half of a split net.
proc label_ports {args} {
    set index 1
    foreach port $args {
        lassign $port net name
        if {$net eq "AVSS"} {
            lassign $::ring_box x0 y0 x1
            set w $::tap_width
            port_label AVSS m1 [expr {$x0 - $w}] [expr {$y0 - $w}] [expr {$x1 + $w}] $y0 $index
        } elseif {[dict exists $::wells $net]} {
            port_label $net m1 {*}[tap_strip $net] $index
        } else {
            if {$name eq ""} { set name $net }
            port_label $net m2 {*}[track_box $name] $index
        }
        incr index
    }
}
