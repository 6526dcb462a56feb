# ==============================================================================
# latch.tcl    StrongARM latch, hold latch and DVDD output inverter
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
source layout/drawing/channel.tcl
begin_leaf latch

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# A net split into - and + halves changes track at the axis, where the two
# nets of a cross-coupled pair trade tracks and stay mirror images. Tracks
# holding only outer nets keep the crossings apart in metal 3.
set n_tracks {
    {P Q OUT}  CLKI  {TAIL XS XR}  {INP- INN+}  {INN- INP+}  CLKB
    {OM- OP+}  {OP- OM+}  CLK  {LQB- LQ+}  {LQ- LQB+}
}
set p_tracks {
    {P Q LQBA LQA}  CLKI  {XS XR CLKB}  {OM- OP+}  {OP- OM+}  CLK
    {LQB- LQ+}  {LQ- LQB+}  OUT
}
place_tracks

# mirror partners, nets on the axis map to themselves
set mirror {
    P Q  Q P  XS XR  XR XS  LQA LQBA  LQBA LQA  INP INN  INN INP
    OM OP  OP OM  LQ LQB  LQB LQ  TAIL TAIL  CLKI CLKI
}
# Crossings: row, bridging net, stepping net, and the track that the bridge
# runs along. The bridging net alternates between the rows to load both nets
# of a pair alike with metal 3.
set crossings {
    n  INP  INN  left
    n  OM   OP   right
    n  LQB  LQ   right
    p  OP   OM   right
    p  LQ   LQB  left
}
set cross_x 0.8

proc mirror_name {name} {
    set half [string index $name end]
    if {$half in {- +}} {
        set net [string range $name 0 end-1]
        if {![dict exists $::mirror $net]} { return "" }
        return [dict get $::mirror $net][expr {$half eq "-" ? "+" : "-"}]
    }
    if {![dict exists $::mirror $name]} { return "" }
    return [dict get $::mirror $name]
}

# nmos row, mirrored about x = 0 with the tail on the axis
# columns: name, w, l, nf, strips from left to right, gate
set tail_half [expr {[diff_width 0.5 2] / 2}]
half_row nfet -$tail_half 1 $n_base {
    XM0   4  0.5  2  {AVSS TAIL AVSS}       CLKI
}
set n_left [half_row nfet -[expr {$tail_half + $spacing}] -1 $n_base {
    XM1   4  1    2  {P TAIL P}             INP
    XMK2  4  1    1  {P P}                  INN
    XM3   4  1    1  {OM P}                 OP
    XM12  1  0.5  1  {AVSS XS}              OM
    XM21  1  0.5  1  {AVSS LQB}             XS
    XM22  1  0.5  1  {LQB AVSS}             LQ
    XM24  1  0.5  1  {OUT AVSS}             LQB
}]
set n_right [half_row nfet [expr {$tail_half + $spacing}] 1 $n_base {
    XM2   4  1    2  {Q TAIL Q}             INN
    XMK1  4  1    1  {Q Q}                  INP
    XM4   4  1    1  {Q OP}                 OM
    XM14  1  0.5  1  {XR AVSS}              OP
    XM17  1  0.5  1  {LQ AVSS}              XR
    XM18  2  0.5  1  {AVSS LQ}              LQB
    XM28  3  0.5  1  {AVSS CLKI}            CLKB
    XM26  1  0.5  1  {AVSS CLKB}            CLK
}]

# pmos row, mirrored about x = 0. The pair stands back from the axis to leave
# room for the crossings of the output tracks.
set p_axis 1.5
set p_left [half_row pfet -$p_axis -1 $p_base {
    XM5   4  1    1  {AVDD OM}              OP
    XM9   1  0.5  1  {AVDD P}               CLKI
    XM7   1  0.5  1  {AVDD OM}              CLKI
    XM11  1  0.5  1  {AVDD XS}              OM
    XM19  2  0.5  1  {LQBA AVDD}            XS
    XM20  2  0.5  1  {LQB LQBA}             LQ
}]
set p_right [half_row pfet $p_axis 1 $p_base {
    XM6   4  1    1  {OP AVDD}              OM
    XM10  1  0.5  1  {Q AVDD}               CLKI
    XM8   1  0.5  1  {OP AVDD}              CLKI
    XM13  1  0.5  1  {XR AVDD}              OP
    XM15  2  0.5  1  {AVDD LQA}             XR
    XM16  2  0.5  1  {LQA LQ}               LQB
    XM27  3  0.5  2  {AVDD CLKI AVDD}       CLKB
    XM25  2  0.5  1  {AVDD CLKB}            CLK
}]

# output pmos in its own DVDD well on the left, past the nwell spacing
set well_gap 3.0
set dvdd_right [expr {$p_left - $well_gap}]
set p_end [half_row pfet $dvdd_right -1 $p_base {
    XM23  2  0.5  1  {OUT DVDD}             LQB
}]

row_edges

# ------------------------------------------------------------------------------
# Wells and guard ring
# ------------------------------------------------------------------------------

well AVDD [row_end $p_left -1] [row_end $p_right 1]
well DVDD [row_end $p_end -1] [expr {$dvdd_right + 0.8}]
ring_round $n_left $n_right [expr {$well_top + 0.8}]

# ------------------------------------------------------------------------------
# Stubs, tracks and jumpers
# ------------------------------------------------------------------------------

# All nmos tracks lie below the pmos ones, which keeps the stubs of the two
# rows apart.
pins_to_tracks

# nets on both rows cross the channel in metal 3, mirrored pairs at mirrored x
# and the strobe at both
foreach {net x} {
    OUT  -14.8  LQB -12.0  XS  -8.8  OM -6.0  CLKI -3.8  P -2.6
    Q      2.6  CLKI  3.8  OP   6.0  XR  8.8  LQ  12.0  CLKB 13.0  CLK 15.2
} {
    jumper $net $x
}
close_spans

# Spans are widened to their partner's mirror image, which gives the
# neighbouring tracks the same overlap on both halves.
set mirrored [dict create]
dict for {key span} $spans {
    lassign $key row name
    lassign $span x0 x1
    set partner "$row [mirror_name $name]"
    if {[dict exists $spans $partner]} {
        lassign [dict get $spans $partner] m0 m1
        set x0 [expr {min($x0, -$m1)}]
        set x1 [expr {max($x1, -$m0)}]
    }
    dict set mirrored $key [list $x0 $x1]
}
set spans $mirrored

proc span_end {key index x} {
    dict set ::spans $key [lreplace [dict get $::spans $key] $index $index $x]
}

# At each crossing the first net bridges over in metal 3, running along one
# of its two tracks, and the second steps across in metal 2 on the axis.
foreach {row first second side} $crossings {
    set y_left  [track_y $row "$first-"]
    set y_right [track_y $row "$first+"]
    span_end "$row $first-" 1 [expr {-$cross_x + 0.25}]
    span_end "$row $first+" 0 [expr {$cross_x - 0.25}]
    span_end "$row $second-" 1 $track_half
    span_end "$row $second+" 0 -$track_half
    via2 -$cross_x $y_left
    via2 $cross_x $y_right
    set y_run [expr {$side eq "left" ? $y_left : $y_right}]
    set x_rise [expr {$side eq "left" ? $cross_x : -$cross_x}]
    rect m3 [expr {-$cross_x - 0.2}] [expr {$y_run - 0.2}] [expr {$cross_x + 0.2}] [expr {$y_run + 0.2}]
    riser $x_rise [expr {min($y_left, $y_right) - 0.2}] [expr {max($y_left, $y_right) + 0.2}]
    rect m2 -$track_half [expr {min($y_left, $y_right) - $track_half}] \
        $track_half [expr {max($y_left, $y_right) + $track_half}]
}

paint_spans

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label_ports AVDD AVSS DVDD {INP INP-} {INN INN+} CLK OUT

# The hold latch's nodes are probed by the wake bench, so their labels keep
# the names through extraction.
foreach {net name} {LQ LQ+ LQB LQB+} {
    box values {*}[lmap v [track_box $name] {format %.3fum $v}]
    label $net c m2
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
