// ==================================================================
// seq_pins_tb.v  Pin order of the d_cosim sequencer wrapper
// ==================================================================

`timescale 1ns / 1ps

module seq_pins_tb;

    reg clk = 1'b0;
    reg pd  = 1'b1;
    reg gain0 = 1'b1;
    reg gain1 = 1'b0;
    reg gain2 = 1'b0;
    wire sel1b, sel2b, sel3b, sel4b, pol, hold1b, hold2b, gainq0, gainq1, gainq2, ready;

    seq_cosim dut (
        .clk(clk), .pd(pd), .gain0(gain0), .gain1(gain1), .gain2(gain2),
        .sel1b(sel1b), .sel2b(sel2b), .sel3b(sel3b), .sel4b(sel4b), .pol(pol),
        .hold1b(hold1b), .hold2b(hold2b), .gainq0(gainq0), .gainq1(gainq1),
        .gainq2(gainq2), .ready(ready)
    );

    always #500 clk = ~clk;

    // one line a cycle, 10 ns before the rising edge, with the pins
    // that reset high turned back to their true level
    initial begin
        #750 pd = 1'b0;
        repeat (48) begin
            #990;
            $display("%0t %b%b%b%b %b %b%b %b%b%b %b", $time, ~sel1b, ~sel2b, ~sel3b, ~sel4b, pol,
                     ~hold1b, ~hold2b, gainq0, gainq1, gainq2, ready);
            #10;
        end
        $finish;
    end

endmodule
