`timescale 1ns / 1ps

module tb_trim_search;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  guard;
    logic        macro_clk, we, wake_ready;
    logic [3:0]  addr, code, lowest_code, shipped_code;
    logic [15:0] din, dout, drowsy;
    logic        busy, done, fail;
    int          expect_fail, expect_lowest, expect_shipped, guard_value;
    int          unknowns = 0;
    int          cycles = 0;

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
        guard = guard_value[3:0];

        // reset test: every output known while reset is held and after it
        repeat (3) @(negedge clk);
        check_known("in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_known("after reset");
        $display("unknowns = %0d", unknowns);

        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done && cycles < 200000) begin
            @(negedge clk);
            cycles++;
        end
        if (!done) begin
            $display("result: FAIL no done after %0d cycles", cycles);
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

    task automatic check_known(input string when);
        logic [52:0] outputs;
        outputs = {macro_clk, addr, din, we, drowsy, code, busy, done, fail, lowest_code, shipped_code};
        for (int i = 0; i < 53; i++)
            if ($isunknown(outputs[i])) unknowns++;
        if ($isunknown(outputs)) $display("unknown output %s: %b", when, outputs);
    endtask

endmodule
