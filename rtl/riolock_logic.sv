// riolock control logic

module riolock_logic (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       reset_n,

    input  logic       wide,
    input  logic       below,
    input  logic       above,

    output logic       clk_ctl,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    output logic       enable,
    output logic       hold,
    output logic [2:0] band,
    output logic [1:0] swallow,
    output logic       lock
);

    logic       ref_reset_n;
    logic       ctl_reset_n;
    logic       div_reset_n;
    logic [1:0] ref_count;
    logic [1:0] below_sync;
    logic [1:0] above_sync;

    logic       run;
    logic       restart;
    logic       research;
    logic       manual;
    logic [2:0] manual_band;
    logic       toggle;
    logic       counter_ready;
    logic       count_valid;
    logic [6:0] count;
    logic       arm;
    logic       quiet_full;
    logic       burst;
    logic       lost;
    logic       failed;
    logic [3:0] state;

    // reset release in each clock domain
    reset_sync ref_reset (.clk(clk_ref), .reset_n, .sync_reset_n(ref_reset_n));
    reset_sync ctl_reset (.clk(clk_ctl), .reset_n, .sync_reset_n(ctl_reset_n));
    reset_sync div_reset (.clk(clk_div), .reset_n, .sync_reset_n(div_reset_n));

    // divide the reference by four
    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n)
            ref_count <= 2'd0;
        else
            ref_count <= ref_count + 2'd1;

    // drive clk_ctl through a kept buffer, on whose output timing creates the divided clock
    clock_buffer ctl_buffer (.in(ref_count[1]), .out(clk_ctl));

    // synchronise the monitor flags
    always_ff @(posedge clk_ctl or negedge ctl_reset_n)
        if (!ctl_reset_n) begin
            below_sync <= 2'b00;
            above_sync <= 2'b00;
        end else begin
            below_sync <= {below_sync[0], below};
            above_sync <= {above_sync[0], above};
        end

    frequency_counter counter (
        .clk_ctl, .ctl_reset_n, .clk_div, .div_reset_n,
        .toggle, .ready(counter_ready), .result_valid(count_valid), .result(count)
    );

    wide_monitor monitor (
        .clk_ref, .ref_reset_n, .wide, .arm, .locked(lock), .quiet_full, .burst
    );

    sequencer control (
        .clk(clk_ctl), .reset_n(ctl_reset_n),
        .run, .restart, .research, .manual, .manual_band,
        .below(below_sync[1]), .above(above_sync[1]),
        .toggle, .counter_ready, .count_valid, .count,
        .arm, .quiet_full, .burst,
        .enable, .hold, .band, .lock, .lost, .failed, .state
    );

    registers bus (
        .clk(clk_ctl), .reset_n(ctl_reset_n),
        .address, .write_data, .write_enable, .read_data,
        .hold, .band, .lock, .lost, .failed, .state,
        .run, .restart, .research, .manual, .manual_band, .swallow
    );

endmodule
