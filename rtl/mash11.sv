`timescale 1ns / 1ps

// MASH 1-1 modulator for the fractional part of N.frac.
// Two 16-bit accumulators run in cascade on clk_div: the first integrates the
// fraction and the second integrates the first one's registered sum. The output
// y = c1(delayed) + c2 - c2(delayed) lies in -1..+2, averages to the fraction and
// carries its quantisation error shaped by (1 - z^-1)^2.

module mash11 (
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic [15:0]       frac,
    output logic signed [2:0] y
);

    logic [15:0] acc1, acc2;
    logic [15:0] sum1, sum2;
    logic        carry1, carry2, carry1_prev, carry2_prev;

    // Cascaded accumulators
    assign {carry1, sum1} = acc1 + frac;
    assign {carry2, sum2} = acc2 + acc1;

    // Error cancellation. The second stage sees the first one's sum a cycle
    // late, which keeps a single adder in every path, so c1 is delayed to match.
    assign y = {2'b00, carry1_prev} + {2'b00, carry2} - {2'b00, carry2_prev};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc1        <= '0;
            acc2        <= '0;
            carry1_prev <= 1'b0;
            carry2_prev <= 1'b0;
        end else begin
            acc1        <= sum1;
            acc2        <= sum2;
            carry1_prev <= carry1;
            carry2_prev <= carry2;
        end
    end

endmodule
