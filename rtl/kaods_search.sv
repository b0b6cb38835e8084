// Tail-current search for the KAODS VCO.
// On a rising en the module binary-searches the 17 outcomes (codes 0 to 15, or none) for the lowest tail
// code whose VCO amplitude clears the detector, sampling the comparator after each trial has settled for
// SETTLE cycles, and keeps that code plus one (code 15 with fail set when nothing clears). During the
// settle count a three-stage look-ahead registers the next code for either comparator result, and the
// flags that end the search, so in the deciding cycle the registered comparator result and en_sync only
// select between registers.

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

    // the look-ahead needs three cycles between a new trial and its decision
    if (SETTLE < 3) begin : settle_check
        $error("kaods_search needs SETTLE of 3 or more");
    end

    // en is asynchronous to the search, so it passes one flop before the edge detect
    logic en_sync;
    logic en_last;

    // Comparator result, one cycle old, since the comparator resolves after the falling edge. Three
    // copies split the load. They differ in polarity or reset value, so synthesis keeps them apart.
    // Before a start (en_sync low) dec_q is forced high and dec_n low, so that the start takes
    // next_if_clear and clears fail.
    logic [1:0] dec_q;
    logic       dec_n;

    // Settle count, one-hot. due precedes decide by a cycle, and act marks a start or a decision.
    // Its inverted copy (rest) serves fail, to split the load.
    logic [SETTLE:0] phase;
    logic            due;
    logic            decide;
    logic            act;
    logic            rest;

    // trial bit pointer; last_zero marks the extra trial of code 0 after code 1 clears
    logic [3:0] pointer;
    logic       last_zero;

    // look-ahead stage 1: neighbours of the trial, the parts of its increment and its flags
    logic [3:0] code_below;
    logic [3:0] code_above;
    logic       top_bit;
    logic       carry;
    logic       flip;
    logic       saturated;
    logic       low_bit;
    logic       low_bit_clear;
    logic       extra_trial;
    logic       leaf;
    logic       at_one;
    logic       at_top;

    // stage 2: next code for either decision
    logic [3:0] code_if_clear;
    logic [3:0] code_if_not;
    logic       leaf_if_clear;

    // stage 3: next code for either decision, with the first trial in place of the clearing one
    // before a start
    logic [3:0] next_if_clear;
    logic [3:0] next_if_not;

    // At the last pointer bit the trial is odd, so code + 1 and code + 2 differ from code[3:1] + 1
    // only in bit 0, and code 1 and code 15 are told apart by code[3:1] alone. The extra trial
    // (code 0) gives 1 or 2. Code 1 that clears gives 0 (the extra trial), as code_below does.
    logic [3:0] code_plus_one;
    logic [3:0] code_plus_two;
    assign code_plus_one = {top_bit | carry, flip | saturated, low_bit_clear | saturated, saturated | extra_trial};
    assign code_plus_two = {top_bit | carry, flip | saturated, low_bit | saturated, !extra_trial};

    always_ff @(posedge clk) begin
        code_below    <= (code & ~pointer) | (pointer >> 1);
        code_above    <= code | (pointer >> 1);
        top_bit       <= code[3];
        carry         <= code[2] & code[1];
        flip          <= code[2] ^ code[1];
        saturated     <= &code[3:1];
        low_bit       <= !code[1];
        low_bit_clear <= !code[1] & !last_zero & (code[3:2] != 2'd0);
        extra_trial   <= last_zero;
        leaf          <= pointer[0] | last_zero;
        at_one        <= pointer[0] & (code[3:1] == 3'd0);
        at_top        <= pointer[0] & (code[3:1] == 3'd7);

        code_if_clear <= leaf ? code_plus_one : code_below;
        code_if_not   <= leaf ? code_plus_two : code_above;
        leaf_if_clear <= leaf & !at_one;

        // a start follows every cycle with en_sync low; its first trial is 8, the middle of 0..16
        next_if_clear <= en_sync ? code_if_clear : 4'd8;
        next_if_not   <= code_if_not;
    end

    // acting cycle: a start, or a decision, with en_sync still high
    logic take;
    logic take_fail;
    assign take      = en_sync & act;
    assign take_fail = en_sync & !rest;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= 1'b0;
            en_last   <= 1'b0;
            dec_q     <= 2'b10;
            dec_n     <= 1'b1;
            phase     <= '0;
            due       <= 1'b0;
            decide    <= 1'b0;
            act       <= 1'b1;
            rest      <= 1'b0;
            pointer   <= 4'd0;
            last_zero <= 1'b0;
            code      <= 4'd15;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            en_sync <= en;
            en_last <= en_sync;
            dec_q   <= {2{dec | !en_sync}};
            dec_n   <= !dec & en_sync;

            // The count, pointer and last_zero restart whenever en_last is low and ignore en_sync
            // otherwise. A search that en_sync abandons leaves the outputs alone, and the next
            // cycle with en_sync high is a start.
            phase     <= en_last ? {phase[SETTLE-1:0], phase[SETTLE]} : (SETTLE + 1)'(1);
            due       <= en_last & !done & phase[SETTLE-2];
            decide    <= en_sync & en_last & due;
            act       <= !en_sync | (en_last & due);
            rest      <= en_sync & !(en_last & due);
            pointer   <= decide ? pointer >> 1 : (en_last ? pointer : 4'b1000);
            last_zero <= decide ? !dec_n & at_one : en_last & last_zero;

            code[3:2] <= take ? (dec_q[1] ? next_if_clear[3:2] : next_if_not[3:2]) : code[3:2];
            code[1:0] <= take ? (dec_q[0] ? next_if_clear[1:0] : next_if_not[1:0]) : code[1:0];
            done <= en_sync & (decide ? (dec_n ? leaf : leaf_if_clear) : done);
            fail <= take_fail ? dec_n & at_top : fail;
        end
    end

endmodule
