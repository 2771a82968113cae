// ==================================================================
// seq_tb.sv  Self-checking sequencer bench against seq_ref
// ==================================================================

`timescale 1ns / 1ps

module seq_tb;

    localparam realtime PERIOD      = 1000.0;
    localparam realtime HALF        = PERIOD / 2;
    localparam realtime LEAD        = 10.0;
    localparam int      STEPS       = 16;
    localparam int      SHOWN       = 40;
    localparam int      RELEASES    = 20;
    localparam int      MIN_TAKEN   = 100;
    localparam int      MIN_REFUSED = 10;

    logic       clk  = 1'b0;
    logic       pd   = 1'b0;
    logic [2:0] gain = 3'd5;

    logic [4:1] sel,    sel_ref;
    logic       pol,    pol_ref;
    logic       hold1,  hold1_ref;
    logic       hold2,  hold2_ref;
    logic [2:0] gain_q, gain_q_ref;
    logic       ready,  ready_ref;
    int         step;
    int         taken;
    int         refused;

    int checks   = 0;
    int failures = 0;
    int unknowns = 0;
    int shown    = 0;
    int releases = 0;
    int changes  = 0;

    // codes in which every bit turns both ways, 3 and 4 next to each other
    logic [2:0] codes [0:7] = '{3'd3, 3'd4, 3'd7, 3'd0, 3'd6, 3'd1, 3'd2, 3'd5};

    // change offsets after the rising edge of a step
    realtime positions [0:5] = '{1.0, 250.0, 499.0, 501.0, 750.0, 999.0};

    // steps whose rising edge a skewed change straddles, the last two
    // samples before step 0 among them
    int skewed [0:3] = '{14, 15, 0, 1};

    // release offsets after a rising edge, close to both edges and across the period
    realtime offsets [0:RELEASES - 1] = '{0.1, 1.0, 5.0, 100.0, 200.0, 300.0, 400.0,
                                          495.0, 499.0, 499.9, 500.1, 501.0, 505.0,
                                          600.0, 700.0, 800.0, 900.0, 995.0, 999.0, 999.9};

    // ------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------

    daysine_seq dut (
        .clk    (clk),
        .pd     (pd),
        .gain   (gain),
        .sel    (sel),
        .pol    (pol),
        .hold1  (hold1),
        .hold2  (hold2),
        .gain_q (gain_q),
        .ready  (ready)
    );

    seq_ref model (
        .clk     (clk),
        .pd      (pd),
        .gain    (gain),
        .sel     (sel_ref),
        .pol     (pol_ref),
        .hold1   (hold1_ref),
        .hold2   (hold2_ref),
        .gain_q  (gain_q_ref),
        .ready   (ready_ref),
        .step    (step),
        .taken   (taken),
        .refused (refused)
    );

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task automatic report(input string name, input logic [4:0] got, input logic [4:0] want,
                          input bit unknown);
        if (unknown)
            unknowns++;
        if (got !== want) begin
            failures++;
            if (shown < SHOWN)
                $display("mismatch %0t ns %s got %b expected %b", $realtime, name, got, want);
            else if (shown == SHOWN)
                $display("further mismatches are counted, not shown");
            shown++;
        end
    endtask

    task automatic check();
        checks++;
        report("sel",    5'(sel),    5'(sel_ref),    $isunknown(sel));
        report("pol",    5'(pol),    5'(pol_ref),    $isunknown(pol));
        report("hold1",  5'(hold1),  5'(hold1_ref),  $isunknown(hold1));
        report("hold2",  5'(hold2),  5'(hold2_ref),  $isunknown(hold2));
        report("gain_q", 5'(gain_q), 5'(gain_q_ref), $isunknown(gain_q));
        report("ready",  5'(ready),  5'(ready_ref),  $isunknown(ready));
    endtask

    // Outputs are compared LEAD before every clock edge, where both the
    // zero-delay RTL and the unit-delay gates have settled.
    initial begin
        #(HALF - LEAD);
        forever begin
            check();
            #(HALF);
        end
    end

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    // LEAD before the rising edge that starts the given step
    task automatic before_step(input int target);
        do begin
            @(negedge clk);
            #(HALF - LEAD);
        end while (hold1_ref || (step + 1) % STEPS != target);
    endtask

    task automatic periods(input int count);
        repeat (count)
            before_step(0);
    endtask

    task automatic next_code();
        gain = codes[changes % 8];
        changes++;
    endtask

    // all bits at once, at an offset from the rising edge of a step
    task automatic change_at(input int target, input realtime offset);
        before_step(target);
        #(LEAD + offset);
        next_code();
    endtask

    // Bits in first change 1 ns before the rising edge of a step and the
    // rest 1 ns after it, so that the edge samples a code that is neither
    // the old nor the new one.
    task automatic change_skewed(input int target, input logic [2:0] code, input logic [2:0] first);
        before_step(target);
        #(LEAD - 1.0);
        gain = (gain & ~first) | (code & first);
        #2.0;
        gain = code;
        changes++;
    endtask

    // pd rises at an offset into a step and falls at an offset after a
    // rising edge a few cycles later.
    task automatic pulse_pd(input int target, input realtime assert_offset, input realtime release_offset);
        before_step(target);
        #(LEAD + assert_offset);
        pd = 1'b1;
        #5.0;
        check();

        next_code();
        @(negedge clk);
        #(HALF - LEAD);
        #(3 * PERIOD);
        #(LEAD + release_offset);
        pd = 1'b0;
        releases++;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, "", 1);

        // power-up with pd high, first release 250 ns into a low phase
        #10.0;
        pd = 1'b1;
        #5.0;
        check();
        repeat (2)
            @(negedge clk);
        #(HALF / 2);
        pd = 1'b0;
        releases++;
        periods(3);

        // one code change at every position of the period
        for (int target = 0; target < STEPS; target++) begin
            foreach (positions[index]) begin
                change_at(target, positions[index]);
                periods(2);
            end
        end

        // 3 to 4 and back with skewed bits at the sampling edges and at step 0
        before_step(8);
        #(LEAD + 250.0);
        gain = 3'd3;
        changes++;
        periods(2);
        foreach (skewed[index]) begin
            change_skewed(skewed[index], 3'd4, 3'b100);
            periods(2);
            change_skewed(skewed[index], 3'd3, 3'b100);
            periods(2);
            change_skewed(skewed[index], 3'd4, 3'b011);
            periods(2);
            change_skewed(skewed[index], 3'd3, 3'b011);
            periods(2);
        end

        // pd asserted mid-period, released across the clock period
        foreach (offsets[index]) begin
            pulse_pd((3 + 5 * index) % STEPS, (index % 2) ? 700.0 : 300.0, offsets[index]);
            periods(2);
        end

        // pd asserted during the wake cycles
        pulse_pd(6, 450.0, 250.0);
        #(8.3 * PERIOD);
        pd = 1'b1;
        #5.0;
        check();
        #(2.0 * PERIOD);
        pd = 1'b0;
        releases++;
        periods(2);

        // a 20 ns pd pulse inside a high phase
        before_step(5);
        #(LEAD + 100.0);
        pd = 1'b1;
        #5.0;
        check();
        #15.0;
        pd = 1'b0;
        releases++;
        periods(2);

        if (taken < MIN_TAKEN || refused < MIN_REFUSED)
            $fatal(1, "seq_tb stimulus too weak, %0d codes taken and %0d refused", taken, refused);

        $display("seq_tb summary checks %0d failures %0d unknown_outputs %0d", checks, failures, unknowns);
        $display("seq_tb stimulus changes %0d taken %0d refused %0d releases %0d",
                 changes, taken, refused, releases);
        $display("seq_tb end");
        $finish;
    end

    // The sequence above ends at 5.2 ms, so a run past 12 ms has hung.
    initial begin
        #(12.0e6);
        $fatal(1, "seq_tb did not finish");
    end

endmodule
