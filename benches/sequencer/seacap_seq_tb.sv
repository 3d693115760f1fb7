// Wake-up sequencer testbench

`timescale 1ns / 1ps

module seacap_seq_tb;

    localparam real PERIOD = 7812.5;
    localparam real PULSE = 20.0;
    localparam real NEAR = 2.0;
    localparam int HOLD_CLOCKS = 2;
    localparam int LEAST_COUNT = 6;
    localparam logic [3:0] FIRST_COUNT = 4'd12;
    localparam logic [3:0] LOWERED_COUNT = 4'd6;
    localparam int LOWERED_AT = 8;
    localparam logic [3:0] RAISED_COUNT = 4'd15;
    localparam int RAISED_AT = 3;
    localparam int RAISED_AFTER_READY_AT = 8;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic [3:0] count = 4'd0;
    wire        hold;
    wire        ready;

    integer seed = 20931;
    int rises = 0;
    bit model_ready = 1'b0;
    int checks = 0;
    int failures = 0;
    bit reached_ready [16];

`ifdef GATES
    seacap_seq dut (
        .CLK(clk), .PD(pd),
        .\COUNT[0] (count[0]), .\COUNT[1] (count[1]), .\COUNT[2] (count[2]), .\COUNT[3] (count[3]),
        .HOLD(hold), .READY(ready)
    );
`else
    seacap_seq dut (.CLK(clk), .PD(pd), .COUNT(count), .HOLD(hold), .READY(ready));
`endif

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // The model counts CLK rises seen with PD low since PD last rose. HOLD follows from that
    // number alone, and READY is set at the first rise at which it reaches the clamped COUNT of
    // that moment and stays set until PD rises. A COUNT lowered while counting therefore gives
    // READY at the next rise, and one raised after READY leaves READY high.
    always @(posedge pd) begin
        rises = 0;
        model_ready = 1'b0;
    end

    always @(posedge clk) begin
        if (pd === 1'b0) begin
            rises = rises + 1;
            if (rises >= clocks_to_ready(count)) model_ready = 1'b1;
        end
    end

    function automatic int clocks_to_ready(input logic [3:0] programmed);
        return (programmed < LEAST_COUNT) ? LEAST_COUNT : int'(programmed);
    endfunction

    function automatic logic expected_hold();
        return pd || rises < HOLD_CLOCKS;
    endfunction

    function automatic logic expected_ready();
        return !pd && model_ready;
    endfunction

    // Compare outputs with the model
    task automatic check(input string where);
        logic want_hold;
        logic want_ready;
        want_hold = expected_hold();
        want_ready = expected_ready();
        checks = checks + 1;
        if (want_ready) reached_ready[count] = 1'b1;
        if (hold !== want_hold || ready !== want_ready) begin
            failures = failures + 1;
            $display("mismatch at %0.3f ns (%s): COUNT %0d, PD %b, rises %0d, HOLD %b (model %b), READY %b (model %b)",
                     $realtime, where, count, pd, rises, hold, want_hold, ready, want_ready);
        end
    endtask

    // Check after every CLK edge and every PD edge
    always @(posedge clk) begin
        #1 check("after CLK rise");
    end

    always @(negedge clk) begin
        #1 check("after CLK fall");
    end

    always @(pd) begin
        #1 check(pd ? "after PD rise" : "after PD fall");
    end

    function automatic real random_offset();
        return 200.0 + real'($unsigned($random(seed)) % 7400);
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Stimulus steps, each timed from a CLK rise
    task automatic set_pd_mid_period(input logic level);
        @(posedge clk);
        #(random_offset()) pd = level;
    endtask

    task automatic release_before_rise();
        @(posedge clk);
        #(PERIOD - NEAR) pd = 1'b0;
    endtask

    task automatic pulse_after_rise();
        @(posedge clk);
        #(NEAR) pd = 1'b1;
        #(PULSE) pd = 1'b0;
    endtask

    task automatic pulse_before_rise();
        @(posedge clk);
        #(PERIOD - NEAR - PULSE) pd = 1'b1;
        #(PULSE) pd = 1'b0;
    endtask

    task automatic pulse_at_fall();
        @(posedge clk);
        #(PERIOD / 2 - PULSE / 2) pd = 1'b1;
        #(PULSE) pd = 1'b0;
    endtask

    task automatic pulse_mid_period();
        @(posedge clk);
        #(random_offset()) pd = 1'b1;
        #(PULSE) pd = 1'b0;
    endtask

    task automatic wait_rises(input int number);
        repeat (number) @(posedge clk);
    endtask

    // Expect READY and HOLD to keep their levels for two full counts
    task automatic expect_ready_held(input string after);
        repeat (2 * 16) begin
            @(posedge clk);
            #1;
            if (hold !== 1'b0 || ready !== 1'b1) begin
                failures = failures + 1;
                $display("HOLD %b, READY %b at %0.3f ns after %s, not 0 and 1", hold, ready, $realtime, after);
            end
        end
    endtask

    // Lower COUNT in the middle of a count, then expect READY at the next rise and HOLD low
    task automatic lower_count_while_counting();
        count = FIRST_COUNT;
        set_pd_mid_period(1'b0);
        wait_rises(LOWERED_AT);
        #(PERIOD / 4) count = LOWERED_COUNT;

        // Check a little after the change, so that a READY decoded from COUNT can show
        #(NEAR);
        if (ready !== 1'b0) begin
            failures = failures + 1;
            $display("READY is %b before the rise after COUNT was lowered, not 0", ready);
        end
        @(posedge clk);
        #1;
        if (ready !== 1'b1) begin
            failures = failures + 1;
            $display("READY is %b at the rise after COUNT was lowered from %0d to %0d, not 1",
                     ready, FIRST_COUNT, LOWERED_COUNT);
        end
        expect_ready_held("COUNT was lowered");
        set_pd_mid_period(1'b1);
        wait_rises(2);
        $display("COUNT lowered from %0d to %0d at rise %0d, done at %0.1f us, %0d failures so far",
                 FIRST_COUNT, LOWERED_COUNT, LOWERED_AT, $realtime / 1000.0, failures);
    endtask

    // Raise COUNT in the middle of a count, then expect READY at the raised count and not before
    task automatic raise_count_while_counting();
        count = LOWERED_COUNT;
        set_pd_mid_period(1'b0);
        wait_rises(RAISED_AT);
        #(PERIOD / 4) count = RAISED_COUNT;
        #(NEAR);
        if (ready !== 1'b0) begin
            failures = failures + 1;
            $display("READY is %b right after COUNT was raised, not 0", ready);
        end
        for (int rise = RAISED_AT + 1; rise <= int'(RAISED_COUNT); rise++) begin
            @(posedge clk);
            #1;
            if (ready !== (rise == int'(RAISED_COUNT))) begin
                failures = failures + 1;
                $display("READY is %b at rise %0d after COUNT was raised from %0d to %0d at rise %0d",
                         ready, rise, LOWERED_COUNT, RAISED_COUNT, RAISED_AT);
            end
        end
        expect_ready_held("READY at the raised count");
        set_pd_mid_period(1'b1);
        wait_rises(2);
        $display("COUNT raised from %0d to %0d at rise %0d, done at %0.1f us, %0d failures so far",
                 LOWERED_COUNT, RAISED_COUNT, RAISED_AT, $realtime / 1000.0, failures);
    endtask

    // Raise COUNT after READY, then expect READY to stay high
    task automatic raise_count_after_ready();
        count = LOWERED_COUNT;
        set_pd_mid_period(1'b0);
        wait_rises(RAISED_AFTER_READY_AT);
        #(PERIOD / 4) count = RAISED_COUNT;
        #(NEAR);
        if (ready !== 1'b1) begin
            failures = failures + 1;
            $display("READY is %b right after COUNT was raised past the count, not 1", ready);
        end
        expect_ready_held("COUNT was raised past the count");
        set_pd_mid_period(1'b1);
        wait_rises(2);
        $display("COUNT raised from %0d to %0d after READY at rise %0d, done at %0.1f us, %0d failures so far",
                 LOWERED_COUNT, RAISED_COUNT, RAISED_AFTER_READY_AT, $realtime / 1000.0, failures);
    endtask

    // Run every COUNT
    initial begin
        int limit;

        $display("sequencer testbench: COUNT 0 to 15, seed %0d", seed);
        for (int programmed = 0; programmed < 16; programmed++) begin
            count = programmed[3:0];
            limit = clocks_to_ready(count);
            wait_rises(2);

            // Release and assert again within HOLD
            set_pd_mid_period(1'b0);
            set_pd_mid_period(1'b1);
            wait_rises(1);

            // Release and assert again while counting
            set_pd_mid_period(1'b0);
            wait_rises(1 + random_below(limit - 2));
            set_pd_mid_period(1'b1);
            wait_rises(2);

            // Release just before a rise and run past READY
            release_before_rise();
            wait_rises(limit + 2 + random_below(3));

            // Short pulses after READY, between and near CLK edges
            pulse_mid_period();
            wait_rises(limit + 1);
            pulse_after_rise();
            wait_rises(limit + 1);
            pulse_before_rise();
            wait_rises(limit + 1);
            pulse_at_fall();
            wait_rises(limit + 1);

            // Assert after READY and hold power-down for two clocks
            set_pd_mid_period(1'b1);
            wait_rises(2);
            $display("COUNT %2d done at %0.1f us, %0d failures so far", programmed, $realtime / 1000.0, failures);
        end

        lower_count_while_counting();
        raise_count_while_counting();
        raise_count_after_ready();

        // Fail the run if any COUNT never reached READY
        foreach (reached_ready[programmed]) begin
            if (!reached_ready[programmed]) $fatal(1, "COUNT %0d never reached READY in the model", programmed);
        end

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
