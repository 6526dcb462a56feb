# ==============================================================================
# pins.tcl    sequencer pin plan on the block's left and right edges
# ==============================================================================

# ------------------------------------------------------------------------------
# Pins toward perigee_analog
# ------------------------------------------------------------------------------

# Fixed on the left edge, top to bottom, because the analog top reaches them
# with straight met3 straps. The pitch is six met3 tracks (4.08 um), centred
# on the die, so no resynthesis can move them.
set analog_pins  {above below en cmp_en strobe tg1 tg2 sk1 sk2}
set track_pitch  0.68
set track_offset 0.34
set pin_pitch    6
set first_track  82

foreach pin $analog_pins {
    set y [expr {$track_offset + $track_pitch * $first_track}]
    place_pin -pin_name $pin -layer met3 -location [list 0 $y] -pin_size {1.0 0.3} \
        -force_to_die_boundary
    incr first_track -$pin_pitch
}

# ------------------------------------------------------------------------------
# Pins on the macro's edge
# ------------------------------------------------------------------------------

# The placer orders these along the right edge, where they reach the macro's
# own pins. Edge pins on the left and right take the horizontal layer, met3.
set edge_pins {clk rst_n wake done timeout}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend edge_pins "short_cycles\[$bit\]"
}
set_io_pin_constraint -pin_names $edge_pins -region right:*
