// Control and status registers

module registers (
    input  logic       clk,
    input  logic       reset_n,

    input  logic [1:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    input  logic       hold,
    input  logic [2:0] band,
    input  logic       lock,
    input  logic       lost,
    input  logic       failed,
    input  logic [3:0] state,

    output logic       run,
    output logic       restart,
    output logic       research,
    output logic       manual,
    output logic [2:0] manual_band,
    output logic [1:0] swallow
);

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] DIVIDE  = 2'd1;
    localparam logic [1:0] BAND    = 2'd2;
    localparam logic [1:0] STATUS  = 2'd3;

    logic [1:0] divide;
    logic       lost_sticky;
    logic       refused;

    // writes
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            run         <= 1'b1;
            restart     <= 1'b0;
            research    <= 1'b0;
            manual      <= 1'b0;
            manual_band <= 3'd0;
            divide      <= 2'd2;
            lost_sticky <= 1'b0;
            refused     <= 1'b0;
        end else begin
            restart  <= 1'b0;
            research <= 1'b0;
            if (write_enable)
                case (address)
                    CONTROL: begin
                        run     <= write_data[0];
                        restart <= write_data[1];
                        manual  <= write_data[2];
                    end
                    DIVIDE:
                        if (write_data[1:0] == 2'd3)
                            refused <= 1'b1;
                        else begin
                            divide   <= write_data[1:0];
                            research <= 1'b1;
                        end
                    BAND:
                        manual_band <= write_data[2:0];
                    STATUS: begin
                        if (write_data[1])
                            lost_sticky <= 1'b0;
                        if (write_data[3])
                            refused <= 1'b0;
                    end
                endcase
            if (lost)
                lost_sticky <= 1'b1;
        end

    // The divider modulus changes only while the loop is held, so a write never reaches a
    // running loop and the two swallow bits move on one clock edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            swallow <= 2'd2;
        else if (hold)
            swallow <= divide;

    // registered reads
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            read_data <= 8'd0;
        else
            case (address)
                CONTROL: read_data <= {5'd0, manual, 1'b0, run};
                DIVIDE:  read_data <= {6'd0, divide};
                BAND:    read_data <= {1'b0, manual_band, 1'b0, band};
                STATUS:  read_data <= {state, refused, failed, lost_sticky, lock};
            endcase

endmodule
