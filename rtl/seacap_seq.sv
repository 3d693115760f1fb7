// Seacap wake-up sequencer

module seacap_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic [3:0] COUNT,
    output logic       HOLD,
    output logic       READY
);

    localparam logic [3:0] HOLD_EDGES = 4'd2;
    localparam logic [3:0] MIN_COUNT  = 4'd6;

    logic [3:0] edges;
    logic [3:0] edges_next;
    logic [3:0] limit;

    // Clamp the programmed count
    assign limit = (COUNT < MIN_COUNT) ? MIN_COUNT : COUNT;

    // Count edges until READY
    // READY rises once the count reaches or passes the limit, so a COUNT lowered while counting
    // ends the count at the next CLK rise. The limit is 15 at most, so the count never wraps.
    assign edges_next = READY ? edges : edges + 4'd1;

    // Register both outputs so that neither can glitch while the count ripples
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            edges <= 4'd0;
            HOLD  <= 1'b1;
            READY <= 1'b0;
        end else begin
            edges <= edges_next;
            HOLD  <= edges_next < HOLD_EDGES;
            READY <= READY | (edges_next >= limit);
        end
    end

endmodule
