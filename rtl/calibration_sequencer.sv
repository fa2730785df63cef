`timescale 1ns / 1ps

// Cold start on clk_ref: preset, band search, bracket check and trim, acquire, track.
// The search is a 4-step successive approximation on the clk_mon count at VMID,
// after which the band (b or b + 1) whose count lies nearest the target is taken.
// Each count can time out, which ends the run in cal_fail, and a FREQ write or,
// with auto-relock, a lost lock starts again from the preset.

module calibration_sequencer (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [20:0] nfrac,
    input  logic        restart,
    input  logic        auto_relock,

    output logic        count_start,
    output logic [16:0] count_cycles,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic        count_timeout,
    input  logic [19:0] count_value,

    output logic        trim_start,
    input  logic        trim_done,
    output logic [19:0] count_lo,
    output logic [19:0] count_hi,

    output logic        lock_enable,
    input  logic        lock_lost,

    output logic        cal_fail,
    output logic        cp_en,
    output logic        preset,
    output logic        ring_en,
    output logic [1:0]  force_sel,
    output logic [3:0]  band
);

    localparam logic [1:0] FORCE_VCTRL = 2'd0;
    localparam logic [1:0] FORCE_VLO   = 2'd1;
    localparam logic [1:0] FORCE_VMID  = 2'd2;
    localparam logic [1:0] FORCE_VHI   = 2'd3;

    // Durations in reference cycles
    localparam logic [8:0]  START_CYCLES   = 9'd75;
    localparam logic [8:0]  SETTLE_CYCLES  = 9'd15;
    localparam logic [8:0]  ACQUIRE_CYCLES = 9'd400;
    localparam logic [16:0] SEARCH_WINDOW  = 17'd64;
    localparam logic [16:0] BRACKET_WINDOW = 17'd128;

    typedef enum logic [3:0] {
        START, SEARCH_SETTLE, SEARCH_COUNT, CHOOSE, LOW_SETTLE, LOW_COUNT,
        HIGH_SETTLE, HIGH_COUNT, TRIM, ACQUIRE, TRACK, FAIL
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic [1:0]  bit_index;
    logic [19:0] count_kept, count_rejected;

    // Counts against N.frac. Over 64 cycles the target is 8·N, over 128 it is
    // 16·N, so each count is scaled up to 5.16 rather than N.frac down.
    logic [32:0] count_scaled_search, count_scaled_bracket;
    logic        band_fast_enough;
    logic [33:0] excess_above, shortfall_below;
    logic [3:0]  band_base;

    assign count_scaled_search  = {count_value, 13'd0};
    assign count_scaled_bracket = {1'b0, count_value, 12'd0};
    assign band_fast_enough     = count_scaled_search >= {12'd0, nfrac};
    assign band_base            = band_fast_enough ? band : band & ~(4'd1 << bit_index);

    assign excess_above    = {1'b0, count_kept, 13'd0} - {13'd0, nfrac};
    assign shortfall_below = {13'd0, nfrac} - {1'b0, count_rejected, 13'd0};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= START;
            timer          <= START_CYCLES;
            bit_index      <= 2'd3;
            band           <= 4'd8;
            count_kept     <= '0;
            count_rejected <= '0;
            count_lo       <= '0;
            count_hi       <= '0;
            count_start    <= 1'b0;
            count_cycles   <= SEARCH_WINDOW;
            trim_start     <= 1'b0;
        end else begin
            count_start <= 1'b0;
            trim_start  <= 1'b0;
            if (restart) begin
                state     <= START;
                timer     <= START_CYCLES;
                bit_index <= 2'd3;
                band      <= 4'd8;
            end else begin
                case (state)
                    START:
                        if (timer == '0) begin
                            state <= SEARCH_SETTLE;
                            timer <= SETTLE_CYCLES;
                        end else begin
                            timer <= timer - 9'd1;
                        end

                    // Band search. A count left running by a restart must end
                    // before the next one starts, and its result is dropped.
                    SEARCH_SETTLE:
                        if (timer != '0) begin
                            timer <= timer - 9'd1;
                        end else if (!count_busy) begin
                            state        <= SEARCH_COUNT;
                            count_start  <= 1'b1;
                            count_cycles <= SEARCH_WINDOW;
                        end
                    SEARCH_COUNT:
                        if (count_done) begin
                            if (count_timeout) begin
                                state <= FAIL;
                            end else begin
                                if (band_fast_enough)
                                    count_kept <= count_value;
                                else
                                    count_rejected <= count_value;
                                if (bit_index == 2'd0) begin
                                    state <= CHOOSE;
                                    band  <= band_base;
                                end else begin
                                    state     <= SEARCH_SETTLE;
                                    timer     <= SETTLE_CYCLES;
                                    band      <= band_base | (4'd1 << (bit_index - 2'd1));
                                    bit_index <= bit_index - 2'd1;
                                end
                            end
                        end

                    // Band 0 is never counted and band 15 has no slower neighbour,
                    // so at either end the search result stands.
                    CHOOSE: begin
                        if (band != 4'd0 && band != 4'd15 && shortfall_below < excess_above)
                            band <= band + 4'd1;
                        state <= LOW_SETTLE;
                        timer <= SETTLE_CYCLES;
                    end

                    // Bracket counts
                    LOW_SETTLE:
                        if (timer != '0) begin
                            timer <= timer - 9'd1;
                        end else if (!count_busy) begin
                            state        <= LOW_COUNT;
                            count_start  <= 1'b1;
                            count_cycles <= BRACKET_WINDOW;
                        end
                    LOW_COUNT:
                        if (count_done) begin
                            if (count_timeout) begin
                                state <= FAIL;
                            end else begin
                                count_lo <= count_value;
                                state    <= HIGH_SETTLE;
                                timer    <= SETTLE_CYCLES;
                            end
                        end
                    HIGH_SETTLE:
                        if (timer != '0) begin
                            timer <= timer - 9'd1;
                        end else if (!count_busy) begin
                            state        <= HIGH_COUNT;
                            count_start  <= 1'b1;
                            count_cycles <= BRACKET_WINDOW;
                        end
                    HIGH_COUNT:
                        if (count_done) begin
                            if (count_timeout) begin
                                state <= FAIL;
                            end else begin
                                count_hi <= count_value;
                                if ({1'b0, count_lo, 12'd0} > {12'd0, nfrac}
                                    || count_scaled_bracket < {12'd0, nfrac}) begin
                                    state <= FAIL;
                                end else begin
                                    state      <= TRIM;
                                    trim_start <= 1'b1;
                                end
                            end
                        end

                    // Pump code, then lock
                    TRIM:
                        if (trim_done && !trim_start) begin
                            state <= ACQUIRE;
                            timer <= ACQUIRE_CYCLES;
                        end
                    ACQUIRE:
                        if (timer == '0)
                            state <= TRACK;
                        else
                            timer <= timer - 9'd1;
                    TRACK:
                        if (lock_lost && auto_relock) begin
                            state     <= START;
                            timer     <= START_CYCLES;
                            bit_index <= 2'd3;
                            band      <= 4'd8;
                        end
                    FAIL: ;
                    default: state <= FAIL;
                endcase
            end
        end
    end

    // Outputs to the analog side, each from its own flop
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            cal_fail    <= 1'b0;
            cp_en       <= 1'b0;
            preset      <= 1'b1;
            ring_en     <= 1'b0;
            force_sel   <= FORCE_VMID;
            lock_enable <= 1'b0;
        end else begin
            cal_fail    <= state == FAIL;
            cp_en       <= state == ACQUIRE || state == TRACK;
            preset      <= !(state == ACQUIRE || state == TRACK);
            ring_en     <= 1'b1;
            lock_enable <= state == TRACK && !restart;
            case (state)
                LOW_SETTLE, LOW_COUNT:   force_sel <= FORCE_VLO;
                HIGH_SETTLE, HIGH_COUNT: force_sel <= FORCE_VHI;
                ACQUIRE, TRACK:          force_sel <= FORCE_VCTRL;
                default:                 force_sel <= FORCE_VMID;
            endcase
        end
    end

endmodule
