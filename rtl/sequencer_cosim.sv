// =============================================================================
// sequencer_cosim.sv    sequencer wrapper for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// ngspice's d_cosim with Icarus maps the instance's pins onto these two
// vectors in order, first pin on the most significant bit.
module sequencer_cosim (
    input  wire [10:0] pins_in,
    output wire [8:0]  pins_out
);

    // -------------------------------------------------------------------------
    // Input levels
    // -------------------------------------------------------------------------

    // The bridges read x between their thresholds on every edge. Each input
    // keeps its last known level instead, as a Schmitt input would, because an
    // x on a clock counts as an edge of its own. RST_N starts high, so that a
    // reset held from time zero still reaches the flops as an edge.
    reg [10:0] level = 11'h200;

    task take_levels;
        integer bit_index;
        for (bit_index = 0; bit_index < 11; bit_index = bit_index + 1)
            if (pins_in[bit_index] === 1'b0 || pins_in[bit_index] === 1'b1)
                level[bit_index] = pins_in[bit_index];
    endtask

    initial begin
        take_levels;
        forever @(pins_in) take_levels;
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    sequencer core (
        .clk          (level[10]),
        .rst_n        (level[9]),
        .wake         (level[8]),
        .above        (level[7]),
        .below        (level[6]),
        .short_cycles (level[5:0]),
        .en           (pins_out[8]),
        .cmp_en       (pins_out[7]),
        .strobe       (pins_out[6]),
        .tg1          (pins_out[5]),
        .tg2          (pins_out[4]),
        .sk1          (pins_out[3]),
        .sk2          (pins_out[2]),
        .done         (pins_out[1]),
        .timeout      (pins_out[0])
    );

endmodule
