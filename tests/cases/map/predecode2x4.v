// 2-to-4 row predecoder

module predecode2x4 (
    input  wire in_0,
    input  wire in_1,
    input  wire en,
    output wire out_0,
    output wire out_1,
    output wire out_2,
    output wire out_3
);

    wire [1:0] address = {in_1, in_0};

    // decode one row per address
    assign out_0 = en & (address == 2'd0);
    assign out_1 = en & (address == 2'd1);
    assign out_2 = en & (address == 2'd2);
    assign out_3 = en & (address == 2'd3);

endmodule
