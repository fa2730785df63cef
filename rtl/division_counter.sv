`timescale 1ns / 1ps

// Divider edges as a Gray count, for the lock detector on clk_ref
module division_counter (
    input  logic       clk_div,
    input  logic       rst_n,
    output logic [7:0] gray
);

    logic [7:0] binary, binary_next;

    assign binary_next = binary + 8'd1;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
