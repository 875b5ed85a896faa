// Reset synchroniser

module reset_sync (
    input  logic clk,
    input  logic reset_n,
    output logic sync_reset_n
);

    logic [1:0] stages;

    // assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};

    assign sync_reset_n = stages[1];

endmodule
