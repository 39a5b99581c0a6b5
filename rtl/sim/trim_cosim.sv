`timescale 1ns / 1ps

// The trim search in d_cosim. Its tester clock comes from the deck, so that every
// event inside Icarus answers an input at a time that ngspice has reached. The shim
// passes at most 32 bits a port and keeps Icarus's port order, so the macro pins go
// out as two vectors; in the deck each vector is listed from its most significant bit.
module trim_cosim #(
    parameter int GUARD = 0
) (
    input  logic [17:0] sensed,    // {clk, wake_ready, dout[15:0]}
    output logic [25:0] drive,     // {macro_clk, we, addr[3:0], din[15:0], code[3:0]}
    output logic [16:0] rows       // {done, drowsy[15:0]}
);

    logic        clk;
    logic        rst_n, start;
    logic [2:0]  cycle;
    logic        macro_clk, we, busy, done, fail;
    logic [3:0]  addr, code, lowest_code, shipped_code;
    logic [15:0] din, drowsy;

    assign clk = sensed[17];

    trim_search search (
        .clk, .rst_n, .start, .guard(4'(GUARD)),
        .macro_clk, .addr, .din, .we, .drowsy, .code,
        .dout(sensed[15:0]), .wake_ready(sensed[16]),
        .busy, .done, .fail, .lowest_code, .shipped_code
    );

    assign drive = {macro_clk, we, addr, din, code};
    assign rows = {done, drowsy};

    // Reset falls from X at time 0, so that every output holds its reset value from
    // the start.
    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        cycle = 3'd0;
    end

    // reset released after two tester cycles, then one start pulse, both on falling edges
    always @(negedge clk) begin
        if (cycle != 3'd7)
            cycle <= cycle + 3'd1;
        rst_n <= (cycle >= 3'd2);
        start <= (cycle == 3'd4);
    end

    // every step of the search, flushed as it happens, so that a long run shows how far it got
    integer progress;
    initial progress = $fopen("progress.txt", "w");

    always @(search.state or search.code or search.inverse) begin
        $fdisplay(progress, "%0d ns state %0s code %0d inverse %0d", $time, search.state.name(), search.code,
                  search.inverse);
        $fflush(progress);
    end

    always @(posedge done)
        $display("search_done lowest_code = %0d code = %0d fail = %0d at %0t ns", lowest_code, shipped_code, fail,
                 $time);

endmodule
