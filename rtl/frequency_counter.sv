// Divider-clock frequency counter

module frequency_counter (
    input  logic       clk_ctl,
    input  logic       ctl_reset_n,
    input  logic       clk_div,
    input  logic       div_reset_n,
    input  logic       toggle,
    output logic       ready,
    output logic       result_valid,
    output logic [6:0] result
);

    localparam logic [6:0] COUNT_MAX = 7'd127;

    logic       gate;
    logic       waiting;
    logic [1:0] done_sync;
    logic [1:0] gate_sync;
    logic       done;
    logic [6:0] count;

    // control side
    always_ff @(posedge clk_ctl or negedge ctl_reset_n)
        if (!ctl_reset_n) begin
            gate      <= 1'b0;
            waiting   <= 1'b0;
            done_sync <= 2'b00;
        end else begin
            done_sync <= {done_sync[0], done};
            if (toggle && !waiting) begin
                gate    <= ~gate;
                waiting <= 1'b1;
            end else if (waiting && done_sync[1] == gate)
                waiting <= 1'b0;
        end

    // result crosses from clk_div unsynchronised. It is stable from its capture until the
    // next gate edge, and no gate edge is sent before done has come back.
    assign ready        = !waiting;
    assign result_valid = waiting && done_sync[1] == gate;

    // divider side
    // Every gate edge closes one window and opens the next on the same clk_div edge, so
    // back-to-back windows lose no edge and their counts add up exactly.
    always_ff @(posedge clk_div or negedge div_reset_n)
        if (!div_reset_n) begin
            gate_sync <= 2'b00;
            done      <= 1'b0;
            count     <= 7'd0;
            result    <= 7'd0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1] != done) begin
                result <= count;
                count  <= 7'd1;
                done   <= gate_sync[1];
            end else if (count != COUNT_MAX)
                count <= count + 7'd1;
        end

endmodule
