// Wide-pulse runs on the reference

module wide_monitor (
    input  logic clk_ref,
    input  logic ref_reset_n,
    input  logic wide,
    input  logic arm,
    input  logic locked,
    output logic quiet_full,
    output logic burst
);

    localparam logic [7:0] QUIET_CYCLES = 8'd128;
    localparam logic [2:0] BURST_PULSES = 3'd4;

    logic       wide_sample;
    logic [7:0] quiet_run;
    logic [2:0] wide_run;

    // count runs of quiet and wide cycles
    // A burst is latched only while locked, since the pull-in before lock is full of them.
    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            wide_sample <= 1'b0;
            quiet_run   <= 8'd0;
            wide_run    <= 3'd0;
            burst       <= 1'b0;
        end else begin
            wide_sample <= wide;
            if (!arm) begin
                quiet_run <= 8'd0;
                wide_run  <= 3'd0;
            end else if (wide_sample) begin
                quiet_run <= 8'd0;
                if (wide_run != BURST_PULSES)
                    wide_run <= wide_run + 3'd1;
                if (locked && wide_run == BURST_PULSES - 3'd1)
                    burst <= 1'b1;
            end else begin
                wide_run <= 3'd0;
                if (quiet_run != QUIET_CYCLES)
                    quiet_run <= quiet_run + 8'd1;
            end
            if (!arm || !locked)
                burst <= 1'b0;
        end

    assign quiet_full = quiet_run == QUIET_CYCLES;

endmodule
