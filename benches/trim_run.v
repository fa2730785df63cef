`timescale 1ns / 1ps

// Pump code that the logic's trim gives for one N.frac and one pair of counts
// (vvp -n trim_run.vvp +nfrac_code=1035469 +count_lo=300 +count_hi=454)
module trim_run;

    reg         clk = 1'b0;
    reg         rst_n = 1'b0;
    reg         start = 1'b0;
    reg  [20:0] nfrac;
    reg  [19:0] count_lo;
    reg  [19:0] count_hi;
    wire        done;
    wire [5:0]  code;

    integer nfrac_arg, lo_arg, hi_arg;
    integer cycles;
    reg     bad = 1'b0;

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
        if (!$value$plusargs({name, "=%s"}, text)) begin
            $display("error: +%s=<integer> is missing", name);
            bad = 1'b1;
            value = -1;
        end else begin
            value = decimal(text, limit);
            if (value < 0) begin
                $display("error: +%s=%s is not an integer in 0..%0d", name, text, limit);
                bad = 1'b1;
            end
        end
    endtask

    pump_trim trim (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .nfrac    (nfrac),
        .count_lo (count_lo),
        .count_hi (count_hi),
        .done     (done),
        .code     (code)
    );

    always #10 clk = ~clk;

    initial begin
        // Arguments: N.frac times 65536, and clk_mon edges over 128 reference
        // cycles at VLO and at VHI
        argument("nfrac_code", (1 << 21) - 1, nfrac_arg);
        argument("count_lo", (1 << 20) - 1, lo_arg);
        argument("count_hi", (1 << 20) - 1, hi_arg);
        if (bad)
            $finish_and_return(2);
        nfrac    = nfrac_arg;
        count_lo = lo_arg;
        count_hi = hi_arg;

        // One trim
        #25 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 100) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        if (!done) begin
            $display("error: the trim did not finish in 100 cycles");
            $finish_and_return(3);
        end
        $display("code = %0d", code);
        $finish_and_return(0);
    end

endmodule
