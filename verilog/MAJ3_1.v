// ---------------------------------------------------------------------------
// verilog/MAJ3_1.v : three-input majority, drive 1
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module MAJ3_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X
);

    assign X = (A & B) | (A & C) | (B & C);
endmodule

`default_nettype wire
