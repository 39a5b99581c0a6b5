`timescale 1ns / 1ps

// Behavioural niadrowsy for the trim search's benches. Each bit keeps its
// stored value through a drowsy interval only while the code stays at or
// above that bit's lowest retaining code for the value it holds; the codes
// come from a file of 512 entries (value 1 for the 256 bits, then value 0),
// 16 meaning that no code retains. +unknown_row and +floating_row make every
// read of that row return X or Z.
module macro_model #(
    parameter real ACCESS_NS = 3.0,
    parameter real WAKE_NS = 6.0
) (
    input  logic        clk,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        we,
    input  logic [15:0] drowsy,
    input  logic [3:0]  code,
    output logic [15:0] dout,
    output logic        wake_ready
);

    logic [15:0] memory [16];
    logic [4:0]  retain [512];
    logic [3:0]  lowest_seen [16];
    logic        stuck_not_ready;
    logic        waking;
    int          unknown_row, floating_row;
    string       file;

    initial begin
        if (!$value$plusargs("retention=%s", file)) begin
            $display("error: no +retention file");
            $fatal(1);
        end
        $readmemh(file, retain);
        for (int i = 0; i < 512; i++)
            if (retain[i] === 5'bx) begin
                $display("error: retention file %s is short or garbled at entry %0d", file, i);
                $fatal(1);
            end
        stuck_not_ready = $test$plusargs("stuck_not_ready");
        if (!$value$plusargs("unknown_row=%d", unknown_row)) unknown_row = -1;
        if (!$value$plusargs("floating_row=%d", floating_row)) floating_row = -1;
        for (int r = 0; r < 16; r++) begin
            memory[r] = $urandom;
            lowest_seen[r] = 4'd15;
        end
        dout = 16'd0;
        waking = 1'b0;
    end

    // access
    always @(posedge clk) begin
        if (!drowsy[addr]) begin
            if (we)
                memory[addr] <= din;
            else if (addr == unknown_row)
                dout <= #(ACCESS_NS) 16'bx;
            else if (addr == floating_row)
                dout <= #(ACCESS_NS) 16'bz;
            else
                dout <= #(ACCESS_NS) memory[addr];
        end else if (!we) begin
            dout <= #(ACCESS_NS) $urandom;
        end
    end

    // retention, judged on wake
    for (genvar r = 0; r < 16; r++) begin : row
        always @(posedge drowsy[r]) lowest_seen[r] = code;
        always @(code) if (drowsy[r] && code < lowest_seen[r]) lowest_seen[r] = code;
        always @(negedge drowsy[r]) begin
            for (int b = 0; b < 16; b++)
                if ({1'b0, lowest_seen[r]} < retain[(memory[r][b] ? 0 : 256) + r * 16 + b])
                    memory[r][b] = ~memory[r][b];
        end
    end

    // wake_ready falls with any drowsy bit and rises WAKE_NS after the last falls
    always @(drowsy) begin
        wake_ready = 1'b0;
        if (drowsy == 16'd0 && !stuck_not_ready) begin
            waking = 1'b1;
            #(WAKE_NS);
            if (drowsy == 16'd0) wake_ready = 1'b1;
            waking = 1'b0;
        end
    end

    initial wake_ready = 1'b0;

endmodule
