# ==============================================================================
# perigee.tcl    hard macro, analog top and sequencer side by side
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/assembly.tcl

# Both halves are copied unchanged, so the macro holds exactly the GDS that
# their own checks judged.
# The flow's GDS is on a finer grid than Magic's, so it is read first: a grid
# refined after a cell is in use left that cell's bounding box stale, which
# sized the LEF and the GDS's tap-density marker wrongly.
gds readonly true
gds read build/flow/sequencer.gds
gds read build/layout/perigee_analog.gds
set scale [cif scale out]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load perigee_analog
select top cell
lassign [lmap value [select bbox] {expr {$value * $scale}}] - - analog_width analog_height

# The sequencer's die, with its analog-facing pins on its left edge
set die        80.0
set gap        20.0
set seq_left   [expr {$analog_width + $gap}]

proc centre_y {cell name} {
    lindex [label_at $cell $name] 1
}

# The sequencer's band of logic pins is centred on the analog top's
set logic {EN CMP_EN STROBE TG1 TG2 SK1 SK2 ABOVE BELOW}
set analog_ys [lmap net $logic {centre_y perigee_analog $net}]
set seq_ys    [lmap net $logic {centre_y sequencer [string tolower $net]}]
set seq_bottom [expr {round(((([tcl::mathfunc::max {*}$analog_ys] + [tcl::mathfunc::min {*}$analog_ys])
    - ([tcl::mathfunc::max {*}$seq_ys] + [tcl::mathfunc::min {*}$seq_ys])) / 2) / 0.01) * 0.01}]

load perigee
box values 0 0 0 0
getcell perigee_analog child 0 0 parent 0 0
identify xanalog
box values 0 0 0 0
getcell sequencer child 0 0 parent {*}[um $seq_left $seq_bottom]
identify xsequencer

set macro_width  [expr {$seq_left + $die}]
set macro_height $analog_height

# ------------------------------------------------------------------------------
# Logic straps
# ------------------------------------------------------------------------------

# Each net leaves the analog top on metal 3, turns in its own metal 4 column
# in the gap and enters the sequencer on metal 3. Columns are ordered so that
# no metal 3 run of one net overlaps a run of another at the same height.
set track     0.4
set column    0.4
set pitch     1.6
set clearance [expr {$track + 0.3}]

set runs {}
foreach net $logic analog_y $analog_ys seq_y $seq_ys {
    lappend runs [list $net $analog_y [expr {$seq_bottom + $seq_y}]]
}

# A net whose sequencer run lies close to another's analog run must turn
# further right than that one, so that the two runs never share a height.
proc must_follow {first second} {
    expr {abs([lindex $second 2] - [lindex $first 1]) < $::clearance}
}
set order {}
set left $runs
while {[llength $left]} {
    set pick ""
    foreach candidate $left {
        set blocked 0
        foreach other $left {
            if {$other ne $candidate && [must_follow $other $candidate]} { set blocked 1 }
        }
        if {!$blocked} { set pick $candidate; break }
    }
    if {$pick eq ""} { error "no order of the logic columns keeps every metal 3 run apart" }
    lappend order $pick
    set left [lsearch -all -inline -exact -not $left $pick]
}

set x [expr {$analog_width + 2.0}]
foreach run $order {
    lassign $run net analog_y seq_y
    hstrap m3 [expr {$analog_width - 0.5}] [expr {$x + 0.23}] $analog_y $track
    vstrap m4 $x [expr {min($analog_y, $seq_y) - 0.23}] [expr {max($analog_y, $seq_y) + 0.23}] $column
    via3 $x $analog_y
    via3 $x $seq_y
    hstrap m3 [expr {$x - 0.23}] [expr {$seq_left + 0.5}] $seq_y $track
    set x [expr {$x + $pitch}]
}
set columns_end $x

# ------------------------------------------------------------------------------
# 1.8 V supply and ground
# ------------------------------------------------------------------------------

# The sequencer's metal 5 stripes are carried left across the gap. DVDD
# turns down in its own column onto the analog top's DVDD track, which runs
# out to the right edge; AVSS lands on the right side of the analog top's
# outer ring, which is metal 4.
# Magic's via4 is the 0.8 um cut with its 0.19 um border
proc via4 {x y} {
    square m4 $x $y 1.18
    square m5 $x $y 1.6
    square via4 $x $y 1.18
}

set stripe 1.6
set stripe_start [expr {$seq_left + 10.12}]
set ring 3.0

set dvdd_x [expr {$columns_end + 1.0}]
set dvdd_y [centre_y perigee_analog DVDD]
set dvdd_stripe [expr {$seq_bottom + [centre_y sequencer DVDD]}]
set avss_x [expr {$analog_width - $ring / 2}]
set avss_stripe [expr {$seq_bottom + [centre_y sequencer AVSS]}]

load perigee
hstrap m5 [expr {$dvdd_x - 0.8}] $stripe_start $dvdd_stripe $stripe
via4 $dvdd_x $dvdd_stripe
vstrap m4 $dvdd_x [expr {min($dvdd_y, $dvdd_stripe) - 0.59}] [expr {max($dvdd_y, $dvdd_stripe) + 0.59}] 1.18
hstrap m3 [expr {$analog_width - 0.5}] [expr {$dvdd_x + 0.23}] $dvdd_y $track
via3 $dvdd_x $dvdd_y

hstrap m5 [expr {$avss_x - 0.8}] $stripe_start $avss_stripe $stripe
via4 $avss_x $avss_stripe

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# Each pin is labelled in the top cell over its half's own pin shape, which
# lies on the macro's edge: the analog top's on its left and bottom edges, the
# sequencer's on its right edge, which is the macro's.
source layout/drawing/access.tcl

set pins {
    AVDD            analog    AVDD
    AVSS            analog    AVSS
    DVDD            analog    DVDD
    E1              analog    E1
    E2              analog    E2
    VREF            analog    VREF
    CLK             sequencer clk
    RST_N           sequencer rst_n
    WAKE            sequencer wake
    SHORT_CYCLES[0] sequencer short_cycles[0]
    SHORT_CYCLES[1] sequencer short_cycles[1]
    SHORT_CYCLES[2] sequencer short_cycles[2]
    SHORT_CYCLES[3] sequencer short_cycles[3]
    SHORT_CYCLES[4] sequencer short_cycles[4]
    SHORT_CYCLES[5] sequencer short_cycles[5]
    TRIM[0]         analog    TRIM0
    TRIM[1]         analog    TRIM1
    TRIM[2]         analog    TRIM2
    TRIM[3]         analog    TRIM3
    DONE            sequencer done
    TIMEOUT         sequencer timeout
}

set labels {}
foreach {pin half name} $pins {
    if {$half eq "analog"} {
        lappend labels $pin {*}[port_of perigee_analog $name]
    } else {
        lassign [port_of sequencer $name] layer x0 y0 x1 y1
        lappend labels $pin $layer [expr {$seq_left + $x0}] [expr {$seq_bottom + $y0}] \
            [expr {$seq_left + $x1}] [expr {$seq_bottom + $y1}]
    }
}

load perigee
set index 1
foreach {pin layer x0 y0 x1 y1} $labels {
    port_label $pin $layer $x0 $y0 $x1 $y1 $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------


gds write build/layout/perigee.gds
lef write build/layout/perigee -hide

puts [format "perigee width  %8.3f um" $macro_width]
puts [format "perigee height %8.3f um" $macro_height]
puts [format "perigee area   %8.1f um2" [expr {$macro_width * $macro_height}]]
quit -noprompt
