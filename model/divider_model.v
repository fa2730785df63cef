// Behavioural 2/3-chain divider: one output pulse every M = 2^(2+x) + p input edges.
// The ratio is read at the last input edge of each division, as the chain's cells read it.
`timescale 1ps/1ps

module divider_model (
    input  wire       fin,
    input  wire [3:0] p,
    input  wire [1:0] x,
    output reg        fout
);

    reg [5:0] count = 6'd0;
    reg [5:0] ratio = 6'd16;

    initial fout = 1'b0;

    always @(posedge fin) begin
        if (count + 6'd1 >= ratio) begin
            count <= 6'd0;
            ratio <= (6'd4 << x) + {2'b00, p};
            fout  <= 1'b1;
        end else begin
            count <= count + 6'd1;
            if (count + 6'd1 >= ratio / 2)
                fout <= 1'b0;
        end
    end

endmodule
