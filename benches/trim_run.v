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

    `include "plusargs.svh"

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
        argument("nfrac_code", (1 << 21) - 1, 1'b1, nfrac_arg);
        argument("count_lo", (1 << 20) - 1, 1'b1, lo_arg);
        argument("count_hi", (1 << 20) - 1, 1'b1, hi_arg);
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
