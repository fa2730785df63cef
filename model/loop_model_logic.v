`timescale 1ns / 1ps

// Divider control with a behavioural divider, for the loop with stand-ins.
// ngspice runs one Icarus instance a deck, so both live in one d_cosim module.
module loop_model_logic (
    input  wire [1:0] digital_in,   // fin, rst_n
    output wire [0:0] digital_out   // fout
);

    wire [3:0] p;
    wire [1:0] x;
    wire       fout;
    real       nfrac_value;
    integer    nfrac_code;
    reg [20:0] nfrac = 21'd16 << 16;

    initial
        if ($value$plusargs("nfrac=%f", nfrac_value)) begin
            nfrac_code = $rtoi(nfrac_value * 65536.0 + 0.5);
            nfrac = nfrac_code[20:0];
        end

    divider_model divider (.fin(digital_in[1]), .p(p), .x(x), .fout(fout));
    divider_control control (.clk_div(fout), .rst_n(digital_in[0]), .nfrac(nfrac), .p(p), .x(x));

    assign digital_out[0] = fout;

endmodule
