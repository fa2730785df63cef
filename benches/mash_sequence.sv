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

    // Whole decimal numbers only, so 15.8 or 12x is an error and not a silent 15 or 12
    function automatic integer decimal(input string text, input integer limit);
        integer value;
        value = 0;
        if (text.len() == 0 || text.len() > 9)
            return -1;
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] < "0" || text[i] > "9")
                return -1;
            value = value * 10 + (text[i] - "0");
        end
        return value <= limit ? value : -1;
    endfunction

    task automatic argument(input string name, input integer limit, output integer value);
        string text;
        value = -1;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            $display("error: +%s=<integer> is missing", name);
            bad = 1'b1;
        end else begin
            value = decimal(text, limit);
            if (value < 0) begin
                $display("error: +%s=%s is not an integer in 0..%0d", name, text, limit);
                bad = 1'b1;
            end
        end
    endtask

    divider_control dut (
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .nfrac   (nfrac),
        .p       (p),
        .x       (x)
    );

    always #5 clk_div = ~clk_div;

    initial begin
        argument("nfrac_code", (1 << 21) - 1, nfrac_arg);
        argument("divisions", 1 << 22, divisions);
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
