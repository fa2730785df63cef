`timescale 1ns / 1ps

// Divider ratios that divider_control sets after reset, one a line
// (vvp -n mash_sequence.vvp +nfrac_code=1035469 +divisions=131072)
module mash_sequence;

    logic        clk_div = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] nfrac;
    logic [3:0]  p;
    logic [1:0]  x;

    integer nfrac_arg, divisions;
    bit     bad = 1'b0;

    `include "plusargs.svh"

    divider_control dut (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .nfrac   (nfrac),
        .p       (p),
        .x       (x)
    );

    always #5 clk_div = ~clk_div;

    initial begin
        argument("nfrac_code", (1 << 21) - 1, 1'b1, nfrac_arg);
        argument("divisions", 1 << 22, 1'b1, divisions);
        if (bad)
            $finish_and_return(2);
        nfrac = nfrac_arg;

        // Release between edges, then read the ratio each edge leaves
        #12 rst_n = 1'b1;
        $display("divisions = %0d", divisions);
        repeat (divisions) begin
            @(posedge clk_div);
            #1;
            if ($isunknown(x) || $isunknown(p)) begin
                $display("error: unknown ratio code");
                $finish_and_return(3);
            end
            $display("%0d", (4 << x) + p);
        end
        $display("end");
        $finish_and_return(0);
    end

endmodule
