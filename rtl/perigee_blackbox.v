// =============================================================================
// perigee_blackbox.v    black box of the perigee hard macro
// =============================================================================

`timescale 1ns / 1ps

(* blackbox *)
module perigee (
    // Supplies
    inout  wire       AVDD,
    inout  wire       AVSS,
    inout  wire       DVDD,

    // Electrodes and reference
    inout  wire       E1,
    inout  wire       E2,
    inout  wire       VREF,

    // Control, 1.8 V
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       WAKE,
    input  wire [5:0] SHORT_CYCLES,
    input  wire [3:0] TRIM,

    // Status, 1.8 V
    output wire       DONE,
    output wire       TIMEOUT
);

endmodule
