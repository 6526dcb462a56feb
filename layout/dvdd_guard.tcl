# ==============================================================================
# dvdd_guard.tcl    DVDD-good detector in the AVDD domain
# ==============================================================================

source layout/drawing/primitives.tcl
source layout/drawing/devices.tcl
source layout/drawing/channel.tcl
begin_leaf dvdd_guard

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Nets of both rows cross the channel in metal 3 at the jumpers right of the
# rows and caps. DVDD is a gate input here, so it has a track of its own.
set n_tracks {DVDD X XB HOLD}
set p_tracks {G X XB HOLD}
place_tracks

# columns: name, w, l, nf, strips from left to right, gate
set n_right [half_row nfet 0.0 1 $n_base {
    XM1   4    1    1  {X AVSS}     DVDD
    XM6   1    0.5  1  {XB AVSS}    X
    XM8   2    0.5  1  {HOLD AVSS}  XB
}]
set p_right [half_row pfet 0.0 1 $p_base {
    XM4   0.5  4    1  {G AVDD}     G
    XM2   8    0.5  1  {X AVDD}     G
    XM3   0.5  8    1  {X AVDD}     XB
    XM5   1    0.5  1  {XB AVDD}    X
    XM7   4    0.5  1  {HOLD AVDD}  XB
}]
row_edges

# ------------------------------------------------------------------------------
# Well, capacitors and guard ring
# ------------------------------------------------------------------------------

# Both rows start at x = 0, so the well and the ring stand 0.8 um left of
# it. The MIMs sit side by side above the pmos row, each plate 1.2 um clear
# of its neighbour's bottom-plate tab, the last tab ending at x = 41.8.
set jump_x1 [jumpers [expr {max($n_right, $p_right, 41.8) + 1.5}] {X XB HOLD}]
well AVDD -0.8 [expr {$jump_x1 + 0.8}]
mim_cell dvdd_guard_cap20 20
mim_cell dvdd_guard_cap6  6
set cap_y [expr {$well_top + 1.3}]
ring_round -$spacing $n_right [expr {[caps_top] + 1.5}]

# ------------------------------------------------------------------------------
# Routing and ports
# ------------------------------------------------------------------------------

pins_to_tracks
mim dvdd_guard_cap20 0.0  DVDD G
mim dvdd_guard_cap6  23.8 AVDD X
mim dvdd_guard_cap6  33.5 XB   AVSS
draw_tracks
label_ports AVDD AVSS DVDD HOLD

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_leaf
