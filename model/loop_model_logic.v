`timescale 1ns / 1ps

// Divider control with a behavioural divider, for the settling run of the loop.
// ngspice runs one Icarus instance a deck, so both live in one d_cosim module.
module loop_model_logic (
    input  wire [1:0] digital_in,   // fin, rst_n
    output wire [0:0] digital_out   // fout
);

    wire [5:0] word;   // x1 x0 p3 p2 p1 p0
    wire       fout;

    divider_model divider (.fin(digital_in[1]), .p(word[3:0]), .x(word[5:4]), .fout(fout));
    loop_logic control (.digital_in({fout, digital_in[0]}), .digital_out(word));

    assign digital_out[0] = fout;

endmodule
