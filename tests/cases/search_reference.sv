// Reference for the equivalence bench: the search as first written, with its next trial
// worked out by adders in the decision cycle.

`timescale 1ns / 1ps

module kaods_search_reference #(
    parameter int SETTLE = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dec,
    output logic [3:0] code,
    output logic       done,
    output logic       fail
);

    localparam int COUNT_BITS = $clog2(SETTLE + 1);

    // en is asynchronous to the search, so it passes one flop before the edge detect
    logic en_sync;
    logic en_last;
    logic busy;
    logic [COUNT_BITS-1:0] count;

    // candidate range for the lowest clearing code, 16 meaning none clears
    logic [4:0] low;
    logic [4:0] high;
    logic [5:0] middle_sum;
    logic [4:0] middle;
    logic [4:0] low_next;
    logic [4:0] high_next;
    logic [5:0] next_sum;
    logic [4:0] next_middle;

    assign middle_sum = low + high;
    assign middle     = 5'(middle_sum >> 1);

    // range after the decision now being sampled
    always_comb begin
        low_next  = low;
        high_next = high;
        if (dec)
            high_next = middle;
        else
            low_next = middle + 5'd1;
        next_sum    = low_next + high_next;
        next_middle = 5'(next_sum >> 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 1'b0;
            en_last <= 1'b0;
            busy    <= 1'b0;
            count   <= '0;
            low     <= 5'd0;
            high    <= 5'd16;
            code    <= 4'd15;
            done    <= 1'b0;
            fail    <= 1'b0;
        end else begin
            en_sync <= en;
            en_last <= en_sync;

            if (!en_sync) begin
                busy <= 1'b0;
                done <= 1'b0;
            end else if (!en_last) begin
                // start: first trial at the middle of 0..16
                busy  <= 1'b1;
                done  <= 1'b0;
                fail  <= 1'b0;
                low   <= 5'd0;
                high  <= 5'd16;
                count <= '0;
                code  <= 4'd8;
            end else if (busy) begin
                if (count != COUNT_BITS'(SETTLE)) begin
                    count <= count + 1'b1;
                end else begin
                    low   <= low_next;
                    high  <= high_next;
                    count <= '0;
                    if (low_next == high_next) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        fail <= (low_next == 5'd16);
                        code <= (low_next >= 5'd15) ? 4'd15 : 4'(low_next + 5'd1);
                    end else begin
                        code <= next_middle[3:0];
                    end
                end
            end
        end
    end

endmodule
