// Tail-current search for the KAODS VCO.
// On a rising en the module searches for the lowest tail code whose VCO amplitude clears the
// detector threshold, over 17 outcomes (codes 0 to 15, or none), sampling the comparator after
// each trial has settled for SETTLE cycles, and keeps that code plus one (code 15 with fail set
// when nothing clears). The trial walks a successive-approximation register with a one-hot bit
// pointer, and the next code for either decision is registered during the settle count, so the
// decision itself is only a select. The comparator's result is registered on every edge before it
// selects, because it arrives late in the cycle, so each decision uses the comparator's result of
// the cycle before.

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

    // the look-ahead below needs three cycles between a new trial and its decision
    if (SETTLE < 3) begin : settle_check
        $error("kaods_search needs SETTLE of 3 or more");
    end

    // en is asynchronous to the search, so it passes one flop before the edge detect
    logic en_sync;
    logic en_last;
    logic busy;

    // comparator result, one cycle old; the comparator resolves after the falling edge
    logic dec_q;

    // settle count, one-hot; decide is set for the cycle that acts on the comparator
    logic [SETTLE:0] phase;
    logic            decide;

    // trial code and its bit pointer; last_zero marks the extra trial of code 0 after code 1 clears
    logic [3:0] pointer;
    logic       last_zero;

    // look-ahead in three register stages: a copy of the trial, its sums and flags, then the
    // next code for either decision
    logic [3:0] trial;
    logic [3:0] trial_pointer;
    logic       trial_zero;

    logic [4:0] code_plus_one;
    logic [3:0] code_plus_two;
    logic       two_saturates;
    logic [3:0] code_below;
    logic [3:0] code_above;
    logic       leaf;
    logic       leaf_if_clear;
    logic       at_one;
    logic       at_top;

    logic [3:0] code_if_clear;
    logic [3:0] code_if_not;

    always_ff @(posedge clk) begin
        // the copies keep the look-ahead's load off the code outputs
        trial         <= code;
        trial_pointer <= pointer;
        trial_zero    <= last_zero;

        code_plus_one <= 5'(trial) + 5'd1;
        code_plus_two <= trial + 4'd2;
        two_saturates <= trial >= 4'd13;
        code_below    <= (trial & ~trial_pointer) | (trial_pointer >> 1);
        code_above    <= trial | (trial_pointer >> 1);
        leaf          <= trial_pointer[0] | trial_zero;
        leaf_if_clear <= trial_zero | (trial_pointer[0] & (trial != 4'd1));
        at_one        <= trial_pointer[0] & (trial == 4'd1);
        at_top        <= trial_pointer[0] & (trial == 4'd15);

        code_if_clear <= leaf_if_clear ? code_plus_one[3:0] | {4{code_plus_one[4]}} : code_below;
        code_if_not   <= leaf ? code_plus_two | {4{two_saturates}} : code_above;
    end

    // next state for either decision; the registered result only selects
    logic [3:0] code_clear, code_not, pointer_next;
    logic       busy_clear, busy_not, done_clear, done_not, fail_clear, fail_not;
    logic       zero_clear, zero_not;

    always_comb begin
        {code_clear, busy_clear, done_clear, fail_clear, zero_clear} = {code, busy, done, fail, last_zero};
        {code_not, busy_not, done_not, fail_not, zero_not}           = {code, busy, done, fail, last_zero};
        pointer_next = pointer;

        if (!en_sync) begin
            {busy_clear, done_clear, busy_not, done_not} = '0;
        end else if (!en_last) begin
            // start: first trial at 8, the middle of 0..16
            {code_clear, code_not} = {4'd8, 4'd8};
            {busy_clear, busy_not} = 2'b11;
            {done_clear, done_not, fail_clear, fail_not, zero_clear, zero_not} = '0;
            pointer_next = 4'b1000;
        end else if (decide) begin
            pointer_next = pointer >> 1;

            // the trial clears: search below it
            code_clear = code_if_clear;
            busy_clear = !leaf_if_clear;
            done_clear = leaf_if_clear;
            zero_clear = at_one;

            // the trial does not clear: search above it
            code_not = code_if_not;
            busy_not = !leaf;
            done_not = leaf;
            fail_not = at_top;
            zero_not = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= 1'b0;
            en_last   <= 1'b0;
            dec_q     <= 1'b0;
            busy      <= 1'b0;
            phase     <= '0;
            decide    <= 1'b0;
            pointer   <= 4'd0;
            last_zero <= 1'b0;
            code      <= 4'd15;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            en_sync <= en;
            en_last <= en_sync;
            dec_q   <= dec;

            // the count runs freely and only matters while busy
            phase  <= (en_sync && !en_last) ? (SETTLE + 1)'(1) : {phase[SETTLE-1:0], phase[SETTLE]};
            decide <= en_sync && busy && phase[SETTLE-1];

            pointer   <= pointer_next;
            code      <= dec_q ? code_clear : code_not;
            busy      <= dec_q ? busy_clear : busy_not;
            done      <= dec_q ? done_clear : done_not;
            fail      <= dec_q ? fail_clear : fail_not;
            last_zero <= dec_q ? zero_clear : zero_not;
        end
    end

endmodule
