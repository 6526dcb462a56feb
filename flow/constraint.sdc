# ==============================================================================
# constraint.sdc    timing constraints of the sequencer
# ==============================================================================

current_design sequencer

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------

create_clock -name clk -period 10000 [get_ports clk]             ;# 100 kHz, 50 % duty
set_clock_uncertainty -setup 0.20 [get_clocks clk]               ;# margin for clock jitter
set_clock_uncertainty -hold  0.05 [get_clocks clk]               ;# skew margin for hold

set_timing_derate -early -cell_delay -net_delay 0.95             ;# 5 % on-chip variation
set_timing_derate -late  -cell_delay -net_delay 1.05             ;# 5 % on-chip variation

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs] ;# a small kit buffer stands in for every source
set_load 0.010 [all_outputs]                                     ;# a level shifter input or a macro pin, with its wire

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set comparisons [get_ports {above below}]
set_input_delay -clock clk -max 2000 $comparisons                ;# latches settle within 2 us of a rising edge
set_input_delay -clock clk -min 0    $comparisons                ;# earliest change, right at the rising edge

set_input_delay -clock clk -max 2000 [get_ports rst_n]           ;# release taken in the same window, so recovery is timed
set_input_delay -clock clk -min 0    [get_ports rst_n]           ;# and removal against the rising edge

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# STROBE is CLK itself behind the clock gate, so it gets no output delay. The
# gate's own setup and hold checks time EN against CLK.
set commands [get_ports {en tg1 tg2 sk1 sk2 done timeout}]
set_output_delay -clock clk -max 4000 $commands                  ;# leaves 4 us for shifters and switches before the comparing edge
set_output_delay -clock clk -min 0    $commands                  ;# shifters have no hold requirement

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

set_false_path -from [get_ports wake]                            ;# asynchronous, a late sample costs one period
set_false_path -from [get_ports {short_cycles[*]}]               ;# static while WAKE is high
set_false_path -from [get_ports rst_n] -to [get_ports en]        ;# reset gates the analog enable asynchronously
set_false_path -from [get_ports rst_n] -to [get_pins strobe_gate/GATE] ;# and the strobe through the same gate
