`timescale 1ns / 1ps

// Retention trim search, run by the tester on its own clock (twice the macro
// clock rate). The macro clock is a register output, so addr, din and we change
// half a macro period ahead of each rising edge, and it stays low in the dwell.
module trim_search #(
    parameter int DWELL_CYCLES = 200,  // 1 us at a 5 ns tester clock
    parameter int SETTLE_CYCLES = 400,  // 2 us for vvdd within 5 mV, see the datasheet
    parameter int WAKE_TIMEOUT = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  guard,

    output logic        macro_clk,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic        we,
    output logic [15:0] drowsy,
    output logic [3:0]  code,
    input  logic [15:0] dout,
    input  logic        wake_ready,

    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  lowest_code,
    output logic [3:0]  shipped_code
);

    typedef enum logic [2:0] {
        IDLE, WRITE, SETTLE, DWELL, WAKE, READ, CHECK, FINISH
    } state_t;

    state_t state;
    logic        phase;        // 0: macro clock low half, 1: high half
    logic [3:0]  row;
    logic        inverse;      // 0: checkerboard, 1: its inverse
    logic        read_pending;
    logic        word_error;
    logic [8:0]  count;
    logic [4:0]  shipped_sum;

    function automatic logic [15:0] pattern(input logic [3:0] r, input logic inv);
        pattern = (r[0] ? 16'hAAAA : 16'h5555) ^ {16{inv}};
    endfunction

    assign shipped_sum = {1'b0, lowest_code} + {1'b0, guard};
    assign busy = (state != IDLE) && (state != FINISH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= 1'b0;
            row          <= 4'd0;
            inverse      <= 1'b0;
            read_pending <= 1'b0;
            word_error   <= 1'b0;
            count        <= '0;
            macro_clk    <= 1'b0;
            addr         <= 4'd0;
            din          <= 16'd0;
            we           <= 1'b0;
            drowsy       <= 16'd0;
            code         <= 4'd15;
            done         <= 1'b0;
            fail         <= 1'b0;
            lowest_code  <= 4'd15;
            shipped_code <= 4'd15;
        end else begin
            case (state)
                IDLE: begin
                    macro_clk <= 1'b0;
                    if (start) begin
                        state       <= WRITE;
                        code        <= 4'd15;
                        inverse     <= 1'b0;
                        row         <= 4'd0;
                        phase       <= 1'b0;
                        done        <= 1'b0;
                        fail        <= 1'b0;
                        lowest_code <= 4'd15;
                    end
                end

                // one write a macro cycle, rows 0 to 15
                WRITE: begin
                    if (!phase) begin
                        macro_clk <= 1'b0;
                        addr      <= row;
                        din       <= pattern(row, inverse);
                        we        <= 1'b1;
                        phase     <= 1'b1;
                    end else begin
                        macro_clk <= 1'b1;
                        phase     <= 1'b0;
                        if (row == 4'd15) begin
                            state <= SETTLE;
                            count <= '0;
                        end
                        row <= row + 4'd1;
                    end
                end

                SETTLE: begin
                    macro_clk <= 1'b0;
                    we        <= 1'b0;
                    drowsy    <= 16'hFFFF;
                    count     <= count + 9'd1;
                    if (count == 9'(SETTLE_CYCLES - 1)) begin
                        state <= DWELL;
                        count <= '0;
                    end
                end

                DWELL: begin
                    count <= count + 9'd1;
                    if (count == 9'(DWELL_CYCLES - 1)) begin
                        state  <= WAKE;
                        drowsy <= 16'd0;
                        count  <= '0;
                    end
                end

                WAKE: begin
                    count <= count + 9'd1;
                    if (wake_ready && count > 9'd1) begin
                        state        <= READ;
                        row          <= 4'd0;
                        phase        <= 1'b0;
                        word_error   <= 1'b0;
                        read_pending <= 1'b0;
                    end else if (count == 9'(WAKE_TIMEOUT - 1)) begin
                        state <= FINISH;
                        fail  <= 1'b1;
                    end
                end

                // dout of a read is taken a whole macro cycle after its edge; the compares
                // are case inequalities, so that an X or Z word counts as wrong
                READ: begin
                    if (!phase) begin
                        macro_clk <= 1'b0;
                        addr      <= row;
                        we        <= 1'b0;
                        phase     <= 1'b1;
                    end else begin
                        if (read_pending && dout !== pattern(row - 4'd1, inverse))
                            word_error <= 1'b1;
                        macro_clk    <= 1'b1;
                        phase        <= 1'b0;
                        read_pending <= 1'b1;
                        row          <= row + 4'd1;
                        if (row == 4'd15)
                            state <= CHECK;
                    end
                end

                CHECK: begin
                    macro_clk <= 1'b0;
                    if (!phase) begin
                        // the last word's data, one cycle after its edge
                        phase <= 1'b1;
                    end else begin
                        phase        <= 1'b0;
                        read_pending <= 1'b0;
                        row          <= 4'd0;
                        if (word_error || dout !== pattern(4'd15, inverse)) begin
                            if (code == 4'd15) begin
                                fail  <= 1'b1;
                                state <= FINISH;
                            end else begin
                                lowest_code <= code + 4'd1;
                                code        <= code + 4'd1;
                                state       <= FINISH;
                            end
                        end else if (!inverse) begin
                            inverse <= 1'b1;
                            state   <= WRITE;
                        end else begin
                            lowest_code <= code;
                            inverse     <= 1'b0;
                            if (code == 4'd0) begin
                                state <= FINISH;
                            end else begin
                                code  <= code - 4'd1;
                                state <= WRITE;
                            end
                        end
                    end
                end

                FINISH: begin
                    macro_clk <= 1'b0;
                    drowsy    <= 16'd0;
                    if (!done) begin
                        done <= 1'b1;
                        if (!fail && shipped_sum > 5'd15) begin
                            fail         <= 1'b1;
                            shipped_code <= 4'd15;
                        end else if (!fail) begin
                            shipped_code <= shipped_sum[3:0];
                            code         <= shipped_sum[3:0];
                        end
                    end
                    if (!start)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
