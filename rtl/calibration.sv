module calibration
    import code_map_pkg::*;
#(
    // a code step kicks nbias through the array's drains and the bias block
    // restores it in about 150 ns, so a gain window waits 64 reference
    // cycles. a search window only has to tell bands 2 % apart, far more
    // than that residue, so it waits 8
    parameter int SETTLE_CYCLES = 64,
    parameter int SEARCH_SETTLE_CYCLES = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic                  start,
    input  logic [3:0]            ratio,
    input  logic [15:0]           counter_count,
    input  logic                  counter_done,
    output logic                  counter_start,
    output logic [10:0]           counter_window,
    output logic [BAND_BITS-1:0]  band_code,
    output logic [FINE_WIDTH-1:0] fine_code,
    output logic [KP_WIDTH-1:0]   kp,
    output logic [15:0]           count_low,
    output logic [15:0]           count_high,
    output logic                  done,
    output logic                  finished,
    output logic                  fail
);

    localparam logic [2:0] IDLE          = 3'd0;
    localparam logic [2:0] SETTLE        = 3'd1;
    localparam logic [2:0] COUNT         = 3'd2;
    localparam logic [2:0] DIVIDE_KP     = 3'd3;
    localparam logic [2:0] DIVIDE_PRESET = 3'd4;
    localparam logic [2:0] ADJUST        = 3'd5;
    localparam logic [2:0] CHECK         = 3'd6;
    localparam logic [2:0] DIVIDE_REFINE = 3'd7;

    localparam logic [1:0] SEARCH = 2'd0;
    localparam logic [1:0] LOW    = 2'd1;
    localparam logic [1:0] HIGH   = 2'd2;
    localparam logic [1:0] REFINE = 2'd3;

    // kp = 0.001 N 512 BAND_CODE / slope, for a 512-cycle window over the
    // BAND_CODE codes between the gain codes, with five fractional bits
    localparam int GAIN_CONSTANT = (512 * BAND_CODE * 32 + 500) / 1000;

    // a preset offset is (counts << FINE_WIDTH) / slope halved, so the
    // dividend holds the count limit's 11 bits and FINE_WIDTH more. offsets
    // are cut at four bands
    localparam int DIVIDE_WIDTH  = 11 + FINE_WIDTH;
    localparam int OFFSET_WIDTH  = FINE_WIDTH + 2;
    localparam int OFFSET_LIMIT  = 4 * BAND_CODE - 1;
    localparam int PRESET_WIDTH  = FINE_WIDTH + 4;
    localparam int REFINED_WIDTH = FINE_WIDTH + 3;
    localparam int REACH_WIDTH   = FINE_WIDTH + 1;

    logic [2:0]  state;
    logic [1:0]  stage;
    logic [2:0]  search_bit;
    logic [6:0]  settle;
    logic [15:0] count_preset;

    // targets for 128 and 512 cycle windows
    logic [15:0] target_search;
    logic [15:0] target_gain;

    assign target_search = {5'd0, ratio, 7'd0};
    assign target_gain   = {3'd0, ratio, 9'd0};

    // division operands
    // offsets above 2047 counts and slopes above 4095 lie far outside any
    // usable result, so both are cut to keep the divisor at 12 bits
    logic [16:0]             slope;
    logic [15:0]             count_base;
    logic [16:0]             offset_signed;
    logic [15:0]             offset_magnitude;
    logic [10:0]             offset_clipped;
    logic                    offset_negative;
    logic [DIVIDE_WIDTH-1:0] dividend;
    logic [DIVIDE_WIDTH-1:0] quotient;
    logic                    divide_start;
    logic                    divide_done;

    assign slope            = {1'b0, count_high} - {1'b0, count_low};
    assign count_base       = (stage == REFINE) ? count_preset : count_low;
    assign offset_signed    = {1'b0, target_gain} - {1'b0, count_base};
    assign offset_negative  = offset_signed[16];
    assign offset_magnitude = offset_negative ? 16'(-offset_signed) : offset_signed[15:0];
    assign offset_clipped   = (offset_magnitude > 16'd2047) ? 11'd2047 : offset_magnitude[10:0];
    assign dividend         = (state == DIVIDE_KP) ? DIVIDE_WIDTH'(ratio * GAIN_CONSTANT)
                                                   : {offset_clipped, FINE_WIDTH'(0)};

    // one divider serves kp and then the preset
    serial_divider #(.DIVIDEND_WIDTH(DIVIDE_WIDTH), .DIVISOR_WIDTH(12)) u_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (slope[11:0]),
        .quotient (quotient),
        .done     (divide_done)
    );

    // rounded results
    logic [DIVIDE_WIDTH-1:0] kp_rounded;
    logic [DIVIDE_WIDTH-1:0] offset_rounded;
    logic [OFFSET_WIDTH-1:0] offset_final;
    logic signed [PRESET_WIDTH-1:0]  preset;
    logic signed [REFINED_WIDTH-1:0] refined;
    logic                   slope_bad;
    logic                   kp_bad;
    logic [REACH_WIDTH-1:0] kp_reach;
    logic [REACH_WIDTH-1:0] fine_reach;

    assign kp_rounded     = (quotient + DIVIDE_WIDTH'(16)) >> 5;
    assign offset_rounded = (quotient + DIVIDE_WIDTH'(1)) >> 1;
    assign offset_final   = (offset_rounded > DIVIDE_WIDTH'(OFFSET_LIMIT)) ? OFFSET_WIDTH'(OFFSET_LIMIT)
                                                                       : offset_rounded[OFFSET_WIDTH-1:0];
    assign preset         = offset_negative
                          ? $signed(PRESET_WIDTH'(GAIN_LOW_CODE)) - $signed(PRESET_WIDTH'(offset_final))
                          : $signed(PRESET_WIDTH'(GAIN_LOW_CODE)) + $signed(PRESET_WIDTH'(offset_final));
    assign refined        = offset_negative
                          ? $signed(REFINED_WIDTH'(fine_code)) - $signed(REFINED_WIDTH'(offset_final))
                          : $signed(REFINED_WIDTH'(fine_code)) + $signed(REFINED_WIDTH'(offset_final));
    assign kp_reach       = REACH_WIDTH'(kp);
    assign fine_reach     = REACH_WIDTH'(fine_code);
    assign slope_bad      = slope[16] || (slope[15:0] == 16'd0) || (slope[15:0] > 16'd4095);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            stage          <= SEARCH;
            search_bit     <= '0;
            settle         <= '0;
            band_code      <= '0;
            fine_code      <= FINE_WIDTH'(BAND_CODE);
            kp             <= '0;
            kp_bad         <= 1'b0;
            count_low      <= '0;
            count_high     <= '0;
            count_preset   <= '0;
            counter_start  <= 1'b0;
            counter_window <= '0;
            divide_start   <= 1'b0;
            done           <= 1'b0;
            finished       <= 1'b0;
            fail           <= 1'b0;
        end else begin
            counter_start <= 1'b0;
            divide_start  <= 1'b0;
            finished      <= 1'b0;

            if (clear) begin
                state    <= IDLE;
                done     <= 1'b0;
                fail     <= 1'b0;
            end else if (start) begin
                state      <= SETTLE;
                stage      <= SEARCH;
                search_bit <= 3'(BAND_BITS - 1);
                settle     <= '0;
                band_code  <= BAND_BITS'(1 << (BAND_BITS - 1));
                fine_code  <= FINE_WIDTH'(BAND_CODE);
                done       <= 1'b0;
                fail       <= 1'b0;
            end else begin
                case (state)
                    // counting starts once the DACs and nbias have settled
                    SETTLE: begin
                        settle <= settle + 1'b1;
                        if (settle == ((stage == SEARCH) ? 7'(SEARCH_SETTLE_CYCLES - 1) : 7'(SETTLE_CYCLES - 1))) begin
                            settle         <= '0;
                            counter_start  <= 1'b1;
                            counter_window <= (stage == SEARCH) ? 11'd128 : 11'd512;
                            state          <= COUNT;
                        end
                    end

                    COUNT: if (counter_done) begin
                        state <= SETTLE;
                        case (stage)
                            SEARCH: begin
                                // keep the trial bit while the band is too slow
                                if (counter_count >= target_search)
                                    band_code[search_bit] <= 1'b0;
                                if (search_bit == 3'd0) begin
                                    stage     <= LOW;
                                    fine_code <= FINE_WIDTH'(GAIN_LOW_CODE);
                                end else begin
                                    band_code[search_bit - 3'd1] <= 1'b1;
                                    search_bit <= search_bit - 3'd1;
                                end
                            end
                            LOW: begin
                                count_low <= counter_count;
                                stage     <= HIGH;
                                fine_code <= FINE_WIDTH'(GAIN_HIGH_CODE);
                            end
                            HIGH: begin
                                count_high   <= counter_count;
                                divide_start <= 1'b1;
                                state        <= DIVIDE_KP;
                            end
                            default: begin
                                count_preset <= counter_count;
                                divide_start <= 1'b1;
                                state        <= DIVIDE_REFINE;
                            end
                        endcase
                    end

                    DIVIDE_KP: if (divide_done) begin
                        kp           <= kp_rounded[KP_WIDTH-1:0];
                        kp_bad       <= slope_bad || (kp_rounded < DIVIDE_WIDTH'(KP_MIN))
                                        || (kp_rounded > DIVIDE_WIDTH'(KP_MAX));
                        divide_start <= 1'b1;
                        state        <= DIVIDE_PRESET;
                    end

                    DIVIDE_PRESET: if (divide_done)
                        state <= ADJUST;

                    DIVIDE_REFINE: if (divide_done) begin
                        state     <= CHECK;
                        fine_code <= (refined < 0) ? '0
                                   : (refined > $signed(REFINED_WIDTH'(FINE_TOP))) ? FINE_WIDTH'(FINE_TOP)
                                   : refined[FINE_WIDTH-1:0];
                    end

                    // the chord through the two gain codes misses the
                    // curve between them, so the preset is counted once
                    // more and moved by the measured error
                    ADJUST: begin
                        state <= SETTLE;
                        stage <= REFINE;

                        // move the band when the preset falls outside PRESET_LOW..PRESET_HIGH
                        if (kp_bad) begin
                            fail  <= 1'b1;
                            state <= CHECK;
                        end else if (preset > $signed(PRESET_WIDTH'(PRESET_HIGH))) begin
                            if (band_code != BAND_BITS'(TOP_BAND)) begin
                                band_code <= band_code + 1'b1;
                                fine_code <= (preset > $signed(PRESET_WIDTH'(FINE_TOP + BAND_CODE)))
                                           ? FINE_WIDTH'(FINE_TOP)
                                           : FINE_WIDTH'(preset - $signed(PRESET_WIDTH'(BAND_CODE)));
                            end else if (preset > $signed(PRESET_WIDTH'(FINE_TOP))) begin
                                fail  <= 1'b1;
                                state <= CHECK;
                            end else begin
                                fine_code <= preset[FINE_WIDTH-1:0];
                            end
                        end else if (preset < $signed(PRESET_WIDTH'(PRESET_LOW))) begin
                            if (band_code != '0) begin
                                band_code <= band_code - 1'b1;
                                fine_code <= (preset < -$signed(PRESET_WIDTH'(BAND_CODE))) ? '0
                                           : FINE_WIDTH'(preset + $signed(PRESET_WIDTH'(BAND_CODE)));
                            end else if (preset < 0) begin
                                fail  <= 1'b1;
                                state <= CHECK;
                            end else begin
                                fine_code <= preset[FINE_WIDTH-1:0];
                            end
                        end else begin
                            fine_code <= preset[FINE_WIDTH-1:0];
                        end
                    end

                    // at either end band the drift tracker must not see the
                    // preset as out of band, or lock and loss would alternate
                    CHECK: begin
                        state    <= IDLE;
                        done     <= 1'b1;
                        finished <= 1'b1;
                        if ((band_code == BAND_BITS'(TOP_BAND)
                                    && fine_reach + kp_reach > REACH_WIDTH'(UPPER_THRESHOLD))
                                || (band_code == '0 && fine_reach < REACH_WIDTH'(LOWER_THRESHOLD) + kp_reach))
                            fail <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
