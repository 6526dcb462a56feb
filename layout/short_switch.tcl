# ==============================================================================
# short_switch.tcl    shorting gate to CM and its 5 V driver
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/channel_rows.tcl
begin_leaf short_switch

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------

# NMOS and PMOS side by side, each in its own tap ring. The pins A and B run
# as 2 um metal 2 buses across both devices, strapped to every strip.
set switch_n [device_at short_switch_n nfet 8  0.5 2 0.0 0.0  {topc 1 botc 0}]
set switch_p [device_at short_switch_p pfet 10 0.5 4 7.2 -1.0 {topc 1 botc 0}]

set bus {A {-2.0 4.8 11.0 6.8} B {-0.5 1.2 13.5 3.2}}
foreach device [list $switch_n $switch_p] nets {{A B A} {A B A B A}} {
    lassign $device strips - - gate_y
    foreach x $strips net $nets {
        lassign [dict get $bus $net] - y0 - y1
        bus_strap $x $y0 $y1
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

row_device short_switch_m2 nfet 2   0.5 1 0.0 {GP AVSS}   EN
row_device short_switch_m4 nfet 0.5 20  1 1.9 {GN AVSS}   GP
row_device short_switch_m3 pfet 4   0.5 1 0.0 {GN AVDD}   GP
row_device short_switch_m1 pfet 0.5 20  1 1.9 {GP AVDD}   EN

# pmos well and its tap on AVDD, nmos rail on AVSS
set p_top [expr {$p_bottom + 4.6}]
row_supplies 22.8 -2.5 26.0

pin_stubs

# n and p tracks of one net joined across the channel
cross_channel {EN 4.0 GN 5.0 GP 6.0}

# ------------------------------------------------------------------------------
# Switch gates and hold capacitors
# ------------------------------------------------------------------------------

foreach device [list $switch_n $switch_p] net {GN GP} {
    lassign $device strips - - gate_y
    set x [expr {([lindex $strips 0] + [lindex $strips end]) / 2}]
    rise n $net $x $gate_y bar
}

# C1 on GN and C2 on GP, top plates to the p tracks and bottom plates to the
# ring above them
kit_cell short_switch_cap cap_mim_m3_1 {w 10 l 10}
set cap_y 32.7
foreach x {6.5 19.5} net {GN GP} {
    box values 0 0 0 0
    getcell short_switch_cap child 0 0 parent ${x}um ${cap_y}um
    set tx [expr {$x - 4.2}]
    rect m4 [expr {$tx - 0.3}] [expr {$cap_y - 7.0}] [expr {$tx + 0.3}] [expr {$cap_y - 4.7}]
    via3_wide $tx [expr {$cap_y - 6.7}]
    drop p $net $tx [expr {$cap_y - 6.7}]
    rect m3 [expr {$x - 0.5}] [expr {$cap_y + 5.0}] [expr {$x + 0.5}] 39.2
    via2_pads $x 39.2
    via1_pads $x 39.2
}

draw_tracks

# ------------------------------------------------------------------------------
# Outer ring and supply straps
# ------------------------------------------------------------------------------

ring mvpsd mvpsc -2.5 -4.5 26.0 39.0 0.41

# switch ring to the outer ring, switch well ring up to the driver well tap
rect m1 -2.5 -0.6 -1.41 -0.2
via1_pads 11.0 10.6
via2_pads 11.0 10.6
rect m3 10.8 10.6 11.2 [expr {$p_top + 0.2}]
via2_pads 11.0 [expr {$p_top + 0.2}]
via1_pads 11.0 [expr {$p_top + 0.2}]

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

write_leaf
