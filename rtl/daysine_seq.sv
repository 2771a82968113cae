// ==================================================================
// daysine_seq.sv  Step, polarity and wake-up sequencer
// ==================================================================

module daysine_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] gain,
    output logic [4:1] sel,
    output logic       pol,
    output logic       hold1,
    output logic       hold2,
    output logic [2:0] gain_q,
    output logic       ready
);

    localparam logic [3:0] WAKE = 4'd12;

    logic [1:0] sync;
    logic [2:0] gain_sync1;
    logic [2:0] gain_sync2;
    logic [2:0] gain_previous;
    logic [3:0] count;
    logic [3:0] step_next;
    logic [2:0] phase_next;
    logic [1:0] distance_next;
    logic [3:1] select;

    // ------------------------------------------------------------------
    // Next step decode
    // ------------------------------------------------------------------

    // Outputs are registered from the next step value, so sel and pol
    // come straight from flops and never glitch.
    assign step_next     = count + 4'd1;
    assign phase_next    = step_next[2:0];
    assign distance_next = phase_next[2] ? ~phase_next[1:0] : phase_next[1:0];

    // sel[4] is closed in every step, so it comes from a tie cell.
    assign sel = {1'b1, select};

    // ------------------------------------------------------------------
    // Rising edge: synchronisers, wake count, step
    // ------------------------------------------------------------------

    // Only sync[0] and gain_sync1 have data inputs that can differ from
    // their reset values at pd release, so only the first stages of the
    // two synchronisers see an asynchronous edge.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync          <= 2'b00;
            gain_sync1    <= 3'd0;
            gain_sync2    <= 3'd0;
            gain_previous <= 3'd0;
            count         <= 4'd0;
            hold1         <= 1'b1;
            select        <= 3'b111;
        end else begin
            sync          <= {sync[0], 1'b1};
            gain_sync1    <= gain;
            gain_sync2    <= gain_sync1;
            gain_previous <= gain_sync2;

            if (sync[1]) begin
                if (!hold1) begin
                    count    <= step_next;
                    select   <= {distance_next <= 2'd2,
                                 distance_next <= 2'd1,
                                 distance_next == 2'd0};
                end else if (count == WAKE) begin
                    count    <= 4'd0;
                    hold1    <= 1'b0;
                end else begin
                    count    <= step_next;
                end
            end
        end
    end

    // ------------------------------------------------------------------
    // Falling edge: polarity, second hold, gain code, ready
    // ------------------------------------------------------------------

    // pol is set half a cycle ahead of its step. Changed inside p1, it
    // swung the input capacitors from one reference to the other while
    // OTA1 was in reset, and the reset did not recover before p1 ended.
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            pol    <= 1'b0;
            hold2  <= 1'b1;
            gain_q <= 3'd0;
            ready  <= 1'b0;
        end else begin
            if (!hold1)
                pol <= step_next[3];
            hold2 <= hold1;
            ready <= !hold2;

            // The code is taken only when the last two synchronised samples
            // agree. A pin change inside the sampling window of one edge then
            // gives the old or the new code, never a mix of their bits.
            if (!hold1 && count == 4'd0 && gain_sync2 == gain_previous)
                gain_q <= gain_sync2;
        end
    end

endmodule
