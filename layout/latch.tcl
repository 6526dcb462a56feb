# ==============================================================================
# latch.tcl    StrongARM latch, hold latch and DVDD output inverter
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

proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One cell per size, drawn by the kit with nmos gate contacts up and pmos ones
# down, facing the routing channel between the rows. Gates keep only local
# interconnect, because the kit's gate contact carries metal 1 as wide as the
# gate and would block the drain and source stubs beside it. Each gate gets a
# narrow metal 1 stub below instead.
set cells [dict create]
set pins  {}

proc diff_width {l nf} { expr {$nf * ($l + 0.29) + 0.29} }

proc measure {types} {
    select top cell
    select clear
    select area $types
    set scale [cif scale out]
    return [lmap v [select bbox] {expr {$v * $scale}}]
}

proc device_cell {kind w l nf} {
    set name [string map {. p} "latch_${kind}_w${w}_l${l}_nf${nf}"]
    if {[dict exists $::cells $name]} { return $name }
    load $name
    if {$kind eq "nfet"} {
        set contacts {topc 1 botc 0}
        set diffc mvndiffc
    } else {
        set contacts {topc 0 botc 1}
        set diffc mvpdiffc
    }
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 0 viagate 0] $contacts]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
    dict set ::cells $name [list [measure $diffc] [measure polycont]]
    load latch_draft
    return $name
}

# device from a diffusion edge towards side, returning its far edge
proc device {kind w l nf edge side base strips gate} {
    set cell [device_cell $kind $w $l $nf]
    lassign [dict get $::cells $cell] contacts pads
    lassign $contacts cx0 cy0 cx1 cy1
    set width [diff_width $l $nf]
    set left  [expr {$side > 0 ? $edge : $edge - $width}]
    set dx    [expr {$left + 0.06 - $cx0}]
    if {$kind eq "nfet"} {
        set dy [expr {$base - ($cy1 + 0.06)}]
    } else {
        set dy [expr {$base - ($cy0 - 0.06)}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]

    set row   [expr {$kind eq "nfet" ? "n" : "p"}]
    set pitch [expr {$l + 0.29}]
    set far   [expr {$kind eq "nfet" ? $cy0 - 0.06 + $dy : $cy1 + 0.06 + $dy}]
    set pad_y [expr {([lindex $pads 1] + [lindex $pads 3]) / 2 + $dy}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx0 + 0.085 + $i * $pitch + $dx}]
        lappend ::pins [list [lindex $strips $i] $x $base $far $row strip]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx0 + 0.085 + ($i + 0.5) * $pitch + $dx}]
        lappend ::pins [list $gate $x $pad_y $pad_y $row gate]
    }
    return [expr {$edge + $side * $width}]
}

# half row from the axis outwards
proc half_row {kind edge side base devices} {
    foreach {name w l nf strips gate} $devices {
        set edge [device $kind $w $l $nf $edge $side $base $strips $gate]
        set edge [expr {$edge + $side * $::spacing}]
    }
    return $edge
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

cellname rename (UNNAMED) latch_draft
load latch_draft

set spacing  0.6
set n_base   0.0

# Metal 2 tracks, counted from each row into the channel. A name ending in -
# or + is the left or right half of a net that changes track at the axis,
# where the two nets of a cross-coupled pair trade tracks and stay mirror
# images. Tracks holding only outer nets keep the crossings apart in metal 3.
set n_tracks {
    {P Q OUT}  CLKI  {TAIL XS XR}  {INP- INN+}  {INN- INP+}  CLKB
    {OM- OP+}  {OP- OM+}  CLK  {LQB- LQ+}  {LQ- LQB+}
}
set p_tracks {
    {P Q LQBA LQA}  CLKI  {XS XR CLKB}  {OM- OP+}  {OP- OM+}  CLK
    {LQB- LQ+}  {LQ- LQB+}  OUT
}
set pitch    0.5
set n_track0 1.0
set p_track0 [expr {$n_track0 + ([llength $n_tracks] + [llength $p_tracks] - 1) * $pitch}]
set p_base   [expr {$p_track0 + 0.32 + 0.6}]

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

# track name of a net at x, with the half suffix where the net is split
proc track_name {row net x} {
    set half [expr {$x < 0 ? "$net-" : "$net+"}]
    foreach track [set ::${row}_tracks] {
        if {$half in $track} { return $half }
    }
    return $net
}

proc track_y {row name} {
    set tracks [set ::${row}_tracks]
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        if {$name in [lindex $tracks $i]} { break }
    }
    if {$row eq "n"} { return [expr {$::n_track0 + $i * $::pitch}] }
    return [expr {$::p_track0 - $i * $::pitch}]
}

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

# ------------------------------------------------------------------------------
# Wells, taps and guard ring
# ------------------------------------------------------------------------------

proc extreme {row index pick} {
    set values {}
    foreach pin $::pins {
        if {[lindex $pin 4] eq $row} { lappend values [lindex $pin $index] }
    }
    return [tcl::mathfunc::$pick {*}$values]
}

set n_bottom [extreme n 3 min]
set p_top    [expr {[extreme p 3 max] + 0.6}]
set p_pads   [expr {[extreme p 2 min] - 0.5}]
set avdd_x0  [expr {$p_left + $spacing - 0.8}]
set avdd_x1  [expr {$p_right - $spacing + 0.8}]
set dvdd_x0  [expr {$p_end + $spacing - 0.8}]
set dvdd_x1  [expr {$dvdd_right + 0.8}]
set well_top [expr {$p_top + 0.41 + 0.5}]

rect nwell $avdd_x0 $p_pads $avdd_x1 $well_top
rect nwell $dvdd_x0 $p_pads $dvdd_x1 $well_top
tap mvnsd mvnsc [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] [expr {$p_top + 0.41}]
tap mvnsd mvnsc [expr {$dvdd_x0 + 0.5}] $p_top [expr {$dvdd_x1 - 0.5}] [expr {$p_top + 0.41}]

# p tap ring on AVSS, its lower side doubling as the nmos source rail
set ring_x0 [expr {min($n_left + $spacing, $dvdd_x0) - 0.8}]
set ring_x1 [expr {max($n_right - $spacing, $avdd_x1) + 0.8}]
set ring_y0 [expr {$n_bottom - 0.13 - 0.6}]
set ring_y1 [expr {$well_top + 0.8}]
set ring    0.41
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] $ring_y1 [expr {$ring_x1 + $ring}] [expr {$ring_y1 + $ring}]
tap mvpsd mvpsc [expr {$ring_x0 - $ring}] $ring_y0 $ring_x0 $ring_y1
tap mvpsd mvpsc $ring_x1 $ring_y0 [expr {$ring_x1 + $ring}] $ring_y1

# ------------------------------------------------------------------------------
# Stubs, tracks and jumpers
# ------------------------------------------------------------------------------

# Each terminal rises in metal 1 to the metal 2 track of its net. All nmos
# tracks lie below the pmos ones, which keeps the stubs of the two rows apart.
set spans [dict create]

proc stub {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

foreach pin $pins {
    lassign $pin net x near far row what
    set up [expr {$row eq "n" ? 1 : -1}]
    switch $net {
        AVSS    { stub $x [expr {$far + 0.1}] $ring_y0; continue }
        AVDD -
        DVDD    { stub $x [expr {$far - 0.1}] [expr {$p_top + 0.2}]; continue }
    }
    set name [track_name $row $net $x]
    set y [track_y $row $name]
    if {$what eq "gate"} {
        rect mcon [expr {$x - 0.085}] [expr {$near - 0.085}] [expr {$x + 0.085}] [expr {$near + 0.085}]
        stub $x [expr {$near - $up * 0.145}] [expr {$y + $up * 0.16}]
    } else {
        stub $x [expr {$near - $up * 0.1}] [expr {$y + $up * 0.16}]
    }
    via1 $x $y
    dict lappend spans "$row $name" $x
}

# nets on both rows cross the channel in metal 3, mirrored pairs at mirrored x
# and the strobe at both
set jumpers {
    OUT  -14.8  LQB -12.0  XS  -8.8  OM -6.0  CLKI -3.8  P -2.6
    Q      2.6  CLKI  3.8  OP   6.0  XR  8.8  LQ  12.0  CLKB 13.0  CLK 15.2
}
foreach {net x} $jumpers {
    set n_name [track_name n $net $x]
    set p_name [track_name p $net $x]
    set y0 [track_y n $n_name]
    set y1 [track_y p $p_name]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend spans "n $n_name" $x
    dict lappend spans "p $p_name" $x
}

dict for {key xs} $spans {
    dict set spans $key [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
}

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
    span_end "$row $second-" 1 0.16
    span_end "$row $second+" 0 -0.16
    via2 -$cross_x $y_left
    via2 $cross_x $y_right
    set y_run [expr {$side eq "left" ? $y_left : $y_right}]
    set x_rise [expr {$side eq "left" ? $cross_x : -$cross_x}]
    rect m3 [expr {-$cross_x - 0.2}] [expr {$y_run - 0.2}] [expr {$cross_x + 0.2}] [expr {$y_run + 0.2}]
    rect m3 [expr {$x_rise - 0.2}] [expr {min($y_left, $y_right) - 0.2}] \
        [expr {$x_rise + 0.2}] [expr {max($y_left, $y_right) + 0.2}]
    rect m2 -0.16 [expr {min($y_left, $y_right) - 0.16}] \
        0.16 [expr {max($y_left, $y_right) + 0.16}]
}

dict for {key span} $spans {
    lassign $key row name
    lassign $span x0 x1
    set y [track_y $row $name]
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc track_label {net name index} {
    lassign [dict get $::spans "n $name"] x0 x1
    set y [track_y n $name]
    port_label $net m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}] $index
}

set tap_y1 [expr {$p_top + 0.41}]
port_label AVDD m1 [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] $tap_y1 1
port_label AVSS m1 [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0 2
port_label DVDD m1 [expr {$dvdd_x0 + 0.5}] $p_top [expr {$dvdd_x1 - 0.5}] $tap_y1 3
track_label INP INP- 4
track_label INN INN+ 5
track_label CLK CLK  6
track_label OUT OUT  7

# The hold latch's nodes are probed by the wake bench, so their labels keep
# the names through extraction.
foreach {net name} {LQ LQ+ LQB LQB+} {
    lassign [dict get $::spans "n $name"] x0 x1
    set y [track_y n $name]
    box values {*}[lmap v [list $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]] {format %.3fum $v}]
    label $net c m2
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

flatten latch
load latch
gds write build/layout/latch.gds
save build/layout/latch.mag
quit -noprompt
