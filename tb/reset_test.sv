// Reset test of the riolock logic
`timescale 1ps / 1ps

module reset_test;

    localparam int REF_HALF_PS   = 1250;
    localparam int DIV_HALF_PS   = 800;
    localparam int KNOWN_CYCLES  = 4;
    localparam int RUN_CYCLES    = 2000;
    localparam int OUTPUT_BITS   = 17;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       ring_running = 1'b0;
    logic       reset_n;
    logic       wide = 1'b0;
    logic       below = 1'b0;
    logic       above = 1'b0;
    logic [1:0] address = 2'd0;
    logic [7:0] write_data = 8'd0;
    logic       write_enable = 1'b0;

    logic       clk_ctl;
    logic [7:0] read_data;
    logic       enable;
    logic       hold;
    logic [2:0] band;
    logic [1:0] swallow;
    logic       lock;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int checks = 0;

    riolock_logic dut (.*);

    assign outputs = {clk_ctl, read_data, enable, hold, band, swallow, lock};

    // clocks; the ring and its divider run only 200 ns after enable
    always #REF_HALF_PS clk_ref = ~clk_ref;
    always #DIV_HALF_PS clk_div = ring_running ? ~clk_div : 1'b0;
    always @(posedge enable) #200000 ring_running = 1'b1;
    always @(negedge enable) ring_running = 1'b0;

    // step through the registers on the bus
    always @(posedge clk_ctl) address <= #1 address + 2'd1;

    task automatic watch(input int cycles, input string phase);
        repeat (cycles) begin
            @(posedge clk_ref);
            #100;
            checks++;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
        $display("reset: %s, %0d reference cycles checked, %0d output bits unknown so far",
                 phase, cycles, $countones(unknown));
    endtask

    initial begin
        // reset from power-up
        reset_n = 1'b0;
        repeat (KNOWN_CYCLES) @(posedge clk_ref);
        watch(40, "reset held from power-up");

        // normal start
        #333 reset_n = 1'b1;
        watch(RUN_CYCLES, "after release");

        // reset asserted between clock edges while running
        #777 reset_n = 1'b0;
        repeat (KNOWN_CYCLES) @(posedge clk_ref);
        watch(40, "reset asserted while running");
        #333 reset_n = 1'b1;
        watch(RUN_CYCLES, "after second release");

        $display("reset: %0d checks, outputs known within %0d reference cycles of reset", checks,
                 KNOWN_CYCLES);
        $display("reset: unknown output bits = %0d", $countones(unknown));
        $finish;
    end

endmodule
