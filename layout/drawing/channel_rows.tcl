# ==============================================================================
# channel_rows.tcl    device rows stubbed onto a channel of tracks
# ==============================================================================

# Sourced after primitives.tcl. Devices are drawn into the draft cell that
# begin_leaf opened. The nmos row ends at n_top and its pmos row starts at
# p_bottom, with the metal 2 tracks between them given as n_track and p_track
# (net, then y). Stubs also need rail_y, the nmos rail, and p_top, the pmos
# well tap.
set pins  {}
set spans [dict create]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One cell per device, drawn by the kit without guard ring. Each placement
# puts the diffusion's lower left corner at x y and returns the strip
# positions, the diffusion's bottom and top and the gate contacts' centre.
proc device_at {name kind w l nf x y options} {
    load $name
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw [dict merge \
        [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0] $options]
    set diff [expr {$kind eq "nfet" ? "mvndiff" : "mvpdiff"}]
    lassign [measure $diff] dx0 dy0 dx1 dy1
    lassign [measure polycont] - py0 - py1
    load ${::leaf}_draft
    set dx [expr {$x - $dx0}]
    set dy [expr {$y - $dy0}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + 0.145 + $i * ($l + 0.29)}]
    }
    return [list $strips $y [expr {$y + $dy1 - $dy0}] [expr {($py0 + $py1) / 2 + $dy}]]
}

# Device in the nmos or pmos row, its gate contacts facing the channel and
# carrying local interconnect only. Gates are one net, or one per finger. A
# strip named "-" is left to the leaf's own wiring.
proc row_device {name kind w l nf x strips gates} {
    if {$kind eq "nfet"} {
        set result [device_at $name nfet $w $l $nf $x [expr {$::n_top - $w}] {topc 1 botc 0 viagate 0}]
        lassign $result xs bottom top gate_y
        set near $top
        set far  $bottom
    } else {
        set result [device_at $name pfet $w $l $nf $x $::p_bottom {topc 0 botc 1 viagate 0}]
        lassign $result xs bottom top gate_y
        set near $bottom
        set far  $top
    }
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }
    foreach sx $xs net $strips {
        if {$net ne "-"} { lappend ::pins [list $net $sx $near $far $kind strip] }
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2}]
        lappend ::pins [list [lindex $gates $i] $gx $gate_y $gate_y $kind gate]
    }
    return $result
}

# nwell and tap of the pmos row, and the nmos rail
proc row_supplies {tap_right rail_left rail_right} {
    set well_top [expr {$::p_top + 0.41 + 0.5}]
    rect nwell -0.8 [expr {$::p_bottom - 1.0}] [expr {$tap_right + 0.5}] $well_top
    tap mvnsd mvnsc -0.3 $::p_top $tap_right [expr {$::p_top + 0.41}]
    tap mvpsd mvpsc $rail_left {*}[lindex $::rail_y 0] $rail_right [lindex $::rail_y 1]
}

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------

# Each pin rises in metal 1 to the track of its net, or to its supply
proc pin_stubs {} {
    foreach pin $::pins {
        lassign $pin net x near far kind what
        set up [expr {$kind eq "nfet" ? 1 : -1}]
        switch $net {
            AVSS {
                stub $x [lindex $::rail_y 0] [expr {$far + 0.1}]
                continue
            }
            AVDD {
                stub $x [expr {$far - 0.1}] [expr {$::p_top + 0.2}]
                continue
            }
        }
        set row [expr {$kind eq "nfet" ? "n" : "p"}]
        set y [dict get [set ::${row}_track] $net]
        if {$what eq "gate"} {
            square mcon $x $near 0.17
            set start [expr {$near - $up * 0.145}]
        } else {
            set start [expr {$near - $up * 0.1}]
        }
        stub $x $start [expr {$y + $up * 0.16}]
        via1_pads $x $y
        dict lappend ::spans "$row $net" $x
    }
}

# metal 3 drops onto a track, which is stretched to reach them
proc drop {row net x y {width 0.4}} {
    set track [dict get [set ::${row}_track] $net]
    set half [expr {$width / 2}]
    rect m3 [expr {$x - $half}] $y [expr {$x + $half}] $track
    via2_pads $x $track
    dict lappend ::spans "$row $net" $x
}

# n and p tracks of one net joined across the channel at x
proc cross_channel {crossings} {
    foreach {net x} $crossings {
        drop n $net $x [dict get $::p_track $net]
        drop p $net $x [dict get $::n_track $net]
    }
}

# a metal 1 point up to a track
proc rise {row net x y {along stub}} {
    via1_pads $x $y $along
    via2_pads $x $y
    drop $row $net $x $y
}

# Tracks in metal 2 over the span of their vias. Neighbouring vias of one net
# closer than the metal 1 spacing are merged.
proc draw_tracks {} {
    dict for {key xs} $::spans {
        lassign $key row net
        set y [dict get [set ::${row}_track] $net]
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.7} {
                rect m1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
            }
        }
    }
}

# drain or source strip strapped by a long via 1 to a metal 2 bus
proc bus_strap {x y0 y1} {
    rect m1   [expr {$x - 0.13}] [expr {$y0 + 0.09}] [expr {$x + 0.13}] [expr {$y1 - 0.09}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.15}] [expr {$x + 0.13}] [expr {$y1 - 0.15}]
}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# cell of one kit device, such as cap_mim_m3_1, drawn with some parameters
proc kit_cell {name device params} {
    load $name
    sky130::sky130_fd_pr__${device}_draw [dict merge \
        [sky130::sky130_fd_pr__${device}_defaults] $params]
    load ${::leaf}_draft
}
