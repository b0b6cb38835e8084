// kaods_search packed into one input and one output vector for d_cosim

`timescale 1ns / 1ps

module kaods_search_cosim (
    input  wire [3:0] in,   // {dec, en, rst_n, clk}
    output wire [5:0] out   // {fail, done, code[3:0]}
);

    kaods_search #(.SETTLE(7)) search (
        .clk(in[0]),
        .rst_n(in[1]),
        .en(in[2]),
        .dec(in[3]),
        .code(out[3:0]),
        .done(out[4]),
        .fail(out[5])
    );

endmodule
