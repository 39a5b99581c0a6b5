`timescale 1ns / 1ps

// The trim search in d_cosim, with its tester clock, reset and start made here.
// The shim passes at most 32 bits a port and keeps Icarus's port order, so the
// macro pins go out as two vectors; in the deck each vector is listed from its
// most significant bit.
module trim_cosim #(
    parameter int GUARD = 0
) (
    input  logic [16:0] sensed,    // {wake_ready, dout[15:0]}
    output logic [25:0] drive,     // {macro_clk, we, addr[3:0], din[15:0], code[3:0]}
    output logic [16:0] rows       // {done, drowsy[15:0]}
);

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        macro_clk, we, busy, done, fail;
    logic [3:0]  addr, code, lowest_code, shipped_code;
    logic [15:0] din, drowsy;

    always #2.5 clk = ~clk;

    trim_search search (
        .clk, .rst_n, .start, .guard(4'(GUARD)),
        .macro_clk, .addr, .din, .we, .drowsy, .code,
        .dout(sensed[15:0]), .wake_ready(sensed[16]),
        .busy, .done, .fail, .lowest_code, .shipped_code
    );

    assign drive = {macro_clk, we, addr, din, code};
    assign rows = {done, drowsy};

    // Reset falls from X at time 0, so that every output holds its reset value from
    // the start. Then one start pulse, both away from the clock edges.
    initial begin
        rst_n = 1'b0;
        #11 rst_n = 1'b1;
        #10 start = 1'b1;
        #5 start = 1'b0;
    end

    always @(posedge done)
        $display("search_done lowest_code = %0d code = %0d fail = %0d at %0t ns", lowest_code, shipped_code, fail,
                 $time);

endmodule
