`timescale 1ns / 1ps

module tb_trim_search;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  guard;
    logic        macro_clk, we, wake_ready;
    logic [3:0]  addr, code, lowest_code, shipped_code;
    logic [15:0] din, dout, drowsy;
    logic        busy, done, fail;
    int          expect_fail, expect_lowest, expect_shipped, guard_value;
    int          unknowns = 0;
    int          reset_errors = 0;
    int          cycles = 0;
    int          reset_at;

    always #2.5 clk = ~clk;

    trim_search #(.DWELL_CYCLES(20), .SETTLE_CYCLES(4)) dut (
        .clk, .rst_n, .start, .guard,
        .macro_clk, .addr, .din, .we, .drowsy, .code, .dout, .wake_ready,
        .busy, .done, .fail, .lowest_code, .shipped_code
    );

    macro_model macro (
        .clk(macro_clk), .addr, .din, .we, .drowsy, .code, .dout, .wake_ready
    );

    initial begin
        if (!$value$plusargs("guard=%d", guard_value)) $fatal(1, "error: no +guard");
        if (!$value$plusargs("expect_fail=%d", expect_fail)) $fatal(1, "error: no +expect_fail");
        if (!$value$plusargs("expect_lowest=%d", expect_lowest)) expect_lowest = -1;
        if (!$value$plusargs("expect_shipped=%d", expect_shipped)) expect_shipped = -1;
        if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = 0;
        guard = guard_value[3:0];

        // reset test: every output at its reset value before the first clock edge (2.5 ns),
        // while reset is held and after it
        #0.5 rst_n = 1'b0;
        #1 check_reset("before the first clock edge");
        repeat (3) @(negedge clk);
        check_reset("in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_known("after reset");

        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done && cycles < 200000) begin
            @(negedge clk);
            cycles++;

            // a reset asserted mid-run acts before the next clock edge; the search then restarts
            if (cycles == reset_at) begin
                #1 rst_n = 1'b0;
                #1 check_reset("after a reset in the run");
                @(negedge clk);
                rst_n = 1'b1;
                @(negedge clk);
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
            end
        end
        $display("unknowns = %0d", unknowns);
        $display("reset_errors = %0d", reset_errors);
        if (!done) begin
            $display("result: FAIL no done after %0d cycles", cycles);
        end else if (reset_errors > 0) begin
            $display("result: FAIL %0d outputs off their reset value", reset_errors);
        end else if (fail !== 1'(expect_fail)
                     || (!fail && expect_lowest >= 0 && lowest_code !== 4'(expect_lowest))
                     || (!fail && expect_shipped >= 0 && shipped_code !== 4'(expect_shipped))) begin
            $display("result: FAIL fail=%0d lowest=%0d shipped=%0d", fail, lowest_code, shipped_code);
        end else begin
            $display("result: PASS fail=%0d lowest=%0d shipped=%0d", fail, lowest_code, shipped_code);
        end
        $display("lowest_code = %0d", lowest_code);
        $display("shipped_code = %0d", shipped_code);
        $display("fail = %0d", fail);
        $finish;
    end

    task automatic check_reset(input string when);
        logic [52:0] outputs, expected;
        outputs = {macro_clk, addr, din, we, drowsy, code, busy, done, fail, lowest_code, shipped_code};
        expected = {1'b0, 4'd0, 16'd0, 1'b0, 16'd0, 4'd15, 1'b0, 1'b0, 1'b0, 4'd15, 4'd15};
        check_known(when);
        for (int i = 0; i < 53; i++)
            if (outputs[i] !== expected[i]) reset_errors++;
        if (outputs !== expected) $display("output off its reset value %s: %b", when, outputs);
    endtask

    task automatic check_known(input string when);
        logic [52:0] outputs;
        outputs = {macro_clk, addr, din, we, drowsy, code, busy, done, fail, lowest_code, shipped_code};
        for (int i = 0; i < 53; i++)
            if ($isunknown(outputs[i])) unknowns++;
        if ($isunknown(outputs)) $display("unknown output %s: %b", when, outputs);
    endtask

endmodule
