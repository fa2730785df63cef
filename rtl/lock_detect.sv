`timescale 1ns / 1ps

// Lock flag from divider edges counted against 32-cycle reference windows.
// The Gray count is sampled on the falling edge of clk_ref, 10 ns from the edge
// that the phase detector lines up, so the modulator's few nanoseconds of edge
// movement never split a window. Four matching windows in a row declare lock and
// one window that differs at all drops it.

module lock_detect (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] div_gray,
    output logic       lock,
    output logic       lock_lost
);

    localparam logic [7:0] WINDOW_CYCLES  = 8'd32;
    localparam logic [2:0] WINDOWS_TO_LOCK = 3'd4;

    logic [7:0] gray_meta, gray_sample;
    logic [7:0] divisions, divisions_last;
    logic [4:0] window_timer;
    logic [2:0] matched_windows;
    logic       primed;

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] binary;
        binary[7] = gray[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // Falling-edge sampling
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta   <= '0;
            gray_sample <= '0;
        end else begin
            gray_meta   <= div_gray;
            gray_sample <= gray_meta;
        end
    end

    assign divisions = gray_to_binary(gray_sample);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            window_timer   <= '0;
            divisions_last <= '0;
            matched_windows        <= '0;
            primed         <= 1'b0;
            lock           <= 1'b0;
            lock_lost      <= 1'b0;
        end else begin
            lock_lost <= 1'b0;
            if (!enable) begin
                window_timer <= '0;
                matched_windows      <= '0;
                primed       <= 1'b0;
                lock         <= 1'b0;
            end else begin
                window_timer <= window_timer + 5'd1;
                if (window_timer == 5'd31) begin
                    divisions_last <= divisions;
                    primed         <= 1'b1;
                    if (primed) begin
                        if (divisions - divisions_last == WINDOW_CYCLES) begin
                            if (matched_windows != WINDOWS_TO_LOCK)
                                matched_windows <= matched_windows + 3'd1;
                            if (matched_windows + 3'd1 >= WINDOWS_TO_LOCK)
                                lock <= 1'b1;
                        end else begin
                            matched_windows   <= '0;
                            lock      <= 1'b0;
                            lock_lost <= lock;
                        end
                    end
                end
            end
        end
    end

endmodule
