# ==============================================================================
# bias_amp.tcl    error amplifier of the V-to-I converter
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
source layout/drawing/channel.tcl
begin_leaf bias_amp

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Nets of both rows cross the channel in metal 3 at the jumpers right of the
# rows and cap.
set n_tracks {MIR OUT}
set p_tracks {VBP TAIL INP INN MIR OUT}
place_tracks

# columns: name, w, l, nf, strips from left to right, gate

# nmos mirror side by side, drains at the axis
set n_left [half_row nfet -0.3 -1 $n_base {
    XM4   2    20   1  {AVSS MIR}   MIR
}]
set n_right [half_row nfet 0.3 1 $n_base {
    XM5   2    20   1  {OUT AVSS}   MIR
}]

# input pair interleaved ABBA about the axis, tail beyond it on the left
set p_left [half_row pfet -0.3 -1 $p_base {
    XM3   5    5    1  {TAIL OUT}   INN
    XM2   5    5    1  {MIR TAIL}   INP
    XM1   2    10   6  {AVDD TAIL AVDD TAIL AVDD TAIL AVDD}  VBP
}]
set p_right [half_row pfet 0.3 1 $p_base {
    XM3   5    5    1  {OUT TAIL}   INN
    XM2   5    5    1  {TAIL MIR}   INP
}]
row_edges

# ------------------------------------------------------------------------------
# Well, capacitor and guard ring
# ------------------------------------------------------------------------------

# Compensation MIM above the pmos row, over the output end. The jumpers
# stand right of its bottom-plate tab, which ends at x = 27.3.
set jump_x1 [jumpers [expr {max($n_right, $p_right, 27.3) + 1.5}] {MIR OUT}]
well AVDD [row_end $p_left -1] [expr {$jump_x1 + 0.8}]
mim_cell bias_amp_cap 25
set cap_y [expr {$well_top + 1.3}]
ring_round $n_left $n_right [expr {[caps_top] + 1.5}]

# ------------------------------------------------------------------------------
# Routing and ports
# ------------------------------------------------------------------------------

pins_to_tracks
mim bias_amp_cap 0.0 OUT AVSS
draw_tracks
label_ports AVDD AVSS INP INN OUT VBP

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
