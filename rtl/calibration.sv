module calibration #(
    // a code step kicks nbias through the array's drains and the bias block
    // restores it in about 150 ns, so a gain window waits 64 reference
    // cycles. a search window only has to tell bands 2 % apart, far more
    // than that residue, so it waits 8
    parameter int SETTLE_CYCLES = 64,
    parameter int SEARCH_SETTLE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic [3:0]  ratio,
    input  logic [15:0] counter_count,
    input  logic        counter_done,
    output logic        counter_start,
    output logic [10:0] counter_window,
    output logic [5:0]  band_code,
    output logic [9:0]  fine_code,
    output logic [5:0]  kp,
    output logic [15:0] count_low,
    output logic [15:0] count_high,
    output logic        done,
    output logic        finished,
    output logic        fail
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

    // 0.001 * 512 * 512 with five fractional bits
    localparam logic [13:0] GAIN_CONSTANT = 14'd8389;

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
    // usable result, so both are cut to keep the divider at 21 by 12 bits
    logic [16:0] slope;
    logic [15:0] count_base;
    logic [16:0] offset_signed;
    logic [15:0] offset_magnitude;
    logic [10:0] offset_clipped;
    logic        offset_negative;
    logic [20:0] dividend;
    logic [20:0] quotient;
    logic        divide_start;
    logic        divide_done;

    assign slope            = {1'b0, count_high} - {1'b0, count_low};
    assign count_base       = (stage == REFINE) ? count_preset : count_low;
    assign offset_signed    = {1'b0, target_gain} - {1'b0, count_base};
    assign offset_negative  = offset_signed[16];
    assign offset_magnitude = offset_negative ? 16'(-offset_signed) : offset_signed[15:0];
    assign offset_clipped   = (offset_magnitude > 16'd2047) ? 11'd2047 : offset_magnitude[10:0];
    assign dividend         = (state == DIVIDE_KP) ? 21'(ratio * GAIN_CONSTANT)
                                                   : {offset_clipped, 10'd0};

    // one divider serves kp and then the preset
    serial_divider #(.DIVIDEND_WIDTH(21), .DIVISOR_WIDTH(12)) u_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (slope[11:0]),
        .quotient (quotient),
        .done     (divide_done)
    );

    // rounded results
    logic [20:0] kp_rounded;
    logic [20:0] offset_rounded;
    logic [11:0] offset_final;
    logic signed [13:0] preset;
    logic signed [12:0] refined;
    logic        slope_bad;
    logic        kp_bad;

    assign kp_rounded     = (quotient + 21'd16) >> 5;
    assign offset_rounded = (quotient + 21'd1) >> 1;
    assign offset_final   = (offset_rounded > 21'd2047) ? 12'd2047 : offset_rounded[11:0];
    assign preset         = offset_negative ? 14'sd256 - $signed({2'b00, offset_final})
                                            : 14'sd256 + $signed({2'b00, offset_final});
    assign refined        = offset_negative ? $signed({3'b000, fine_code}) - $signed({1'b0, offset_final})
                                            : $signed({3'b000, fine_code}) + $signed({1'b0, offset_final});
    assign slope_bad      = slope[16] || (slope[15:0] == 16'd0) || (slope[15:0] > 16'd4095);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            stage          <= SEARCH;
            search_bit     <= '0;
            settle         <= '0;
            band_code      <= '0;
            fine_code      <= 10'd512;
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
                search_bit <= 3'd5;
                settle     <= '0;
                band_code  <= 6'b100000;
                fine_code  <= 10'd512;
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
                                    fine_code <= 10'd256;
                                end else begin
                                    band_code[search_bit - 3'd1] <= 1'b1;
                                    search_bit <= search_bit - 3'd1;
                                end
                            end
                            LOW: begin
                                count_low <= counter_count;
                                stage     <= HIGH;
                                fine_code <= 10'd768;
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
                        kp           <= kp_rounded[5:0];
                        kp_bad       <= slope_bad || (kp_rounded < 21'd4) || (kp_rounded > 21'd63);
                        divide_start <= 1'b1;
                        state        <= DIVIDE_PRESET;
                    end

                    DIVIDE_PRESET: if (divide_done)
                        state <= ADJUST;

                    DIVIDE_REFINE: if (divide_done) begin
                        state     <= CHECK;
                        fine_code <= (refined < 13'sd0) ? 10'd0
                                   : (refined > 13'sd1023) ? 10'd1023 : refined[9:0];
                    end

                    // the chord through the two gain codes misses the
                    // curve between them, so the preset is counted once
                    // more and moved by the measured error
                    ADJUST: begin
                        state <= SETTLE;
                        stage <= REFINE;

                        // move the band when the preset falls outside 256..767
                        if (kp_bad) begin
                            fail  <= 1'b1;
                            state <= CHECK;
                        end else if (preset > 14'sd767) begin
                            if (band_code != 6'd63) begin
                                band_code <= band_code + 1'b1;
                                fine_code <= (preset > 14'sd1535) ? 10'd1023 : 10'(preset - 14'sd512);
                            end else if (preset > 14'sd1023) begin
                                fail  <= 1'b1;
                                state <= CHECK;
                            end else begin
                                fine_code <= preset[9:0];
                            end
                        end else if (preset < 14'sd256) begin
                            if (band_code != 6'd0) begin
                                band_code <= band_code - 1'b1;
                                fine_code <= (preset < -14'sd512) ? 10'd0 : 10'(preset + 14'sd512);
                            end else if (preset < 14'sd0) begin
                                fail  <= 1'b1;
                                state <= CHECK;
                            end else begin
                                fine_code <= preset[9:0];
                            end
                        end else begin
                            fine_code <= preset[9:0];
                        end
                    end

                    // at either end band the drift tracker must not see the
                    // preset as out of band, or lock and loss would alternate
                    CHECK: begin
                        state    <= IDLE;
                        done     <= 1'b1;
                        finished <= 1'b1;
                        if ((band_code == 6'd63 && fine_code > 10'd832 - 10'(kp))
                                || (band_code == 6'd0 && fine_code < 10'd192 + 10'(kp)))
                            fail <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
