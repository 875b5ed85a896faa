// Start-up, band search and lock sequencer

module sequencer (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       run,
    input  logic       restart,
    input  logic       research,
    input  logic       manual,
    input  logic [2:0] manual_band,
    input  logic       below,
    input  logic       above,

    output logic       toggle,
    input  logic       counter_ready,
    input  logic       count_valid,
    input  logic [6:0] count,

    output logic       arm,
    input  logic       quiet_full,
    input  logic       burst,

    output logic       enable,
    output logic       hold,
    output logic [2:0] band,
    output logic       lock,
    output logic       lost,
    output logic       failed,
    output logic [3:0] state
);

    localparam logic [3:0] IDLE         = 4'd0;
    localparam logic [3:0] START        = 4'd1;
    localparam logic [3:0] SEARCH_WAIT  = 4'd2;
    localparam logic [3:0] SEARCH_COUNT = 4'd3;
    localparam logic [3:0] SEARCH_READ  = 4'd4;
    localparam logic [3:0] STEP         = 4'd5;
    localparam logic [3:0] SETTLE       = 4'd6;
    localparam logic [3:0] CHECK        = 4'd7;
    localparam logic [3:0] DETECT       = 4'd8;
    localparam logic [3:0] LOCKED       = 4'd9;
    localparam logic [3:0] FAILED       = 4'd10;

    // times in 10 ns control cycles, loaded as count - 1
    localparam logic [5:0] START_CYCLES   = 6'd20;
    localparam logic [5:0] WAIT_CYCLES    = 6'd5;
    localparam logic [5:0] WINDOW_CYCLES  = 6'd8;
    localparam logic [5:0] RESULT_CYCLES  = 6'd16;
    localparam logic [5:0] SETTLE_CYCLES  = 6'd50;
    localparam logic [6:0] TARGET_COUNT   = 7'd32;

    logic [5:0] timer;
    logic [2:0] trial;
    logic       stepped;
    logic       last_up;
    logic       reversed;
    logic [2:0] window_timer;
    logic [1:0] windows;
    logic signed [4:0] difference;

    logic [2:0]        search_band;
    logic signed [7:0] window_error;
    logic signed [4:0] window_step;
    logic signed [5:0] difference_sum;
    logic signed [4:0] difference_next;
    logic              difference_ok;
    logic              in_window;

    // drop the trial bit when the band runs fast
    assign search_band = count > TARGET_COUNT ? band & ~trial : band;

    // running count difference, saturated at -8 and +7
    assign window_error    = $signed({1'b0, count}) - $signed({1'b0, TARGET_COUNT});
    assign window_step     = window_error > 8'sd7 ? 5'sd7
                           : window_error < -8'sd8 ? -5'sd8 : window_error[4:0];
    assign difference_sum  = difference + window_step;
    assign difference_next = difference_sum > 6'sd7 ? 5'sd7
                           : difference_sum < -6'sd8 ? -5'sd8 : difference_sum[4:0];
    assign difference_ok   = difference >= -5'sd1 && difference <= 5'sd1;
    assign in_window       = !below && !above;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state        <= IDLE;
            timer        <= 6'd0;
            trial        <= 3'b000;
            band         <= 3'd0;
            enable       <= 1'b0;
            hold         <= 1'b1;
            lock         <= 1'b0;
            lost         <= 1'b0;
            failed       <= 1'b0;
            toggle       <= 1'b0;
            arm          <= 1'b0;
            stepped      <= 1'b0;
            last_up      <= 1'b0;
            reversed     <= 1'b0;
            window_timer <= 3'd0;
            windows      <= 2'd0;
            difference   <= 5'sd0;
        end else begin
            toggle <= 1'b0;
            lost   <= 1'b0;
            if (timer != 6'd0)
                timer <= timer - 6'd1;
            arm <= (state == DETECT || state == LOCKED) && in_window && difference_ok;

            // count windows while the loop is watched
            if (state == DETECT || state == LOCKED) begin
                window_timer <= window_timer - 3'd1;
                if (window_timer == 3'd0) begin
                    if (counter_ready) begin
                        toggle <= 1'b1;
                        if (windows != 2'd2)
                            windows <= windows + 2'd1;
                    end else
                        difference <= -5'sd8;
                end
                if (count_valid && windows == 2'd2)
                    difference <= difference_next;
            end

            if (!run) begin
                state  <= IDLE;
                enable <= 1'b0;
                hold   <= 1'b1;
                lock   <= 1'b0;
                failed <= 1'b0;
            end else if ((restart || research) && state != IDLE && state != START) begin
                begin_sequence();
            end else begin
                case (state)
                    IDLE: begin
                        state  <= START;
                        enable <= 1'b1;
                        hold   <= 1'b1;
                        timer  <= START_CYCLES - 6'd1;
                    end

                    START:
                        if (timer == 6'd0)
                            begin_sequence();

                    // binary search with the loop held at vmid
                    SEARCH_WAIT:
                        if (timer == 6'd0) begin
                            if (counter_ready) begin
                                toggle <= 1'b1;
                                state  <= SEARCH_COUNT;
                                timer  <= WINDOW_CYCLES - 6'd1;
                            end else
                                next_trial(band);
                        end

                    SEARCH_COUNT:
                        if (timer == 6'd0) begin
                            if (counter_ready) begin
                                toggle <= 1'b1;
                                state  <= SEARCH_READ;
                                timer  <= RESULT_CYCLES - 6'd1;
                            end else
                                next_trial(band);
                        end

                    // A missing result means no divider clock, which is read as too slow.
                    SEARCH_READ:
                        if (count_valid)
                            next_trial(search_band);
                        else if (timer == 6'd0)
                            next_trial(band);

                    // band check with the loop closed
                    STEP:
                        if (timer == 6'd0) begin
                            state <= SETTLE;
                            hold  <= 1'b0;
                            timer <= SETTLE_CYCLES - 6'd1;
                        end

                    SETTLE:
                        if (timer == 6'd0)
                            state <= CHECK;

                    CHECK:
                        if (manual || in_window)
                            begin_detect();
                        else if (below ? band == 3'd0 : band == 3'd7)
                            fail();
                        else if (stepped && last_up != above && reversed)
                            fail();
                        else begin
                            if (stepped && last_up != above)
                                reversed <= 1'b1;
                            stepped <= 1'b1;
                            last_up <= above;
                            band    <= above ? band + 3'd1 : band - 3'd1;
                            state   <= STEP;
                            hold    <= 1'b1;
                            timer   <= WAIT_CYCLES - 6'd1;
                        end

                    // lock detection
                    // The running difference restarts at lock, so that slips during the
                    // pull-in are not held against the locked loop.
                    DETECT:
                        if (!manual && !in_window)
                            state <= CHECK;
                        else if (!difference_ok)
                            difference <= 5'sd0;
                        else if (arm && quiet_full) begin
                            state      <= LOCKED;
                            lock       <= 1'b1;
                            difference <= 5'sd0;
                            reversed   <= 1'b0;
                            stepped    <= 1'b0;
                        end

                    LOCKED:
                        if (burst || !in_window || !difference_ok) begin
                            lock <= 1'b0;
                            lost <= 1'b1;
                            if (manual)
                                begin_detect();
                            else
                                state <= CHECK;
                        end

                    FAILED: ;

                    default:
                        state <= IDLE;
                endcase
            end
        end

    task automatic begin_sequence();
        lock     <= 1'b0;
        failed   <= 1'b0;
        stepped  <= 1'b0;
        reversed <= 1'b0;
        hold     <= 1'b1;
        timer    <= WAIT_CYCLES - 6'd1;
        if (manual) begin
            band  <= manual_band;
            state <= STEP;
        end else begin
            band  <= 3'b100;
            trial <= 3'b100;
            state <= SEARCH_WAIT;
        end
    endtask

    task automatic next_trial(input logic [2:0] kept);
        if (trial == 3'b001) begin
            band  <= kept;
            state <= SETTLE;
            hold  <= 1'b0;
            timer <= SETTLE_CYCLES - 6'd1;
        end else begin
            band  <= kept | (trial >> 1);
            trial <= trial >> 1;
            state <= SEARCH_WAIT;
            timer <= WAIT_CYCLES - 6'd1;
        end
    endtask

    task automatic begin_detect();
        state        <= DETECT;
        window_timer <= WINDOW_CYCLES[2:0] - 3'd1;
        windows      <= 2'd0;
        difference   <= 5'sd0;
    endtask

    task automatic fail();
        state  <= FAILED;
        failed <= 1'b1;
        hold   <= 1'b1;
        lock   <= 1'b0;
    endtask

endmodule
