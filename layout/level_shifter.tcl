# ==============================================================================
# level_shifter.tcl    1.8 V to 5 V level shifter with hold
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
source layout/drawing/channel.tcl
begin_leaf level_shifter

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Nets of both rows cross the channel in metal 3 at the jumpers right of the
# rows.
set n_tracks {IN INB X XB HOLD OUTB OUT}
set p_tracks {XH INB X XB HOLD OUTB OUT IN}
place_tracks

# nmos row: the pull-down pair mirrored about x = 0
# columns: name, w, l, nf, strips from left to right, gate
set n_left [half_row nfet -0.3 -1 $n_base {
    XM3   4    0.5  1  {AVSS XB}    IN
    XM2   0.5  0.5  1  {AVSS INB}   IN
}]
set n_right [half_row nfet 0.3 1 $n_base {
    XM4   4    0.5  1  {X AVSS}     INB
    XM8   2    0.5  1  {X AVSS}     HOLD
    XM10  1    0.5  1  {OUTB AVSS}  X
    XM12  2    0.5  1  {OUT AVSS}   OUTB
}]

# pmos row: the cross-coupled loads mirrored about x = 0, the input
# inverter's pmos in its own DVDD well on the left
set p_left [half_row pfet -0.3 -1 $p_base {
    XM5   0.5  2    1  {AVDD XB}    X
}]
set p_right [half_row pfet 0.3 1 $p_base {
    XM6   0.5  2    1  {X XH}       XB
    XM7   1    0.5  1  {XH AVDD}    HOLD
    XM9   2    0.5  1  {OUTB AVDD}  X
    XM11  4    0.5  1  {OUT AVDD}   OUTB
}]
set well_gap 3.0
set dvdd_right [expr {$p_left - $well_gap}]
set p_end [half_row pfet $dvdd_right -1 $p_base {
    XM1   1    0.5  1  {DVDD INB}   IN
}]
row_edges

# ------------------------------------------------------------------------------
# Wells, capacitors and guard ring
# ------------------------------------------------------------------------------

set jump_x1 [jumpers [expr {max($n_right, $p_right) + 0.3}] {IN INB X XB HOLD OUTB OUT}]
well AVDD [row_end $p_left -1] [expr {$jump_x1 + 0.8}]
well DVDD [row_end $p_end -1] [expr {$dvdd_right + 0.8}]

# MIMs above the pmos row
mim_cell level_shifter_cap 4
set cap_y [expr {$well_top + 1.3}]
ring_round $n_left $n_right [expr {[caps_top] + 1.5}]

# ------------------------------------------------------------------------------
# Routing and ports
# ------------------------------------------------------------------------------

pins_to_tracks

# XC1 from X to AVSS and XC2 from AVDD to XB, x at their plates' left
# edges. Their metal 4 tabs end 1 um below the caps' centres.
mim level_shifter_cap -8.93 X    AVSS 1.2
mim level_shifter_cap -0.93 AVDD XB   1.2

draw_tracks
label_ports DVDD AVDD AVSS IN HOLD OUT OUTB

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
