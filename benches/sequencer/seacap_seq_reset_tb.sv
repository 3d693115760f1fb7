// Wake-up sequencer reset test

`timescale 1ns / 1ps

module seacap_seq_reset_tb;

    localparam real PERIOD = 7812.5;
    localparam int DESIGNS = 4;
    localparam int CLOCKS_AFTER = 20;
    localparam logic [4*DESIGNS-1:0] COUNTS = {4'd15, 4'd9, 4'd6, 4'd0};

    logic clk = 1'b0;
    logic pd = 1'bx;
    wire [DESIGNS-1:0] hold;
    wire [DESIGNS-1:0] ready;

    bit watching = 1'b0;
    int checks = 0;
    int unknowns = 0;

    always #(PERIOD / 2) clk = ~clk;

    // One design for each COUNT, all starting from unknown state
    genvar index;
    for (index = 0; index < DESIGNS; index++) begin : sequencer
`ifdef GATES
        seacap_seq dut (
            .CLK(clk), .PD(pd),
            .\COUNT[0] (COUNTS[4*index]), .\COUNT[1] (COUNTS[4*index+1]),
            .\COUNT[2] (COUNTS[4*index+2]), .\COUNT[3] (COUNTS[4*index+3]),
            .HOLD(hold[index]), .READY(ready[index])
        );
`else
        seacap_seq dut (.CLK(clk), .PD(pd), .COUNT(COUNTS[4*index +: 4]), .HOLD(hold[index]), .READY(ready[index]));
`endif
    end

    // Count unknown outputs
    task automatic check(input string where);
        checks = checks + 1;
        for (int index = 0; index < DESIGNS; index++) begin
            if ($isunknown(hold[index])) begin
                unknowns = unknowns + 1;
                $display("unknown HOLD at %0.3f ns (%s): COUNT %0d, PD %b, HOLD %b", $realtime, where, COUNTS[4*index +: 4], pd, hold[index]);
            end
            if ($isunknown(ready[index])) begin
                unknowns = unknowns + 1;
                $display("unknown READY at %0.3f ns (%s): COUNT %0d, PD %b, READY %b", $realtime, where, COUNTS[4*index +: 4], pd, ready[index]);
            end
        end
    endtask

    // Check after every edge once PD has been asserted
    always @(posedge clk) begin
        #1 if (watching) check("after CLK rise");
    end

    always @(negedge clk) begin
        #1 if (watching) check("after CLK fall");
    end

    always @(pd) begin
        #1 if (watching) check(pd ? "after PD rise" : "after PD fall");
    end

    // Assert PD from unknown, then release it
    initial begin
        $display("sequencer reset test: %0d designs from unknown state", DESIGNS);
        repeat (2) @(posedge clk);
        #(PERIOD / 3) pd = 1'b1;
        watching = 1'b1;
        $display("PD asserted at %0.1f us", $realtime / 1000.0);

        repeat (3) @(posedge clk);
        #(PERIOD / 3) pd = 1'b0;
        $display("PD released at %0.1f us", $realtime / 1000.0);

        repeat (CLOCKS_AFTER) @(posedge clk);
        #(PERIOD / 2) check("end");

        // Fail the run if the designs never reached READY
        if (ready !== {DESIGNS{1'b1}}) $fatal(1, "READY is %b after %0d clocks, not all high", ready, CLOCKS_AFTER);

        $display("%0d check points", checks);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
