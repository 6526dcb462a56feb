# ==============================================================================
# perigee_analog.tcl    analog top of perigee-balance, placed and strapped
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/assembly.tcl
source layout/drawing/access.tcl

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# Read-only leaves are copied into the output unchanged, so the top holds
# exactly the GDS that sign-off judged.
gds readonly true
foreach cell {bias_amp bias_core discharge short_switch cm_buffer level_shifter \
              dvdd_guard window_comparator} {
    gds read build/layout/$cell.gds
    outline $cell
}

proc size {cell} {
    lassign [dict get $::outlines $cell] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Three rows about two channels. The sink and the bias core face the lower
# channel from below and the comparator, its shorting gates and the CM buffer
# from above, so E1, E2 and CM stay in one place. The shifters face the upper
# channel from above and the bias amplifier and the guard from below; it also
# takes the comparator's decisions and strobe and leads the logic to the
# right edge.
set gap       2.0     ;# between outlines, the 5 V n-well spacing (nwell.8)
set ring      3.0     ;# width of each supply ring
set ring_gap  1.0
set inset     10.0    ;# edge to the cells
set sink_gap  4.0     ;# bias core to sink, room for E1's pin strap
set margin    3.0     ;# outline to the first track of a channel
set pitch     0.8     ;# narrow tracks and corridor trunks
set narrow    0.4
set wide      2.0

lassign [size bias_core]         core_w   core_h
lassign [size discharge]         sink_w   sink_h
lassign [size window_comparator] win_w    win_h
lassign [size cm_buffer]         cmbuf_w  cmbuf_h
lassign [size short_switch]      tg_w     tg_h
lassign [size bias_amp]          amp_w    amp_h
lassign [size dvdd_guard]        guard_w  guard_h
lassign [size level_shifter]     shift_w  shift_h

# Nets that run between the channels, in corridors at the ends of the middle
# row: the bias and the left side's commands on the left, the sink's and the
# right gate's commands on the right. Of the 5 V commands only EN_H, which
# moves at wake and sleep alone, runs under the comparator, on the lower
# channel's far side.
set left_trunks  {VS VG VBP EN_H CMP_EN_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H TG1_H}
set right_trunks {TG2_H SK1_H SK2_H}

# ------------------------------------------------------------------------------
# Track plans
# ------------------------------------------------------------------------------

# From each channel's lower edge: key (net, or net:n for a second track of
# one net), width and space below. The logic ports at the right edge keep
# 2 um apart, EN uppermost; 5 V edges stay on the far side from the
# comparator.
set lower_plan {}
foreach {key width} {AVSS:1 2.0 AVDD:1 2.0} { lappend lower_plan $key $width 0.8 }
foreach net {SK1_H SK2_H TG2_H TG1_H EN_H CMP_EN_H TRIM0_H TRIM1_H TRIM2_H TRIM3_H
             IDIS IOS VS VG VBP ICM ITAIL1 ITAIL2 ILAD} {
    lappend lower_plan $net $narrow [expr {$pitch - $narrow}]
}
foreach {key width} {E1 2.0 E2 2.0 CM 2.0 AVDD:2 2.0 AVSS:2 2.0} { lappend lower_plan $key $width 0.8 }

set upper_plan {AVSS:3 2.0 0.8 AVDD:3 2.0 0.8}
foreach net {BELOW ABOVE SK2 SK1 TG2 TG1 STROBE CMP_EN EN} {
    lappend upper_plan $net $narrow 1.6
}
lappend upper_plan DVDD 1.0 0.8
foreach net {HOLD TRIM3 TRIM2 TRIM1 TRIM0 VREF VS VG VBP
             STROBE_H EN_H CMP_EN_H TG1_H TG2_H SK1_H SK2_H
             TRIM0_H TRIM1_H TRIM2_H TRIM3_H} {
    lappend upper_plan $net $narrow [expr {$pitch - $narrow}]
}
foreach {key width} {AVDD:4 2.0 AVSS:4 2.0} { lappend upper_plan $key $width 0.8 }

# centre and width of each track, keyed "channel key"; returns the top
set tracks [dict create]
proc lay_tracks {channel bottom plan} {
    set y [expr {$bottom + $::margin - 0.8}]
    foreach {key width space} $plan {
        set y [expr {$y + $space + $width / 2}]
        dict set ::tracks "$channel $key" [list $y $width]
        set y [expr {$y + $width / 2}]
    }
    expr {$y + $::margin}
}

proc track_y {channel key} { lindex [dict get $::tracks "$channel $key"] 0 }

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load perigee_analog

# lower row, both cells' ports facing up
set row1_top [expr {$inset + max($sink_h, $core_h)}]
place bias_core xcore $inset [expr {$row1_top - $core_h}] v
set sink_left [expr {$inset + $core_w + $sink_gap}]
place discharge xsink $sink_left [expr {$row1_top - $sink_h}]

set lower_top [lay_tracks lower $row1_top $lower_plan]

# middle row after the left corridor, ports facing down
set corridor_w [expr {[llength $left_trunks] * $pitch + 1.0}]
set x [expr {$inset + $corridor_w}]
foreach {cell name} {cm_buffer xcmbuf short_switch xtg1 window_comparator xwin short_switch xtg2} {
    place $cell $name $x $lower_top
    set x [expr {$x + [lindex [size $cell] 0] + $gap}]
}
# The right corridor clears the sink's columns, which rise into the same
# channel.
set right_corridor [expr {max($x, $sink_left + $sink_w + $gap)}]
set row2_top [expr {$lower_top + max($win_h, $cmbuf_h, $tg_h)}]

# The bias amplifier and the guard stand upside down over the CM buffer,
# their ports facing up.
set x [expr {$inset + $corridor_w}]
foreach {cell name} {bias_amp xamp dvdd_guard xguard} {
    place $cell $name $x [expr {$row2_top - [lindex [size $cell] 1]}] v
    set x [expr {$x + [lindex [size $cell] 0] + $gap}]
}
if {$row2_top - max($amp_h, $guard_h) < $lower_top + $cmbuf_h + $gap} {
    error "no room for the bias amplifier and the guard over the CM buffer"
}

set upper_top [lay_tracks upper $row2_top $upper_plan]

# Upper row of shifters, ports facing down, clear of the left corridor. The
# strobe's shifter stands over the comparator's STROBE port, the others in the
# order of their loads.
set x [expr {$inset + $corridor_w}]
foreach name {xls_trim0 xls_trim1 xls_trim2 xls_trim3 xls_en xls_cmp_en xls_tg1} {
    place level_shifter $name $x $upper_top
    set x [expr {$x + $shift_w + $gap}]
}
lassign [at xwin {*}[label_at window_comparator STROBE]] strobe_x
load perigee_analog
set x [expr {max($x, $strobe_x - $shift_w / 2)}]
foreach name {xls_strobe xls_tg2 xls_sk1 xls_sk2} {
    place level_shifter $name $x $upper_top
    set x [expr {$x + $shift_w + $gap}]
}
set row3_top [expr {$upper_top + $shift_h}]

lassign [extent] - - cells_right -
set top_width  [expr {max($cells_right, $right_corridor + [llength $right_trunks] * $pitch + 1.0) + $inset}]
set top_height [expr {$row3_top + $inset}]

# ------------------------------------------------------------------------------
# Fixed straps
# ------------------------------------------------------------------------------

# The net's x positions on each track, keyed as the tracks
set spans [dict create]

proc via_on_track {channel key x} {
    lassign [dict get $::tracks "$channel $key"] y width
    set width [expr {min($width, 2.0)}]
    via_stack $x $y $width
    set pad [expr {max($width / 2, 0.25)}]
    keep m4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    dict lappend ::spans "$channel $key" $x
}

# corridor trunks from the upper to the lower channel
foreach nets [list $left_trunks $right_trunks] start [list $inset $right_corridor] {
    set x [expr {$start + 0.5 + $pitch / 2}]
    foreach net $nets {
        set y0 [track_y lower $net]
        set y1 [track_y upper $net]
        keep_rect m4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
        via_on_track lower $net $x
        via_on_track upper $net $x
        set x [expr {$x + $pitch}]
    }
}

# E1 and E2 leave the sink's top edge straight down over it to the bottom
# edge, where they are pins; the sink has no metal 4 there.
set pins [dict create]
foreach net {E1 E2} {
    lassign [port_of discharge $net] - x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {($y0 + $y1) / 2}]
    load discharge
    set half [expr {$wide / 2}]
    if {[found allm4,mimcap [expr {$x - $half - 0.3}] -1000 [expr {$x + $half + 0.3}] $y] ne ""} {
        error "metal 4 of the sink under the $net pin strap"
    }
    load perigee_analog
    lassign [at xsink $x $y] px py
    via3_wide $px $py
    keep_rect m4 [expr {$px - $half}] 0 [expr {$px + $half}] [expr {$py + 0.25}]
    dict set pins $net [list m4 [expr {$px - $half}] 0 [expr {$px + $half}] 1.0]
}

# ------------------------------------------------------------------------------
# Port columns
# ------------------------------------------------------------------------------

# a port of a placed leaf to its net's track in a channel
proc connect {inst port channel key {width 0.4} {hint ""}} {
    set access [find_column $inst $port [track_y $channel $key] $width $hint]
    load perigee_analog
    set x [draw_column $inst $access]
    dict lappend ::spans "$channel $key" $x
}

# Ports of one leaf go shortest label first, since a short track leaves the
# fewest places for its column.
proc connect_leaf {inst channel ports} {
    set cell [lindex [dict get $::placed $inst] 0]
    set order {}
    foreach {port key} $ports {
        lassign [port_of $cell $port] - x0 - x1
        lappend order [list [expr {$x1 - $x0}] $port $key]
    }
    foreach entry [lsort -real -index 0 $order] {
        connect $inst [lindex $entry 1] $channel [lindex $entry 2]
    }
}

# comparator: fixed ports first, the supplies spread along its edges
foreach {port key width} {E1 E1 2.0 E2 E2 2.0 CM CM 2.0 ILAD ILAD 0.4
                          ITAIL1 ITAIL1 0.4 ITAIL2 ITAIL2 0.4} {
    connect xwin $port lower $key $width
}
foreach {port key} {STROBE STROBE_H DVDD DVDD ABOVE ABOVE BELOW BELOW} {
    connect xwin $port upper $key
}
lassign [dict get $outlines window_comparator] win_x0 - win_x1 -
foreach share {0.05 0.3 0.7 0.95} {
    set x [expr {$win_x0 + $share * ($win_x1 - $win_x0)}]
    connect xwin AVSS lower AVSS:2 $wide $x
    connect xwin AVDD upper AVDD:3 $wide $x
}

# wide straps of E1, E2 and CM
foreach {inst port key} {xtg1 A E1 xtg1 B CM xtg2 A E2 xtg2 B CM xcmbuf OUT CM} {
    connect $inst $port lower $key $wide
}

# the rest of the lower channel
set lower_ports {
    xsink  {AVDD AVDD:1 AVSS AVSS:1 EN EN_H IDIS IDIS IOS IOS VS VS
            SK1 SK1_H SK2 SK2_H E1 E1 E2 E2}
    xcore  {AVDD AVDD:1 EN EN_H CMP_EN CMP_EN_H VG VG VS VS VBP VBP
            ILAD ILAD ITAIL1 ITAIL1 ITAIL2 ITAIL2 ICM ICM IDIS IDIS IOS IOS
            TRIM0 TRIM0_H TRIM1 TRIM1_H TRIM2 TRIM2_H TRIM3 TRIM3_H}
    xcmbuf {AVDD AVDD:2 EN EN_H ICM ICM INN CM}
    xtg1   {AVDD AVDD:2 EN TG1_H}
    xtg2   {AVDD AVDD:2 EN TG2_H}
}
dict for {inst ports} $lower_ports {
    connect_leaf $inst lower $ports
}

# upper channel
connect_leaf xamp   upper {AVDD AVDD:3 INP VREF INN VS OUT VG VBP VBP}
connect_leaf xguard upper {AVDD AVDD:3 DVDD DVDD HOLD HOLD}
foreach net {EN CMP_EN STROBE TG1 TG2 SK1 SK2 TRIM0 TRIM1 TRIM2 TRIM3} {
    connect_leaf xls_[string tolower $net] upper \
        [list IN $net OUT ${net}_H HOLD HOLD DVDD DVDD AVDD AVDD:4]
}

# ------------------------------------------------------------------------------
# AVSS ring sides
# ------------------------------------------------------------------------------

# Each leaf's guard ring side that faces the channel drops in metal 1 to the
# AVSS track every 20 um.
proc tie_ring {inst channel key} {
    set cell [lindex [dict get $::placed $inst] 0]
    lassign [port_of $cell AVSS] - x0 y0 x1 y1
    load perigee_analog
    lassign [dict get $::outlines $cell] - oy0 - oy1
    set outer [expr {abs($y0 - $oy0) < abs($y1 - $oy1) ? $y0 : $y1}]
    set y [track_y $channel $key]
    set count [expr {max(1, int(($x1 - $x0) / 20.0))}]
    set step  [expr {($x1 - $x0) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [at $inst [expr {$x0 + ($i + 0.5) * $step}] $outer] px py
        rect m1 [expr {$px - 0.2}] $py [expr {$px + 0.2}] $y
        stack $px $y
        dict lappend ::spans "$channel $key" $px
    }
}

tie_ring xcore lower AVSS:1
foreach inst {xcmbuf xtg1 xtg2} { tie_ring $inst lower AVSS:2 }
foreach inst {xamp xguard} { tie_ring $inst upper AVSS:3 }
foreach inst {xls_en xls_cmp_en xls_strobe xls_tg1 xls_tg2 xls_sk1 xls_sk2
              xls_trim0 xls_trim1 xls_trim2 xls_trim3} {
    tie_ring $inst upper AVSS:4
}

# ------------------------------------------------------------------------------
# Rings and edges
# ------------------------------------------------------------------------------

# AVSS outside, AVDD inside: metal 3 along the bottom and top, metal 4 up the
# sides, joined at the corners
proc supply_ring {offset} {
    set x0 $offset
    set y0 $offset
    set x1 [expr {$::top_width - $offset}]
    set y1 [expr {$::top_height - $offset}]
    set w $::ring
    rect m3 $x0 $y0 $x1 [expr {$y0 + $w}]
    rect m3 $x0 [expr {$y1 - $w}] $x1 $y1
    rect m4 $x0 $y0 [expr {$x0 + $w}] $y1
    rect m4 [expr {$x1 - $w}] $y0 $x1 $y1
    foreach x [list [expr {$x0 + $w / 2}] [expr {$x1 - $w / 2}]] {
        foreach y [list [expr {$y0 + $w / 2}] [expr {$y1 - $w / 2}]] {
            via_stack $x $y $w
        }
    }
    list [expr {$x0 + $w / 2}] [expr {$x1 - $w / 2}]
}
set avss_sides [supply_ring 0]
set avdd_sides [supply_ring [expr {$ring + $ring_gap}]]

# supply tracks run out to their ring's sides
dict for {key track} $tracks {
    lassign $key channel name
    set net [lindex [split $name :] 0]
    if {$net ni {AVDD AVSS}} continue
    foreach x [set [string tolower $net]_sides] {
        via_on_track $channel $name $x
    }
}

# Macro pins at the left edge, and the logic ports at the right edge where
# the sequencer's straps arrive
set pin_length 1.0
foreach net {DVDD VREF TRIM0 TRIM1 TRIM2 TRIM3} {
    dict lappend spans "upper $net" 0.25
    lassign [dict get $tracks "upper $net"] y w
    dict set pins $net [list m3 0 [expr {$y - $w / 2}] $pin_length [expr {$y + $w / 2}]]
}
# DVDD also reaches the right edge, where the sequencer's grid joins it
dict lappend spans "upper DVDD" [expr {$top_width - 0.25}]
foreach net {EN CMP_EN STROBE TG1 TG2 SK1 SK2 ABOVE BELOW} {
    dict lappend spans "upper $net" [expr {$top_width - 0.25}]
    lassign [dict get $tracks "upper $net"] y w
    dict set pins $net [list m3 [expr {$top_width - $pin_length}] [expr {$y - $w / 2}] $top_width [expr {$y + $w / 2}]]
}

# AVSS on the outer ring's bottom side, AVDD brought down from the inner one
set avdd_x [expr {$inset + 12.0}]
set avdd_y [expr {$ring + $ring_gap + $ring / 2}]
rect m4 [expr {$avdd_x - 1.5}] 0 [expr {$avdd_x + 1.5}] $avdd_y
via_stack $avdd_x $avdd_y $ring
dict set pins AVDD [list m4 [expr {$avdd_x - 1.5}] 0 [expr {$avdd_x + 1.5}] $pin_length]
dict set pins AVSS [list m3 [expr {$avdd_x + 4.0}] 0 [expr {$avdd_x + 10.0}] $pin_length]

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

dict for {key xs} $spans {
    lassign [dict get $tracks $key] y w
    set reach [expr {max($w / 2, 0.25)}]
    set x0 [expr {max([tcl::mathfunc::min {*}$xs] - $reach, 0)}]
    set x1 [expr {min([tcl::mathfunc::max {*}$xs] + $reach, $top_width)}]
    hstrap m3 $x0 $x1 $y $w
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net {AVDD AVSS DVDD E1 E2 VREF EN CMP_EN STROBE TG1 TG2 SK1 SK2
             TRIM0 TRIM1 TRIM2 TRIM3 ABOVE BELOW} {
    port_label $net {*}[dict get $pins $net] $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write build/layout/perigee_analog.gds

puts [format "perigee_analog width  %8.3f um" $top_width]
puts [format "perigee_analog height %8.3f um" $top_height]
puts [format "perigee_analog area   %8.1f um2" [expr {$top_width * $top_height}]]
quit -noprompt
