// Cycle-by-cycle comparison of kaods_search with its reference under random en, dec and reset.
// The reference samples the comparator directly, so it gets dec one cycle late, as kaods_search
// registers it.

`timescale 1ns / 1ps

module search_equivalence_tb;

    parameter int SETTLE = 7;
    parameter int TOGGLES = 3000;
    int seed = 12345;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic dec = 1'b0;
    logic dec_late;
    logic [3:0] code, code_reference;
    logic done, done_reference, fail, fail_reference;

    int cycles = 0;
    int done_cycles = 0;
    int mismatches = 0;
    int lowest;

    kaods_search #(.SETTLE(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .dec(dec), .code(code), .done(done), .fail(fail)
    );
    kaods_search_reference #(.SETTLE(SETTLE)) reference (
        .clk(clk), .rst_n(rst_n), .en(en), .dec(dec_late),
        .code(code_reference), .done(done_reference), .fail(fail_reference)
    );

    always #0.5 clk = ~clk;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) dec_late <= 1'b0;
        else dec_late <= dec;

    // plant with a random lowest clearing code, and now and then a random decision
    always @(negedge clk)
        dec <= ($urandom_range(0, 9) == 0) ? 1'($urandom_range(0, 1)) : (int'(code_reference) >= lowest);

    always @(posedge clk) begin
        #0.2;
        cycles++;
        if (done_reference) done_cycles++;
        if ({code, done, fail} !== {code_reference, done_reference, fail_reference}) begin
            mismatches++;
            if (mismatches <= 10)
                $display("MISMATCH at %0t: code %0d done %b fail %b, reference code %0d done %b fail %b",
                         $time, code, done, fail, code_reference, done_reference, fail_reference);
        end
    end

    initial begin
        void'($urandom(seed));
        #2.3 rst_n = 1'b1;
        repeat (TOGGLES) begin
            lowest = $urandom_range(0, 16);
            repeat ($urandom_range(1, 60)) @(posedge clk);
            #($urandom_range(1, 99) / 100.0) en = ~en;
            if ($urandom_range(0, 200) == 0) begin
                #0.3 rst_n = 1'b0;
                #1.1 rst_n = 1'b1;
            end
        end
        $display("cycles = %0d", cycles);
        $display("done_cycles = %0d", done_cycles);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
