# ==============================================================================
# window_comparator.tcl    ladder, preamplifiers and latches, wired
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/assembly.tcl

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# Read-only leaves are copied into the output unchanged, so the assembly holds
# exactly the GDS that sign-off judged.
gds readonly true
foreach cell {ladder preamp latch} {
    gds read build/layout/$cell.gds
    outline $cell
}

foreach port {INP INN REFP REFN OUTP OUTN ITAIL} {
    set preamp_port($port) [label_at preamp $port]
}
foreach port {VT CM} {
    set ladder_port($port) [label_at ladder $port]
}
set latch_input_y [lindex [label_at latch INP] 1]

# Points of the leaves that carry no label, from their scripts (leaf um)
set preamp_ring_bottom  0.585              ;# guard ring, metal 1 0.6 wide
set preamp_ring_top     83.515
set preamp_load_ring    {140.925 66.0}     ;# right side of the load's n-well ring
set preamp_avss_drops   {10 40 70 110 140} ;# along the lower ring side
set ladder_ring_top     13.135             ;# the side that faces the channel once turned
set latch_ring_bottom   -4.935
set latch_tap_y         16.225             ;# AVDD and DVDD tap strips
set latch_dvdd_x        -15.62
set latch_out           {-14.8 3.75}       ;# OUT jumper, metal 3
set latch_clk           {15.2 6.5}         ;# CLK jumper, metal 3
set latch_lane          1.7                ;# INP- and INN+ reachable in metal 3 from below
set latch_lowest_m3     0.8

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Cells sit 2 um apart, the spacing of 5 V n-wells (nwell.8). This also clears
# thick oxide to thick oxide and to n-well (hvi.2a, hvi.5) and keeps the
# ladder's thin-oxide taps out of the neighbours' thick-oxide marker.
set gap     2.0
set channel 7.0

load window_comparator

lassign [dict get $outlines preamp] preamp_x0 preamp_y0 preamp_x1 preamp_y1
lassign [dict get $outlines ladder] ladder_x0 - ladder_x1 -
lassign [dict get $outlines latch]  latch_x0  - latch_x1  -
set ladder_left [expr {$preamp_x1 - $preamp_x0 + $gap}]
set low_left    [expr {$ladder_left + $ladder_x1 - $ladder_x0 + $gap}]
set latch_row   [expr {$channel + $preamp_y1 - $preamp_y0 + $gap}]

# Preamplifiers mirrored about the ladder, which is turned upside down so that
# its VT and CM ports face the input channel.
place preamp xpre_high 0            $channel
place ladder xladder   $ladder_left $channel v
place preamp xpre_low  $low_left    $channel h

# The latch is drawn mirrored about x = 0, which is put on its preamplifier's
# output axis.
set output_x    [expr {([lindex $preamp_port(OUTP) 0] + [lindex $preamp_port(OUTN) 0]) / 2}]
set output_half [expr {abs([lindex $preamp_port(OUTN) 0] - $output_x)}]
set high_axis   [expr {$output_x - $preamp_x0}]
set low_axis    [expr {$low_left + $preamp_x1 - $output_x}]
place latch xlatch_high [expr {$high_axis + $latch_x0}] $latch_row
place latch xlatch_low  [expr {$low_axis - $latch_x1}]  $latch_row h

lassign [extent] - - width row_top
set centre [lindex [at xladder 0 0] 0]

# ------------------------------------------------------------------------------
# Track plan
# ------------------------------------------------------------------------------

# input channel, metal 2 along and metal 3 across
set track_y [dict create ILAD 5.6 E1 4.4 E2 3.2 CM 2.0]
set track_width  0.6
set column_width 0.6
set tail_via_y   [expr {$channel - 0.5}]
set input_ports  [dict create E1 [expr {$centre - 9.6}] E2 [expr {$centre + 9.6}]]

# above the latches, metal 3 along and metal 4 across
set strobe_y     [expr {$row_top + 0.8}]
set dvdd_y       [expr {$row_top + 2.0}]
set avdd_y0      [expr {$row_top + 3.0}]
set height       [expr {$row_top + 5.0}]
set avdd_y       [expr {($avdd_y0 + $height) / 2}]
set riser_width  0.46
set strobe_port  [expr {$centre - 1.5}]
set dvdd_port    [expr {$centre + 1.5}]

# output pairs, from the preamplifier's axis
set lane_width   0.4
set shield_x     2.6
set jog_rise     0.6

# ------------------------------------------------------------------------------
# Input channel
# ------------------------------------------------------------------------------

set reach [dict create]

foreach {preamp map} {
    xpre_high {REFP ILAD INP E1 INN E2 REFN CM}
    xpre_low  {REFP ILAD INP E2 INN E1 REFN CM}
} {
    foreach {port net} $map {
        lassign [at $preamp {*}$preamp_port($port)] x
        set y [dict get $track_y $net]
        vstrap m3 $x $y $channel $column_width
        via2 $x $y
        dict lappend reach $net $x
    }
}

# ILAD and CM leave the ladder's heads straight down to the edge
foreach {port net} {VT ILAD CM CM} {
    lassign [at xladder {*}$ladder_port($port)] x y
    stack $x $y
    vstrap m3 $x 0 $y $column_width
    via2 $x [dict get $track_y $net]
    dict lappend reach $net $x
    dict set input_ports $net $x
}

dict for {net x} [dict filter $input_ports key E*] {
    vstrap m3 $x 0 [dict get $track_y $net] $column_width
    via2 $x [dict get $track_y $net]
    dict lappend reach $net $x
}

dict for {net xs} $reach {
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $column_width / 2}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $column_width / 2}]
    hstrap m2 $x0 $x1 [dict get $track_y $net] $track_width
}

# tail currents, under their preamplifier
foreach {preamp net} {xpre_high ITAIL1 xpre_low ITAIL2} {
    lassign [at $preamp {*}$preamp_port(ITAIL)] x
    vstrap m2 $x $tail_via_y [expr {$channel + 0.6}] 0.32
    via2_pads $x $tail_via_y
    vstrap m3 $x 0 $tail_via_y $column_width
    dict set input_ports $net $x
}

# ------------------------------------------------------------------------------
# Output pairs
# ------------------------------------------------------------------------------

# Each output rises from the preamplifier's edge, steps out to the lane that
# reaches the latch's input track from below and climbs to it. Both halves
# are mirror images about the axis, between AVSS shields that join the
# preamplifier's ring to the latch's. The shields stop short of the latch's
# lowest metal 3.
set pair_length 0
foreach {preamp latch} {xpre_high xlatch_high xpre_low xlatch_low} {
    lassign [at $latch 0 0] axis
    set edge     [lindex [at $preamp 0 $preamp_y1] 1]
    set input    [lindex [at $latch 0 $latch_input_y] 1]
    set jog      [expr {$edge + $jog_rise}]
    set ring     [lindex [at $preamp 0 $preamp_ring_top] 1]
    set bottom   [lindex [at $latch 0 $latch_ring_bottom] 1]
    set stop     [lindex [at $latch 0 [expr {$latch_lowest_m3 - 0.3}]] 1]
    foreach side {-1 1} {
        set column [expr {$axis + $side * $output_half}]
        set lane   [expr {$axis + $side * $latch_lane}]
        vstrap m3 $column [expr {$edge - 0.6}] [expr {$jog + 0.3}] $column_width
        rect m3 [expr {$column - $side * $column_width / 2}] [expr {$jog - 0.3}] \
            [expr {$lane + $side * $lane_width / 2}] [expr {$jog + 0.3}]
        vstrap m3 $lane [expr {$jog - 0.3}] $input $lane_width
        via2 $lane $input

        set shield [expr {$axis + $side * $shield_x}]
        stack $shield $ring
        stack $shield $bottom
        vstrap m3 $shield [expr {$ring - 0.2}] $stop $lane_width
    }
    set pair_length [expr {$jog - $edge + $latch_lane - $output_half + $input - $jog}]
    set shield_length [expr {$stop - $ring + 0.2}]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# AVSS on a metal 4 strip under the input channel, reaching up over the
# preamplifiers' and the ladder's rings
set avss_top [lindex [at xpre_high 0 [expr {$preamp_ring_bottom + 0.3}]] 1]
rect m4 0 0 $width $avss_top
foreach preamp {xpre_high xpre_low} {
    foreach x $preamp_avss_drops {
        drop {*}[at $preamp $x $preamp_ring_bottom]
    }
}
drop {*}[at xladder 0 $ladder_ring_top]

# AVDD on a metal 3 strip along the top edge, dropped in metal 4 to each
# latch's tap strip and each preamplifier's load ring
rect m3 0 $avdd_y0 $width $height
set avdd_taps [list {*}[at xlatch_high 0 $latch_tap_y] {*}[at xlatch_low 0 $latch_tap_y] \
    {*}[at xpre_high {*}$preamp_load_ring] {*}[at xpre_low {*}$preamp_load_ring]]
foreach {x y} $avdd_taps {
    drop $x $y
    vstrap m4 $x $y $avdd_y $riser_width
    via3 $x $avdd_y
}

# DVDD from both latches' tap strips in metal 3 to one track
set dvdd_xs {}
foreach latch {xlatch_high xlatch_low} {
    lassign [at $latch $latch_dvdd_x $latch_tap_y] x y
    stack $x $y
    vstrap m3 $x [expr {$y - 0.2}] [expr {$dvdd_y + 0.4}] 0.4
    lappend dvdd_xs $x
}
hstrap m3 [expr {[lindex $dvdd_xs 0] - 0.2}] [expr {[lindex $dvdd_xs 1] + 0.2}] $dvdd_y 0.8
via3 $dvdd_port $dvdd_y
vstrap m4 $dvdd_port $dvdd_y $height $riser_width

# ------------------------------------------------------------------------------
# Strobe and decisions
# ------------------------------------------------------------------------------

# STROBE stays on the latches' far side from their outputs' lanes and above
# them, away from the pairs.
set strobe_xs {}
foreach latch {xlatch_high xlatch_low} {
    lassign [at $latch {*}$latch_clk] x y
    via3 $x $y
    vstrap m4 $x $y $strobe_y $riser_width
    via3 $x $strobe_y
    lappend strobe_xs $x
}
hstrap m3 [expr {[lindex $strobe_xs 0] - 0.23}] [expr {[lindex $strobe_xs 1] + 0.23}] $strobe_y 0.4
via3 $strobe_port $strobe_y
vstrap m4 $strobe_port $strobe_y $height $riser_width

set output_ports [dict create]
foreach {latch net} {xlatch_high ABOVE xlatch_low BELOW} {
    lassign [at $latch {*}$latch_out] x y
    via3 $x $y
    vstrap m4 $x $y $height $riser_width
    dict set output_ports $net $x
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# in the order of the subcircuit: supplies along the edges, inputs on metal 3
# at the bottom edge, logic on metal 4 at the top edge
set half [expr {$riser_width / 2}]
port_label AVDD m3 0 $avdd_y0 $width $height 1
port_label AVSS m4 0 0 $width 1.0 2
port_label DVDD m4 [expr {$dvdd_port - $half}] [expr {$height - 0.6}] \
    [expr {$dvdd_port + $half}] $height 3
set index 4
foreach net {E1 E2 CM ILAD ITAIL1 ITAIL2} {
    set x [dict get $input_ports $net]
    port_label $net m3 [expr {$x - $column_width / 2}] 0 [expr {$x + $column_width / 2}] 0.6 $index
    incr index
}
foreach {net x} [list STROBE $strobe_port {*}$output_ports] {
    port_label $net m4 [expr {$x - $half}] [expr {$height - 0.6}] [expr {$x + $half}] $height $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write build/layout/window_comparator.gds

puts [format "window_comparator width  %8.3f um" $width]
puts [format "window_comparator height %8.3f um" $height]
puts [format "window_comparator area   %8.1f um2" [expr {$width * $height}]]
puts [format "window_comparator output pair %.2f um each, shields %.2f um" $pair_length $shield_length]
quit -noprompt
