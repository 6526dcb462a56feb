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

# metal 2 tracks, counted from each row into the channel
set n_tracks {{P Q CLK LQ} {TAIL CLKB LQB} INP INN {OM OUT} OP {CLKI XR} XS}
set p_tracks {{P Q CLK LQA OUT} {OM XR LQBA} {OP CLKB LQ} {CLKI LQB} XS}
set pitch    0.5
set n_track0 1.0
set p_track0 [expr {$n_track0 + ([llength $n_tracks] + [llength $p_tracks] - 1) * $pitch}]
set p_base   [expr {$p_track0 + 0.32 + 0.6}]

proc track_y {row net} {
    set tracks [set ::${row}_tracks]
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        if {$net in [lindex $tracks $i]} { break }
    }
    if {$row eq "n"} { return [expr {$::n_track0 + $i * $::pitch}] }
    return [expr {$::p_track0 - $i * $::pitch}]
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
    XM28  3  0.5  1  {AVSS CLKI}            CLKB
    XM26  1  0.5  1  {AVSS CLKB}            CLK
}]
set n_right [half_row nfet [expr {$tail_half + $spacing}] 1 $n_base {
    XM2   4  1    2  {Q TAIL Q}             INN
    XMK1  4  1    1  {Q Q}                  INP
    XM4   4  1    1  {Q OP}                 OM
    XM14  1  0.5  1  {XR AVSS}              OP
    XM17  1  0.5  1  {LQ AVSS}              XR
    XM18  2  0.5  1  {AVSS LQ}              LQB
    XM21  1  0.5  1  {LQB AVSS}             XS
    XM22  1  0.5  1  {AVSS LQB}             LQ
    XM24  1  0.5  1  {OUT AVSS}             LQB
}]

# pmos row, mirrored about x = 0
set p_left [half_row pfet -[expr {$spacing / 2}] -1 $p_base {
    XM5   4  1    1  {AVDD OM}              OP
    XM9   1  0.5  1  {AVDD P}               CLKI
    XM7   1  0.5  1  {AVDD OM}              CLKI
    XM11  1  0.5  1  {AVDD XS}              OM
    XM27  3  0.5  2  {AVDD CLKI AVDD}       CLKB
    XM25  2  0.5  1  {AVDD CLKB}            CLK
}]
set p_right [half_row pfet [expr {$spacing / 2}] 1 $p_base {
    XM6   4  1    1  {OP AVDD}              OM
    XM10  1  0.5  1  {Q AVDD}               CLKI
    XM8   1  0.5  1  {OP AVDD}              CLKI
    XM13  1  0.5  1  {XR AVDD}              OP
    XM15  2  0.5  1  {AVDD LQA}             XR
    XM16  2  0.5  1  {LQA LQ}               LQB
    XM19  2  0.5  1  {AVDD LQBA}            XS
    XM20  2  0.5  1  {LQBA LQB}             LQ
}]

# output pmos in its own DVDD well, past the nwell spacing
set well_gap 3.0
set dvdd_left [expr {$p_right + $well_gap}]
set p_end [half_row pfet $dvdd_left 1 $p_base {
    XM23  2  0.5  1  {DVDD OUT}             LQB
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
set dvdd_x0  [expr {$dvdd_left - 0.8}]
set dvdd_x1  [expr {$p_end - $spacing + 0.8}]
set well_top [expr {$p_top + 0.41 + 0.5}]

rect nwell $avdd_x0 $p_pads $avdd_x1 $well_top
rect nwell $dvdd_x0 $p_pads $dvdd_x1 $well_top
tap mvnsd mvnsc [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] [expr {$p_top + 0.41}]
tap mvnsd mvnsc [expr {$dvdd_x0 + 0.5}] $p_top [expr {$dvdd_x1 - 0.5}] [expr {$p_top + 0.41}]

# p tap ring on AVSS, its lower side doubling as the nmos source rail
set ring_x0 [expr {min($n_left + $spacing, $avdd_x0) - 0.8}]
set ring_x1 [expr {max($n_right - $spacing, $dvdd_x1) + 0.8}]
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
    set y [track_y $row $net]
    if {$what eq "gate"} {
        rect mcon [expr {$x - 0.085}] [expr {$near - 0.085}] [expr {$x + 0.085}] [expr {$near + 0.085}]
        stub $x [expr {$near - $up * 0.145}] [expr {$y + $up * 0.16}]
    } else {
        stub $x [expr {$near - $up * 0.1}] [expr {$y + $up * 0.16}]
    }
    via1 $x $y
    dict lappend spans "$row $net" $x
}

# nets on both rows cross the channel in metal 3
set jumpers {
    CLKB -12.0  CLK -10.6  XS -9.0  OM -6.0  CLKI -4.0  P -2.6
    Q     2.6   OP    6.0  XR  8.0  LQ 11.0  LQB  14.0  OUT 18.0
}
foreach {net x} $jumpers {
    set y0 [track_y n $net]
    set y1 [track_y p $net]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend spans "n $net" $x
    dict lappend spans "p $net" $x
}

dict for {key xs} $spans {
    lassign $key row net
    set y [track_y $row $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    dict set spans $key [list $x0 $x1]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc track_label {net index} {
    lassign [dict get $::spans "n $net"] x0 x1
    set y [track_y n $net]
    port_label $net m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}] $index
}

set tap_y1 [expr {$p_top + 0.41}]
port_label AVDD m1 [expr {$avdd_x0 + 0.5}] $p_top [expr {$avdd_x1 - 0.5}] $tap_y1 1
port_label AVSS m1 [expr {$ring_x0 - $ring}] [expr {$ring_y0 - $ring}] [expr {$ring_x1 + $ring}] $ring_y0 2
port_label DVDD m1 [expr {$dvdd_x0 + 0.5}] $p_top [expr {$dvdd_x1 - 0.5}] $tap_y1 3
track_label INP 4
track_label INN 5
track_label CLK 6
track_label OUT 7

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

flatten latch
load latch
gds write build/layout/latch.gds
save build/layout/latch.mag
quit -noprompt
