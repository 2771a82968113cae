// ==================================================================
// seq_ref.sv  Reference model of the sequencer outputs
// ==================================================================

`timescale 1ns / 1ps

module seq_ref #(
    parameter int SYNC_STAGES = 2,
    parameter int WAKE        = 12,
    parameter int STEPS       = 16
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [2:0] gain,
    output logic [4:1] sel,
    output logic       pol,
    output logic       hold1,
    output logic       hold2,
    output logic [2:0] gain_q,
    output logic       ready,
    output int         step,
    output int         taken,
    output int         refused
);

    // Rising edges are counted from the first one that pd no longer
    // holds. The reset synchroniser fills on the first SYNC_STAGES of
    // them, the next WAKE edges are wake cycles, and the edge after
    // those starts step 0.
    localparam int FIRST_STEP_EDGE = SYNC_STAGES + WAKE + 1;

    int         edges;
    logic [2:0] samples [0:SYNC_STAGES];

    // ------------------------------------------------------------------
    // Sequence tables
    // ------------------------------------------------------------------

    // groups closed, s4 to s1, by step within the half period
    function automatic logic [4:1] closed_groups(input int position);
        case (position % (STEPS / 2))
            0, 7:    return 4'b1111;
            1, 6:    return 4'b1110;
            2, 5:    return 4'b1100;
            default: return 4'b1000;
        endcase
    endfunction

    // negative half in the second eight steps
    function automatic logic polarity(input int position);
        return (position % STEPS) >= STEPS / 2;
    endfunction

    // ------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------

    task automatic rest();
        edges  = 0;
        step   = 0;
        sel    = 4'b1111;
        pol    = 1'b0;
        hold1  = 1'b1;
        hold2  = 1'b1;
        gain_q = 3'd0;
        ready  = 1'b0;
        for (int index = 0; index <= SYNC_STAGES; index++)
            samples[index] = 3'd0;
    endtask

    initial begin
        taken   = 0;
        refused = 0;
        rest();
    end

    always @(posedge pd)
        rest();

    // ------------------------------------------------------------------
    // Rising edge: gain samples, wake, step and groups
    // ------------------------------------------------------------------

    always @(posedge clk) begin
        if (!pd) begin
            edges++;

            for (int index = SYNC_STAGES; index > 0; index--)
                samples[index] = samples[index - 1];
            samples[0] = gain;

            if (edges >= FIRST_STEP_EDGE) begin
                step  = (edges - FIRST_STEP_EDGE) % STEPS;
                hold1 = 1'b0;
                sel   = closed_groups(step);
            end
        end
    end

    // ------------------------------------------------------------------
    // Falling edge: next polarity, holds, ready, gain code
    // ------------------------------------------------------------------

    // At the falling edge of step 0 the synchroniser shows the pins of
    // SYNC_STAGES - 1 edges back, and the sample before it is one edge older.
    always @(negedge clk) begin
        if (!pd && edges >= FIRST_STEP_EDGE) begin
            pol   = polarity(step + 1);
            hold2 = 1'b0;
            ready = edges > FIRST_STEP_EDGE;

            if (step == 0) begin
                if (samples[SYNC_STAGES - 1] !== samples[SYNC_STAGES]) begin
                    refused++;
                end else begin
                    if (samples[SYNC_STAGES - 1] !== gain_q)
                        taken++;
                    gain_q = samples[SYNC_STAGES - 1];
                end
            end
        end
    end

endmodule
