# ==============================================================================
# preamp.tcl    layout of the window comparator preamplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Shapes are given in um from the axis of the input array, and ox moves them
# so that the lower left corner of the cell lands on the origin. Coordinates
# may be written as arithmetic, such as $y+0.3.
set ox 86.5

proc numbers {args} {lmap value $args {expr $value}}

proc area {x1 y1 x2 y2} {
    lassign [lsort -real [numbers $x1 $x2]] left right
    lassign [lsort -real [numbers $y1 $y2]] bottom top
    box values {*}[lmap value [list [expr {$::ox + $left}] $bottom \
        [expr {$::ox + $right}] $top] {format %.3fum $value}]
}

proc rect {layer args} {
    area {*}$args
    paint $layer
}

proc square {layer x y size} {
    rect $layer $x-$size/2.0 $y-$size/2.0 $x+$size/2.0 $y+$size/2.0
}

# cut, pad, metal below, metal above
array set cut {
    via1 {0.26 0.32 metal1 metal2}
    via2 {0.28 0.38 metal2 metal3}
}

proc via {x y args} {
    foreach level $args {
        lassign $::cut($level) size pad below above
        square $below $x $y $pad
        square $above $x $y $pad
    }
    foreach level $args {
        square $level $x $y [lindex $::cut($level) 0]
    }
}

# Tap ring 0.8 um wide inside the outline, strapped in metal1
proc ring {diff contact x1 y1 x2 y2} {
    lassign [numbers $x1 $y1 $x2 $y2] x1 y1 x2 y2
    foreach {layer inset width} [list $diff 0 0.8 locali 0.15 0.5 \
            $contact 0.25 0.3 mcon 0.25 0.3 metal1 0.1 0.6] {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        rect $layer $a $b $c $b+$width
        rect $layer $a $d-$width $c $d
        rect $layer $a $b $a+$width $d
        rect $layer $c-$width $b $c $d
    }
}

# Substrate tap strip 0.3 um wide. The contact stops 0.12 um short of each end
# of the strip, and the li runs 0.08 um past the contact.
proc tap {x1 y1 x2 y2} {
    lassign [numbers $x1 $y1 $x2 $y2] x1 y1 x2 y2
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {0.12 0.065 0.04 0.065} cx cy lx ly
    } else {
        lassign {0.065 0.12 0.065 0.04} cx cy lx ly
    }
    rect mvpsd  $x1 $y1 $x2 $y2
    rect locali $x1+$lx $y1+$ly $x2-$lx $y2-$ly
    rect mvpsc  $x1+$cx $y1+$cy $x2-$cx $y2-$cy
}

proc pin {name layer args} {
    area {*}$args
    label $name c $layer
    port make
}

# Each device is drawn by the kit's own procedure, in a cell of its own
proc device {cell kind params} {
    load $cell
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent {*}[lmap value [numbers $::ox+$x $y] {format %.3fum $value}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

device preamp_pair_row  sky130_fd_pr__nfet_g5v0d10v5   {w 10 l 6  nf 10 guard 0}
device preamp_tail_unit sky130_fd_pr__nfet_g5v0d10v5   {w 4  l 20 nf 1  guard 0 botc 0}
device preamp_load      sky130_fd_pr__pfet_g5v0d10v5   {w 12 l 20 nf 4  guard 0 botc 0}
device preamp_cm_res    sky130_fd_pr__res_high_po_0p35 {l 66.665 nx 60 guard 0}

load preamp

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set width      145.1
set height     84.1
set row_y      {7.8 19.4 31.0 42.6 54.2}
set row_pitch  11.6
set tail_x     45.3
set tail_y     5.8
set tail_pitch 5.6
set load_x     12.3
set load_y     69.98
set res_x      -59.26
set res_y      42.4
set bar_y      {OUTP 79.6 VC 80.8 OUTN 82.0}

# Array tracks, mirrored about the row centre. Gates of the P side are reached
# from the lower gate pads and those of the N side from the upper ones, so no
# gate stub crosses an output track.
set track {
    INP   -4.2   REFP  -3.0   TAILI -1.8   OUTP  -0.6
    OUTN   0.6   TAILR  1.8   REFN   3.0   INN    4.2
}

# vertical trunks
set trunk {
    OUTP  -0.6   OUTN   0.6   INP   -1.8   INN    1.8
    REFP  -4.5   REFN   4.5   TAILI 32.6   TAILR 33.8
}

set first [lindex $row_y 0]
set last  [lindex $row_y end]

# ------------------------------------------------------------------------------
# Input array
# ------------------------------------------------------------------------------

# kit geometry of a row
set finger   6.29
set contact0 -31.45
set pad      5.39

# Rows alternate ABBA and BAAB, each a palindrome of eight fingers, so both
# pairs and the two devices of each pair share one centroid.
set row_nets {
    {TAILI TAILI OUTN TAILR OUTP TAILI OUTP TAILR OUTN TAILI TAILI}
    {-     INP   REFN  REFP  INN   INN   REFP  REFN  INP   -}
    {TAILR TAILR OUTP TAILI OUTN TAILR OUTN TAILI OUTP TAILR TAILR}
    {-     REFP  INN   INP   REFN  REFN  INP   INN   REFP  -}
}

foreach y $row_y row {0 1 2 3 4} {
    place preamp_pair_row 0 $y
    lassign [lrange $row_nets [expr {2 * ($row % 2)}] end] diffusions gates

    # tracks
    dict for {net offset} $track {
        set x [dict get $trunk $net]
        set end [expr {[string match TAIL* $net] ? $x + 0.3 : 31.8}]
        rect metal2 -31.8 $y+$offset-0.25 $end $y+$offset+0.25
        via $x $y+$offset via2
    }

    # sources and drains
    foreach net $diffusions k {0 1 2 3 4 5 6 7 8 9 10} {
        via $contact0+$finger*$k $y+[dict get $track $net] via1
    }

    # gates
    foreach net [lrange $gates 1 8] k {1 2 3 4 5 6 7 8} {
        set x [expr {$contact0 + $finger * ($k + 0.5)}]
        set offset [dict get $track $net]
        set end [expr {$offset < 0 ? -$pad : $pad}]
        rect metal1 $x-0.15 $y+$offset $x+0.15 $y+$end
        via $x $y+$offset via1
    }

    # end dummies to their tail
    rect metal1 -31.565 $y+4.75 -31.0   $y+$pad
    rect metal1  31.0   $y+4.75  31.565 $y+$pad
}

# Tap strips between the rows and along both sides keep every finger within
# the 15 um latch-up distance of a substrate tap.
foreach y [concat [expr {$first - $row_pitch}] $row_y] {
    tap -32.6 $y+5.65 32.6 $y+5.95
}
tap -32.6 0.4 -32.3 $last+5.95
tap  32.3 0.4  32.6 $last+5.95

# trunks of equal length
foreach net {OUTP OUTN} {
    set x [dict get $trunk $net]
    rect metal3 $x-0.3 $first-0.8 $x+0.3 $height
    via $x [dict get $bar_y $net] via2
}
foreach net {INP INN REFP REFN} {
    set x [dict get $trunk $net]
    rect metal3 $x-0.3 0 $x+0.3 $last+4.4
}

# ------------------------------------------------------------------------------
# Tail mirror
# ------------------------------------------------------------------------------

# One column of ten units beside the array, dummies at its ends
set tail_units {X D A B D D B A D X}
set drain  [expr {$tail_x - 10.145}]
set source [expr {$tail_x + 10.145}]

foreach unit $tail_units k {0 1 2 3 4 5 6 7 8 9} {
    set y [expr {$tail_y + $tail_pitch * $k}]
    place preamp_tail_unit $tail_x $y

    # source to ground
    rect metal1 $source-0.115 $y-0.3 56.3 $y+0.3

    # drain and gate
    switch $unit {
        X {
            rect metal1 $drain-0.115 $y-0.3   $source      $y+0.3
            rect metal1 $drain-0.115 $y+1.6   $drain+0.465 $y+2.235
        }
        D {
            rect metal1 $drain-0.115 $y+1.6   $drain+0.465 $y+2.235
        }
        A - B {
            set x [dict get $trunk [expr {$unit eq "A" ? "TAILI" : "TAILR"}]]
            rect metal1 $x-0.16 $y-1.56 $drain+0.115 $y-1.24
            via $x $y-1.4 via1 via2
        }
    }
    if {$unit ne "X"} {
        via $tail_x $y+2.12 via1
    }
}

# ITAIL and ground buses
rect metal2 $tail_x-0.16 0 $tail_x+0.16 $tail_y+$tail_pitch*8+2.28
rect metal1 55.7 0.4 56.3 $tail_y+$tail_pitch*9+0.3

# tail trunks
foreach net {TAILI TAILR} {
    set x [dict get $trunk $net]
    set t [dict get $track $net]
    rect metal3 $x-0.3 $first+$t-0.19 $x+0.3 $last+$t+0.19
}

# ------------------------------------------------------------------------------
# Common-mode resistors
# ------------------------------------------------------------------------------

# Each resistor is 30 segments of 66.665 um in series. Segments alternate
# between XR1 (even) and XR2 (odd). XR1 is joined in metal1 beyond the heads
# and XR2 in metal2 across them, so the two serpentines cross without meeting.
place preamp_cm_res $res_x $res_y

proc segment {k} {expr {$::res_x - 24.485 + 0.83 * [expr $k]}}

foreach side {-1 1} r1 {0 2} r2 {1 3} {
    set head [expr {$res_y + 34.335 * $side}]
    set near [expr {$res_y + 35.3   * $side}]
    set bar  [expr {$res_y + 35.585 * $side}]
    set far  [expr {$res_y + 35.885 * $side}]
    for {set k $r1} {$k <= 56} {incr k 4} {
        set a [segment $k]
        set b [segment $k+2]
        rect metal1 $a-0.125 $near $a+0.125 $far
        rect metal1 $b-0.125 $near $b+0.125 $far
        rect metal1 $a-0.125 $bar  $b+0.125 $far
    }
    for {set k $r2} {$k <= 57} {incr k 4} {
        set a [segment $k]
        set b [segment $k+2]
        via $a $head via1
        via $b $head via1
        rect metal2 $a $head-0.16 $b $head+0.16
    }
}

# terminals
set top [expr {$res_y + 35.3}]
rect metal1 [segment 0]-0.125 $res_y+34.8 [segment 1]+0.125 $top
foreach k {0 58 59} net {VC OUTP OUTN} {
    set x [segment $k]
    rect metal1 $x-0.125 $top $x+0.125 [dict get $bar_y $net]
    via $x [dict get $bar_y $net] via1
}

# ------------------------------------------------------------------------------
# Cascoded loads
# ------------------------------------------------------------------------------

# OUTP M6 MIDP M5 AVDD M7 MIDN M8 OUTN in one diffusion
place preamp_load $load_x $load_y

# gates to VC
rect metal1 $load_x-40.415 $load_y+6.025 $load_x+40.415 $load_y+6.255
set y [dict get $bar_y VC]
foreach x [numbers $load_x-10.145 $load_x+10.145] {
    via $x $load_y+6.14 via1 via2
    rect metal3 $x-0.3 $load_y+6.14 $x+0.3 $y+0.19
    via $x $y via2
}

# source to the well ring
rect metal1 $load_x-0.115 $load_y-7.58 $load_x+0.115 $load_y-6.18

# drains to the output bars
foreach x [numbers $load_x-40.58 $load_x+40.58] net {OUTP OUTN} {
    set y [dict get $bar_y $net]
    via $x $load_y-0.18 via1 via2
    rect metal3 $x-0.3 $load_y-0.37 $x+0.3 $y+0.19
    via $x $y via2
}

# well and its ring
rect nwell       $load_x-43.025 $load_y-8.48 $load_x+43.025 $load_y+8.605
ring mvnsd mvnsc $load_x-42.525 $load_y-7.98 $load_x+42.525 $load_y+8.105

# ------------------------------------------------------------------------------
# Output and common-mode bars
# ------------------------------------------------------------------------------

set y [dict get $bar_y VC]
rect metal2 [segment 0]-0.16 $y-0.3 $load_x+10.305 $y+0.3
foreach net {OUTP OUTN} {
    set y [dict get $bar_y $net]
    rect metal2 -35.8 $y-0.3 53.1 $y+0.3
}

# ------------------------------------------------------------------------------
# Guard ring and ports
# ------------------------------------------------------------------------------

# The thick-oxide marker grows 0.185 um past the taps, so the ring is inset by
# that much to keep every layer inside the cell's box.
ring mvpsd mvpsc 0.185-$ox 0.185 $width-$ox-0.185 $height-0.185

pin AVSS  metal1 -60.0        0.3          -58.0        0.8
pin AVDD  metal1 $load_x-2.0  $load_y-7.88 $load_x+2.0  $load_y-7.28
pin ITAIL metal2 $tail_x-0.16 0            $tail_x+0.16 0.6
foreach net {INP INN REFP REFN} {
    set x [dict get $trunk $net]
    pin $net metal3 $x-0.3 0 $x+0.3 0.6
}
foreach net {OUTP OUTN} {
    set x [dict get $trunk $net]
    pin $net metal3 $x-0.3 $height-0.6 $x+0.3 $height
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set cells {preamp preamp_pair_row preamp_tail_unit preamp_load preamp_cm_res}
gds write build/layout/preamp.gds
foreach cell $cells {cellname filepath $cell build/layout}
writeall force {*}$cells
quit -noprompt
