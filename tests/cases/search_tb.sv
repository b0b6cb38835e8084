// Self-checking Icarus bench for kaods_search over every search outcome.

`timescale 1ns / 1ps

module search_tb;

    localparam real PERIOD = 1.0;
    localparam int LIMIT_CYCLES = 42;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic dec = 1'b0;
    logic [3:0] code;
    logic done;
    logic fail;

    int failures = 0;
    int unknown_outputs = 0;
    real worst_search_ns = 0.0;

    // lowest clearing code of the plant, 16 for none
    int lowest = 16;

    kaods_search #(.SETTLE(7)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .dec(dec),
        .code(code), .done(done), .fail(fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Plant: the comparator decides on the falling edge from the code it sees,
    // so the search reads a fresh result half a cycle later.
    always @(negedge clk) dec <= (int'(code) >= lowest);

    task automatic check_known(input string where);
        if ((^{code, done, fail}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL %s: unknown output code=%b done=%b fail=%b", where, code, done, fail);
        end
    endtask

    task automatic apply_reset();
        #0.3 rst_n = 1'b0;
        #0.01 check_known("reset asserted");
        @(negedge clk) check_known("in reset");
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) check_known("after reset");
    endtask

    // One search: en rises at the given phase after a rising edge
    task automatic run_search(input int target, input real phase);
        real t_en;
        real t_done;
        int trials;
        logic [3:0] last_code;
        int expected_code;
        logic expected_fail;

        lowest = target;
        expected_fail = (target == 16);
        expected_code = (target >= 15) ? 15 : target + 1;

        @(posedge clk) #(phase) en = 1'b1;
        t_en = $realtime;
        trials = 0;
        last_code = code;
        fork
            begin : watch
                forever begin
                    @(code or done);
                    if (!done && code !== last_code) trials++;
                    last_code = code;
                    check_known("during search");
                end
            end
            begin : wait_done
                fork
                    @(posedge done);
                    #(60 * PERIOD);
                join_any
                disable fork;
            end
        join_any
        disable watch;

        t_done = $realtime;
        if (!done) begin
            failures++;
            $display("FAIL lowest=%0d: done never rose", target);
        end else begin
            if (t_done - t_en > worst_search_ns) worst_search_ns = t_done - t_en;
            if (t_done - t_en > LIMIT_CYCLES * PERIOD + 0.001) begin
                failures++;
                $display("FAIL lowest=%0d: done %.3f ns after en", target, t_done - t_en);
            end
            if (code !== expected_code[3:0] || fail !== expected_fail) begin
                failures++;
                $display("FAIL lowest=%0d: code=%0d fail=%b, expected code=%0d fail=%b",
                         target, code, fail, expected_code, expected_fail);
            end
            if (trials > 5) begin
                failures++;
                $display("FAIL lowest=%0d: %0d decisions", target, trials);
            end
        end

        // code and flags hold while en stays high
        repeat (20) @(posedge clk);
        #0.1;
        if (code !== expected_code[3:0] || fail !== expected_fail || done !== 1'b1) begin
            failures++;
            $display("FAIL lowest=%0d: result not held (code=%0d done=%b fail=%b)",
                     target, code, done, fail);
        end

        @(negedge clk) en = 1'b0;
        repeat (3) @(posedge clk);
        #0.1;
        if (done !== 1'b0) begin
            failures++;
            $display("FAIL lowest=%0d: done still high after en fell", target);
        end
    endtask

    initial begin
        // power-up: reset falls from unknown and must set every output at once
        #0.1 rst_n = 1'b0;
        #0.01 check_known("first reset");

        for (int target = 0; target <= 16; target++) begin
            apply_reset();
            repeat (2) @(posedge clk);
            run_search(target, 0.5);
            // en just after the edge: the slowest case for done
            run_search(target, 0.01);
        end

        // a restart without reset finds a new level
        run_search(3, 0.5);
        run_search(16, 0.5);
        run_search(0, 0.5);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("search_ns = %.3f", worst_search_ns);
        $finish;
    end

endmodule
