// ==================================================================
// seq_cosim.v  Sequencer gate netlist with scalar pins for d_cosim
// ==================================================================

// ngspice's Icarus bridge takes the ports of the top module in order
// and spreads vectors over its own pin list, so every pin is a scalar
// here and the SPICE side needs no knowledge of bit order.
//
// The bridge's outputs are low at the operating point, before the logic
// has run. Pins whose reset level is high leave inverted, so that the
// analog operating point already holds the powered-down state and the
// reset reaching the pins 2 ns later moves nothing.
`timescale 1ns / 1ps

module seq_cosim (
    input  clk,
    input  pd,
    input  gain0,
    input  gain1,
    input  gain2,
    output sel1b,
    output sel2b,
    output sel3b,
    output sel4b,
    output pol,
    output hold1b,
    output hold2b,
    output gainq0,
    output gainq1,
    output gainq2,
    output ready
);

    wire [4:1] sel;
    wire       hold1;
    wire       hold2;

    assign {sel4b, sel3b, sel2b, sel1b} = ~sel;
    assign hold1b = ~hold1;
    assign hold2b = ~hold2;

    daysine_seq core (
        .clk    (clk),
        .pd     (pd),
        .gain   ({gain2, gain1, gain0}),
        .sel    (sel),
        .pol    (pol),
        .hold1  (hold1),
        .hold2  (hold2),
        .gain_q ({gainq2, gainq1, gainq0}),
        .ready  (ready)
    );

endmodule
