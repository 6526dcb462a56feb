# ==============================================================================
# cm_buffer.tcl    CM line buffer, two-stage Miller, and its divider
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/channel_rows.tcl
begin_leaf cm_buffer

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Divider below, then the nmos row, a channel of metal 2 tracks and the pmos
# row. The Miller capacitor stands right of the output stage.
set ring_box {-1.5 -9.0 216.8 43.2}
set rail_y   {8.0 8.41}
set n_top    19.2
set p_bottom 29.8
set p_top    41.4

# metal 2 tracks from the nmos row up, 0.5 um apart
set n_track  {}
set p_track  {}
set y 20.2
foreach net {PD ICM TAIL X4 X5 INP INN VCAS OUT EN ENB G2 MIR} {
    lappend n_track $net $y
    set y [expr {$y + 0.5}]
}
foreach net {EN ENB G2 MIR DIVT} {
    lappend p_track $net $y
    set y [expr {$y + 0.5}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# input pair ABBA in one diffusion, A = M4 on INP, B = M5 on INN, with an
# end dummy on X4 at each side
row_device cm_buffer_m13  nfet 3    0.5 1 0.0   {ENB AVSS}  EN
row_device cm_buffer_m15  nfet 3    0.5 1 2.0   {ICM AVSS}  ENB
row_device cm_buffer_m17  nfet 0.42 20  1 4.0   {PD AVSS}   ENB
row_device cm_buffer_m16  nfet 0.42 20  1 25.5  {OUT PD}    ENB
row_device cm_buffer_m2   nfet 4    4   1 47.0  {ICM AVSS}  ICM
row_device cm_buffer_m3   nfet 4    4   2 52.5  {AVSS TAIL AVSS} ICM
row_device cm_buffer_m6   nfet 10   0.5 2 62.5  {X4 G2 X4}  VCAS
row_device cm_buffer_pair nfet 1    10  6 65.5  {X4 X4 TAIL X5 TAIL X4 X4} \
    {X4 INP INN INN INP X4}
row_device cm_buffer_m7   nfet 10   0.5 2 128.5 {X5 MIR X5} VCAS
row_device cm_buffer_m11  nfet 4    4   3 131.5 {OUT AVSS OUT AVSS} ICM

row_device cm_buffer_m12  pfet 1    0.5 1 0.0   {ENB AVDD}  EN
row_device cm_buffer_m14  pfet 2    0.5 1 2.0   {G2 AVDD}   EN
row_device cm_buffer_m1   pfet 4    0.5 1 4.0   {DIVT AVDD} ENB
row_device cm_buffer_m9   pfet 11   0.5 3 88.0  {AVDD MIR AVDD MIR} MIR
row_device cm_buffer_m8   pfet 11   0.5 3 92.0  {AVDD G2 AVDD G2}   MIR
set output [row_device cm_buffer_m10 pfet 10 0.5 10 136.0 \
    {AVDD - AVDD - AVDD - AVDD - AVDD - AVDD} G2]

# pmos well and its tap on AVDD, nmos rail on AVSS
row_supplies 144.5 [lindex $ring_box 0] [lindex $ring_box 2]

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------

pin_stubs

# n and p tracks of one net joined across the channel
cross_channel {EN 10.0 ENB 11.0 G2 70.0 MIR 72.0}

# ------------------------------------------------------------------------------
# Output stage and Miller capacitor
# ------------------------------------------------------------------------------

# The 300 uA of a pulse leaves M10 on a 2 um metal 2 bus strapped to every
# drain strip, which carries the OUT port.
set bus_y0 [expr {$p_bottom + 4.0}]
set bus_y1 [expr {$p_bottom + 6.0}]
foreach x [lrange [lindex $output 0] 1 end-1] net {OUT - OUT - OUT - OUT - OUT} {
    if {$net eq "-"} { continue }
    bus_strap $x $bus_y0 $bus_y1
}

# C1 top plate on OUT, bottom plate on X4. The X4 track meets the plate's
# metal 3 in its margin beyond the capacitor, where a via may stand. OUT
# reaches the top plate through a via 3 that keeps 1.2 um from the bottom
# plate.
kit_cell cm_buffer_cap cap_mim_m3_1 {w 30 l 25}
set cap_x 164.5
set cap_y 25.0
box values 0 0 0 0
getcell cm_buffer_cap child 0 0 parent ${cap_x}um ${cap_y}um

set out_x  [expr {$cap_x - 17.7}]
set out_y  [expr {($bus_y0 + $bus_y1) / 2}]
rect m2 135.5 $bus_y0 [expr {$out_x + 0.3}] $bus_y1
rect m4 [expr {$out_x - 0.3}] [expr {$out_y - 0.3}] [expr {$cap_x - 15.0}] [expr {$out_y + 0.3}]
via3_wide $out_x $out_y
via2_pads $out_x $out_y
drop n OUT $out_x $out_y 0.8
drop n X4 [expr {$cap_x + 15.1}] [dict get $n_track X4]

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

# Twelve units side by side, turned to run along the cell. Rows 0 and 11 are
# the dummies, with both heads on AVSS. Rows 1 to 10 are R1 to R10 in series,
# joined at alternate ends.
set res_x  107.65
set res_y  -0.5
set length 211.2
set pitch  1.17
kit_cell cm_buffer_divider res_high_po_0p69 [list w 0.69 l $length nx 12 guard 0]
box values 0 0 0 0
getcell cm_buffer_divider 90 child 0 0 parent ${res_x}um ${res_y}um

# head of one row at the left (-1) or right (1) end
proc head {row side} {
    set y [expr {$::res_y + ($row - 5.5) * $::pitch}]
    set inner [expr {$::length / 2 - 0.055}]
    set outer [expr {$::length / 2 + 2.05}]
    if {$side < 0} {
        return [list [expr {$::res_x - $outer}] [expr {$y - 0.295}] [expr {$::res_x - $inner}] [expr {$y + 0.295}]]
    }
    return [list [expr {$::res_x + $inner}] [expr {$y - 0.295}] [expr {$::res_x + $outer}] [expr {$y + 0.295}]]
}

proc join_heads {side first last} {
    lassign [head $first $side] x0 y0 x1 -
    lassign [head $last $side] - - - y1
    rect m1 $x0 $y0 $x1 $y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# series joints, D0 to D8 with VCAS and INP among them
foreach {side first} {1 1  -1 2  1 3  -1 4  1 5  -1 6  1 7  -1 8  1 9} {
    set joint($first) [join_heads $side $first [expr {$first + 1}]]
}
set divider_top [join_heads -1 1 1]

# dummies and the AVSS end of R10 to the ring
lassign $ring_box ring_x0 - ring_x1 -
foreach {side first last} {-1 0 0  1 0 0  -1 10 11  1 11 11} {
    lassign [head $first $side] x0 y0 x1 -
    lassign [head $last $side] - - - y1
    if {$side < 0} {
        rect m1 $ring_x0 $y0 $x1 $y1
    } else {
        rect m1 $x0 $y0 $ring_x1 $y1
    }
}

# taps up to their tracks
rise p DIVT 0.6   [lindex $divider_top 1]
rise n VCAS 1.5   [lindex $joint(4) 1]
rise n INP  214.0 [lindex $joint(5) 1]

draw_tracks

# ------------------------------------------------------------------------------
# Guard ring and ports
# ------------------------------------------------------------------------------

ring mvpsd mvpsc {*}$ring_box 0.41

proc track_label {net index} {
    set y [dict get $::n_track $net]
    set xs [lsort -real [dict get $::spans "n $net"]]
    set x [lindex $xs 0]
    port_label $net m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}] $index
}

port_label AVDD m1 -0.3 $p_top 144.5 [expr {$p_top + 0.41}] 1
lassign $ring_box x0 y0 x1 -
port_label AVSS m1 [expr {$x0 - 0.41}] [expr {$y0 - 0.41}] [expr {$x1 + 0.41}] $y0 2
track_label EN  3
track_label ICM 4
track_label INN 5
port_label OUT  m2 140.0 $bus_y0 142.0 $bus_y1 6

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
