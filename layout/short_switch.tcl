# ==============================================================================
# short_switch.tcl    shorting gate to CM and its 5 V driver
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    paint $layer
}

proc tap {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
}

# tap ring of the given width outside an inner box
proc ring {diff contact x0 y0 x1 y1 width} {
    set a [expr {$x0 - $width}]
    set b [expr {$y0 - $width}]
    set c [expr {$x1 + $width}]
    set d [expr {$y1 + $width}]
    tap $diff $contact $a $b $c $y0
    tap $diff $contact $a $y1 $c $d
    tap $diff $contact $a $y0 $x0 $y1
    tap $diff $contact $x1 $y0 $c $y1
}

# metal 1 overlaps the cut along a vertical stub, or along a bar with "bar"
proc via1 {x y {along stub}} {
    lassign [expr {$along eq "bar" ? {0.16 0.13} : {0.13 0.16}}] ex ey
    rect m1   [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

# One cell per device, drawn by the kit without guard ring. Each placement
# puts the diffusion's lower left corner at x y and returns the strip
# positions, the diffusion's bottom and top and the gate contacts' centre.
proc device {name kind w l nf x y options} {
    load $name
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw [dict merge \
        [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0] $options]
    set diff [expr {$kind eq "nfet" ? "mvndiff" : "mvpdiff"}]
    lassign [measure $diff] dx0 dy0 dx1 dy1
    lassign [measure polycont] - py0 - py1
    load short_switch_draft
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

cellname rename (UNNAMED) short_switch_draft
load short_switch_draft

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------

# NMOS and PMOS side by side, each in its own tap ring. The pins A and B run
# as 2 um metal 2 buses across both devices, strapped to every strip.
set switch_n [device short_switch_n nfet 8  0.5 2 0.0 0.0  {topc 1 botc 0}]
set switch_p [device short_switch_p pfet 10 0.5 4 7.2 -1.0 {topc 1 botc 0}]

set bus {A {-2.0 4.8 11.0 6.8} B {-0.5 1.2 13.5 3.2}}
foreach device [list $switch_n $switch_p] nets {{A B A} {A B A B A}} {
    lassign $device strips - - gate_y
    foreach x $strips net $nets {
        lassign [dict get $bus $net] - y0 - y1
        rect m1   [expr {$x - 0.13}] [expr {$y0 + 0.09}] [expr {$x + 0.13}] [expr {$y1 - 0.09}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.15}] [expr {$x + 0.13}] [expr {$y1 - 0.15}]
    }
    # gate contacts joined in one bar
    rect m1 [expr {[lindex $strips 0] + 0.16}] [expr {$gate_y - 0.115}] \
        [expr {[lindex $strips end] - 0.16}] [expr {$gate_y + 0.115}]
}
dict for {net box} $bus {
    rect m2 {*}$box
}

# NMOS ring on AVSS, PMOS well and ring on AVDD
ring mvpsd mvpsc -1.0 -1.0 2.87 9.5 0.41
ring mvnsd mvnsc 6.2 -2.0 11.65 10.4 0.41
rect nwell 5.39 -2.81 12.46 11.21

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

# Two inverters, nmos below and pmos above a channel of metal 2 tracks. The
# gate contacts carry local interconnect only, and each terminal rises in
# metal 1 to the track of its net (as in latch.tcl).
set n_top    16.0
set p_bottom 20.6
set n_track  {GP 17.0 GN 17.5 EN 18.0}
set p_track  {GN 18.5 EN 19.0 GP 19.5}
set rail_y   {12.86 13.27}
set pins     {}

proc row_device {name kind w l nf x strips gate} {
    if {$kind eq "nfet"} {
        set result [device $name nfet $w $l $nf $x [expr {$::n_top - $w}] {topc 1 botc 0 viagate 0}]
        lassign $result xs bottom top gate_y
        set near $top
        set far  $bottom
    } else {
        set result [device $name pfet $w $l $nf $x $::p_bottom {topc 0 botc 1 viagate 0}]
        lassign $result xs bottom top gate_y
        set near $bottom
        set far  $top
    }
    foreach sx $xs net $strips {
        lappend ::pins [list $net $sx $near $far $kind strip]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2}]
        lappend ::pins [list $gate $gx $gate_y $gate_y $kind gate]
    }
}

row_device short_switch_m2 nfet 2   0.5 1 0.0 {GP AVSS}   EN
row_device short_switch_m4 nfet 0.5 20  1 1.9 {GN AVSS}   GP
row_device short_switch_m3 pfet 4   0.5 1 0.0 {GN AVDD}   GP
row_device short_switch_m1 pfet 0.5 20  1 1.9 {GP AVDD}   EN

# pmos well and its tap on AVDD, nmos rail on AVSS
set p_top    [expr {$p_bottom + 4.6}]
set well_top [expr {$p_top + 0.41 + 0.5}]
rect nwell -0.8 [expr {$p_bottom - 1.0}] 23.3 $well_top
tap mvnsd mvnsc -0.3 $p_top 22.8 [expr {$p_top + 0.41}]
tap mvpsd mvpsc -2.5 {*}[lindex $rail_y 0] 26.0 [lindex $rail_y 1]

set spans [dict create]
foreach pin $pins {
    lassign $pin net x near far kind what
    set up [expr {$kind eq "nfet" ? 1 : -1}]
    switch $net {
        AVSS {
            rect m1 [expr {$x - 0.115}] [lindex $rail_y 0] [expr {$x + 0.115}] [expr {$far + 0.1}]
            continue
        }
        AVDD {
            rect m1 [expr {$x - 0.115}] [expr {$far - 0.1}] [expr {$x + 0.115}] [expr {$p_top + 0.2}]
            continue
        }
    }
    set row [expr {$kind eq "nfet" ? "n" : "p"}]
    set y [dict get [set ${row}_track] $net]
    if {$what eq "gate"} {
        rect mcon [expr {$x - 0.085}] [expr {$near - 0.085}] [expr {$x + 0.085}] [expr {$near + 0.085}]
        set start [expr {$near - $up * 0.145}]
    } else {
        set start [expr {$near - $up * 0.1}]
    }
    set end [expr {$y + $up * 0.16}]
    rect m1 [expr {$x - 0.115}] [expr {min($start, $end)}] [expr {$x + 0.115}] [expr {max($start, $end)}]
    via1 $x $y
    dict lappend spans "$row $net" $x
}

# metal 3 drops onto a track, which is stretched to reach them
proc drop {row net x y} {
    set track [dict get [set ::${row}_track] $net]
    rect m3 [expr {$x - 0.2}] [expr {min($y, $track)}] [expr {$x + 0.2}] [expr {max($y, $track)}]
    via2 $x $track
    dict lappend ::spans "$row $net" $x
}

# n and p tracks of one net joined across the channel
foreach {net x} {EN 4.0 GN 5.0 GP 6.0} {
    drop n $net $x [dict get $p_track $net]
    drop p $net $x [dict get $n_track $net]
}

# ------------------------------------------------------------------------------
# Switch gates and hold capacitors
# ------------------------------------------------------------------------------

foreach device [list $switch_n $switch_p] net {GN GP} {
    lassign $device strips - - gate_y
    set x [expr {([lindex $strips 0] + [lindex $strips end]) / 2}]
    via1 $x $gate_y bar
    via2 $x $gate_y
    drop n $net $x $gate_y
}

# C1 on GN and C2 on GP, top plates to the p tracks and bottom plates to the
# ring above them
load short_switch_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
load short_switch_draft
set cap_y 32.7
foreach x {6.5 19.5} net {GN GP} {
    box values 0 0 0 0
    getcell short_switch_cap child 0 0 parent ${x}um ${cap_y}um
    set tx [expr {$x - 4.2}]
    rect m4 [expr {$tx - 0.3}] [expr {$cap_y - 7.0}] [expr {$tx + 0.3}] [expr {$cap_y - 4.7}]
    via3 $tx [expr {$cap_y - 6.7}]
    drop p $net $tx [expr {$cap_y - 6.7}]
    rect m3 [expr {$x - 0.5}] [expr {$cap_y + 5.0}] [expr {$x + 0.5}] 39.2
    via2 $x 39.2
    via1 $x 39.2
}

dict for {key xs} $spans {
    lassign $key row net
    set y [dict get [set ${row}_track] $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Outer ring and supply straps
# ------------------------------------------------------------------------------

ring mvpsd mvpsc -2.5 -4.5 26.0 39.0 0.41

# switch ring to the outer ring, switch well ring up to the driver well tap
rect m1 -2.5 -0.6 -1.41 -0.2
via1 11.0 10.6
via2 11.0 10.6
rect m3 10.8 10.6 11.2 [expr {$p_top + 0.2}]
via2 11.0 [expr {$p_top + 0.2}]
via1 11.0 [expr {$p_top + 0.2}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port_label AVDD m1 -0.3 $p_top 22.8 [expr {$p_top + 0.41}] 1
port_label AVSS m1 -2.91 -4.91 26.41 -4.5 2
set en_y [dict get $n_track EN]
port_label EN   m2 3.75 [expr {$en_y - 0.16}] 4.25 [expr {$en_y + 0.16}] 3
port_label A    m2 -2.0 4.8 -1.0 6.8 4
port_label B    m2 12.5 1.2 13.5 3.2 5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

flatten short_switch
load short_switch
gds write build/layout/short_switch.gds
save build/layout/short_switch.mag
quit -noprompt
