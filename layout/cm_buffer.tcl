# ==============================================================================
# cm_buffer.tcl    CM line buffer, two-stage Miller, and its divider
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

proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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
    load cm_buffer_draft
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

cellname rename (UNNAMED) cm_buffer_draft
load cm_buffer_draft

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

# Each terminal rises in metal 1 to the track of its net, gate contacts
# carrying local interconnect only (as in latch.tcl). A strip named "-" is
# left to its own wiring.
set pins {}

proc row_device {name kind w l nf x strips gates} {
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
set well_top [expr {$p_top + 0.41 + 0.5}]
rect nwell -0.8 [expr {$p_bottom - 1.0}] 145.0 $well_top
tap mvnsd mvnsc -0.3 $p_top 144.5 [expr {$p_top + 0.41}]
tap mvpsd mvpsc [lindex $ring_box 0] {*}[lindex $rail_y 0] [lindex $ring_box 2] [lindex $rail_y 1]

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------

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
proc drop {row net x y {width 0.4}} {
    set track [dict get [set ::${row}_track] $net]
    set half [expr {$width / 2}]
    rect m3 [expr {$x - $half}] [expr {min($y, $track)}] [expr {$x + $half}] [expr {max($y, $track)}]
    via2 $x $track
    dict lappend ::spans "$row $net" $x
}

# n and p tracks of one net joined across the channel
foreach {net x} {EN 10.0 ENB 11.0 G2 70.0 MIR 72.0} {
    drop n $net $x [dict get $p_track $net]
    drop p $net $x [dict get $n_track $net]
}

# ------------------------------------------------------------------------------
# Output stage and Miller capacitor
# ------------------------------------------------------------------------------

# The 300 uA of a pulse leaves M10 on a 2 um metal 2 bus strapped to every
# drain strip, which carries the OUT port.
set bus_y0 [expr {$p_bottom + 4.0}]
set bus_y1 [expr {$p_bottom + 6.0}]
foreach x [lrange [lindex $output 0] 1 end-1] net {OUT - OUT - OUT - OUT - OUT} {
    if {$net eq "-"} { continue }
    rect m1   [expr {$x - 0.13}] [expr {$bus_y0 + 0.09}] [expr {$x + 0.13}] [expr {$bus_y1 - 0.09}]
    rect via1 [expr {$x - 0.13}] [expr {$bus_y0 + 0.15}] [expr {$x + 0.13}] [expr {$bus_y1 - 0.15}]
}

# C1 top plate on OUT, bottom plate on X4. The X4 track meets the plate's
# metal 3 in its margin beyond the capacitor, where a via may stand. OUT
# reaches the top plate through a via 3 that keeps 1.2 um from the bottom
# plate.
load cm_buffer_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 25}]
load cm_buffer_draft
set cap_x 164.5
set cap_y 25.0
box values 0 0 0 0
getcell cm_buffer_cap child 0 0 parent ${cap_x}um ${cap_y}um

set out_x  [expr {$cap_x - 17.7}]
set out_y  [expr {($bus_y0 + $bus_y1) / 2}]
rect m2 135.5 $bus_y0 [expr {$out_x + 0.3}] $bus_y1
rect m4 [expr {$out_x - 0.3}] [expr {$out_y - 0.3}] [expr {$cap_x - 15.0}] [expr {$out_y + 0.3}]
via3 $out_x $out_y
via2 $out_x $out_y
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
load cm_buffer_divider
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    [list w 0.69 l $length nx 12 guard 0]]
load cm_buffer_draft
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
proc rise {row net x y} {
    via1 $x $y
    via2 $x $y
    drop $row $net $x $y
}
rise p DIVT 0.6   [lindex $divider_top 1]
rise n VCAS 1.5   [lindex $joint(4) 1]
rise n INP  214.0 [lindex $joint(5) 1]

dict for {key xs} $spans {
    lassign $key row net
    set y [dict get [set ${row}_track] $net]
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.16}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.16}]

    # neighbouring vias of one net closer than the metal 1 spacing are merged
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.7} {
            rect m1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
        }
    }
}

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

flatten cm_buffer
load cm_buffer
gds write build/layout/cm_buffer.gds
save build/layout/cm_buffer.mag
quit -noprompt
