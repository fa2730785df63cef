`timescale 1ns / 1ps

// Spread profile on clk_div, one step a division. N.frac falls by 0.5% over 800
// divisions and climbs back over the next 800, so in lock a period is exactly
// 1600 reference cycles. The offset is kept with 16 more fraction bits and the
// climb subtracts the same step that the fall added, so every period ends at
// exactly N.frac. Spread on or off takes effect only at the top of the triangle.

module triangle_profile (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        load,
    input  logic [20:0] nfrac_in,
    input  logic [20:0] step_in,
    input  logic        spread_in,
    output logic [20:0] nfrac_out,
    output logic        top_toggle
);

    localparam logic [10:0] HALF_PERIOD = 11'd800;
    localparam logic [10:0] LAST_STEP   = 11'd1599;

    // Step for 16.0, (1048576 · 26844) >> 16
    localparam logic [20:0] STEP_RESET = 21'd429504;

    logic [20:0] nfrac_held, step_held;
    logic        spread_requested, spread_active;
    logic [10:0] phase;
    logic [31:0] offset;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            nfrac_held       <= 21'd1048576;
            step_held        <= STEP_RESET;
            spread_requested <= 1'b0;
            spread_active    <= 1'b0;
            phase            <= '0;
            offset           <= '0;
            top_toggle       <= 1'b0;
        end else if (load && nfrac_in != nfrac_held) begin
            // A new N.frac restarts from the top
            nfrac_held       <= nfrac_in;
            step_held        <= step_in;
            spread_requested <= spread_in;
            spread_active    <= spread_in;
            phase            <= '0;
            offset           <= '0;
            top_toggle       <= !top_toggle;
        end else begin
            if (load)
                spread_requested <= spread_in;
            if (phase == LAST_STEP) begin
                phase         <= '0;
                offset        <= '0;
                spread_active <= spread_requested;
                top_toggle    <= !top_toggle;
            end else begin
                phase <= phase + 11'd1;
                if (spread_active)
                    offset <= phase < HALF_PERIOD ? offset + {11'd0, step_held}
                                                  : offset - {11'd0, step_held};
            end
        end
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            nfrac_out <= 21'd1048576;
        else
            nfrac_out <= nfrac_held - offset[31:16];
    end

endmodule
