// Clock buffer

module clock_buffer (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
    // A kit cell that synthesis keeps, so that timing can create the divided clock on its
    // output rather than on the divider flop's own pin, which stops the tree builder.
    BUFx4_ASAP7_75t_R driver (.A(in), .Y(out));
`else
    assign out = in;
`endif

endmodule
