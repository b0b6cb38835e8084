// Tail-current search for the KAODS VCO.
// On a rising en the module binary-searches the lowest tail code whose VCO amplitude clears
// the detector threshold, over 17 outcomes (codes 0 to 15, or none), sampling the comparator
// after each trial code has settled for SETTLE cycles. It keeps that code plus one, saturated
// at 15, or code 15 with fail set when nothing clears. Both possible next trials are worked out
// during the settle count, so the decision itself is only a select.

`timescale 1ns / 1ps

module kaods_search #(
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

    // the look-ahead below needs one cycle between a new trial and its decision
    if (SETTLE < 1) begin : settle_check
        $error("kaods_search needs SETTLE of 1 or more");
    end

    // en is asynchronous to the search, so it passes one flop before the edge detect
    logic en_sync;
    logic en_last;
    logic busy;
    logic [COUNT_BITS-1:0] count;

    // candidate range for the lowest clearing code, 16 meaning none clears;
    // code holds the trial, the middle of the range, while busy
    logic [4:0] low;
    logic [4:0] high;

    // look-ahead, one register stage from the range
    logic [4:0] width;
    logic [4:0] above;
    logic [4:0] below_sum;
    logic [6:0] above_sum;
    logic [3:0] kept_if_clear;
    logic [3:0] kept_if_not;
    logic       decide;

    always_ff @(posedge clk) begin
        width         <= high - low;
        above         <= {1'b0, code} + 5'd1;
        below_sum     <= low + 5'(code);
        // twice (code + high + 1), so the carry-in rides on a single adder
        above_sum     <= {1'b0, code, 1'b1} + {1'b0, high, 1'b1};
        kept_if_clear <= (code == 4'd15) ? 4'd15 : code + 4'd1;
        kept_if_not   <= (high >= 5'd15) ? 4'd15 : 4'(high + 5'd1);
    end

    assign decide = (count == COUNT_BITS'(SETTLE));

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
                if (!decide) begin
                    count <= count + 1'b1;
                end else begin
                    count <= '0;
                    if (dec) begin
                        // the trial clears: the range ends at it
                        high <= {1'b0, code};
                        if (width == 5'd1) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            code <= kept_if_clear;
                        end else begin
                            code <= below_sum[4:1];
                        end
                    end else begin
                        // the trial does not clear: the range starts above it
                        low <= above;
                        if (width == 5'd1 || width == 5'd2) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            fail <= high[4];
                            code <= kept_if_not;
                        end else begin
                            code <= above_sum[5:2];
                        end
                    end
                end
            end
        end
    end

endmodule
