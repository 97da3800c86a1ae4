module regs
    import code_map_pkg::*;
(
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic [5:0]                paddr,
    input  logic                      psel,
    input  logic                      penable,
    input  logic                      pwrite,
    input  logic [15:0]               pwdata,
    output logic [15:0]               prdata,
    output logic                      pready,
    output logic                      enable,
    output logic                      use_presets,
    output logic                      freeze,
    output logic                      selftest_start,
    output logic [3:0]                ratio,
    output logic                      ratio_written,
    output logic [2:0]                ki_shift,
    output logic [11:0]               lock_window,
    output logic                      lock_window_written,
    output logic [6:0]                power_wait,
    output logic [BAND_BITS-1:0]      preset_band,
    output logic [FINE_WIDTH-1:0]     preset_fine,
    output logic [KP_WIDTH-1:0]       preset_kp,
    input  logic                      lock,
    input  logic                      loss,
    input  logic                      cal_done,
    input  logic                      cal_fail,
    input  logic                      selftest_busy,
    input  logic                      selftest_done,
    input  logic                      selftest_refused,
    input  logic                      selftest_pass,
    input  logic                      selftest_frequency_fail,
    input  logic                      selftest_balance_fail,
    input  logic                      selftest_lock_fail,
    input  logic [15:0]               selftest_count,
    input  logic [10:0]               selftest_ups,
    input  logic [15:0]               counter_reading,
    input  logic [2:0]                sequencer_state,
    input  logic [BAND_BITS-1:0]      band_code,
    input  logic [FINE_WIDTH-1:0]     fine_code,
    input  logic [INTEGRAL_WIDTH-1:0] integral,
    input  logic [KP_WIDTH-1:0]       kp,
    input  logic [7:0]                hops_up,
    input  logic [7:0]                hops_down,
    input  logic [15:0]               count_low,
    input  logic [15:0]               count_high
);

    localparam logic [5:0] ADDR_CONTROL     = 6'h00;
    localparam logic [5:0] ADDR_RATIO       = 6'h01;
    localparam logic [5:0] ADDR_KI_SHIFT    = 6'h02;
    localparam logic [5:0] ADDR_LOCK_WINDOW = 6'h03;
    localparam logic [5:0] ADDR_PRESET_BAND = 6'h04;
    localparam logic [5:0] ADDR_PRESET_FINE = 6'h05;
    localparam logic [5:0] ADDR_PRESET_KP   = 6'h06;
    localparam logic [5:0] ADDR_POWER_WAIT  = 6'h07;
    localparam logic [5:0] ADDR_STATUS      = 6'h08;
    localparam logic [5:0] ADDR_BAND        = 6'h09;
    localparam logic [5:0] ADDR_INTEGRAL    = 6'h0a;
    localparam logic [5:0] ADDR_KP          = 6'h0b;
    localparam logic [5:0] ADDR_FINE        = 6'h0c;
    localparam logic [5:0] ADDR_HOPS        = 6'h0d;
    localparam logic [5:0] ADDR_SELFTEST    = 6'h0e;
    localparam logic [5:0] ADDR_COUNT_LOW   = 6'h0f;
    localparam logic [5:0] ADDR_COUNT_HIGH  = 6'h10;
    localparam logic [5:0] ADDR_READING     = 6'h11;
    localparam logic [5:0] ADDR_RESULT      = 6'h12;
    localparam logic [5:0] ADDR_UPS         = 6'h13;

    logic        write;
    logic        loss_sticky;

    assign write  = psel && penable && pwrite;
    assign pready = 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable              <= 1'b0;
            use_presets         <= 1'b0;
            freeze              <= 1'b0;
            selftest_start      <= 1'b0;
            ratio               <= 4'd10;
            ratio_written       <= 1'b0;
            ki_shift            <= 3'd5;
            lock_window         <= 12'd128;
            lock_window_written <= 1'b0;
            power_wait          <= 7'd100;
            preset_band         <= BAND_BITS'(19);
            preset_fine         <= FINE_WIDTH'(BAND_CODE);
            preset_kp           <= KP_WIDTH'(DEFAULT_PRESET_KP);
            loss_sticky         <= 1'b0;
        end else begin
            selftest_start      <= 1'b0;
            ratio_written       <= 1'b0;
            lock_window_written <= 1'b0;

            if (loss)
                loss_sticky <= 1'b1;

            // out-of-range ratio, shift and window writes are dropped
            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        enable         <= pwdata[0];
                        use_presets    <= pwdata[1];
                        freeze         <= pwdata[2];
                        selftest_start <= pwdata[3];
                    end
                    ADDR_RATIO: if (pwdata >= 16'd8 && pwdata <= 16'd10) begin
                        ratio         <= pwdata[3:0];
                        ratio_written <= 1'b1;
                    end
                    ADDR_KI_SHIFT: if (pwdata >= 16'd3 && pwdata <= 16'd7)
                        ki_shift <= pwdata[2:0];
                    ADDR_LOCK_WINDOW: if (pwdata >= 16'd4 && pwdata <= 16'd4095) begin
                        lock_window         <= pwdata[11:0];
                        lock_window_written <= 1'b1;
                    end
                    ADDR_POWER_WAIT: if (pwdata >= 16'd16 && pwdata <= 16'd127)
                        power_wait <= pwdata[6:0];
                    ADDR_PRESET_BAND: preset_band <= pwdata[BAND_BITS-1:0];
                    ADDR_PRESET_FINE: preset_fine <= pwdata[FINE_WIDTH-1:0];
                    ADDR_PRESET_KP:   preset_kp   <= pwdata[KP_WIDTH-1:0];
                    ADDR_STATUS: if (pwdata[1] && !loss)
                        loss_sticky <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // read mux
    always_comb begin
        case (paddr)
            ADDR_CONTROL:     prdata = {13'd0, freeze, use_presets, enable};
            ADDR_RATIO:       prdata = {12'd0, ratio};
            ADDR_KI_SHIFT:    prdata = {13'd0, ki_shift};
            ADDR_LOCK_WINDOW: prdata = {4'd0, lock_window};
            ADDR_POWER_WAIT:  prdata = {9'd0, power_wait};
            ADDR_PRESET_BAND: prdata = 16'(preset_band);
            ADDR_PRESET_FINE: prdata = 16'(preset_fine);
            ADDR_PRESET_KP:   prdata = 16'(preset_kp);
            ADDR_STATUS:      prdata = {5'd0, sequencer_state, selftest_refused, selftest_pass, selftest_busy,
                                        selftest_done, cal_fail, cal_done, loss_sticky, lock};
            ADDR_BAND:        prdata = 16'(band_code);
            ADDR_INTEGRAL:    prdata = integral;
            ADDR_KP:          prdata = 16'(kp);
            ADDR_FINE:        prdata = 16'(fine_code);
            ADDR_HOPS:        prdata = {hops_down, hops_up};
            ADDR_SELFTEST:    prdata = selftest_count;
            ADDR_COUNT_LOW:   prdata = count_low;
            ADDR_COUNT_HIGH:  prdata = count_high;
            ADDR_READING:     prdata = counter_reading;
            ADDR_RESULT:      prdata = {12'd0, selftest_lock_fail, selftest_balance_fail,
                                        selftest_frequency_fail, selftest_pass};
            ADDR_UPS:         prdata = {5'd0, selftest_ups};
            default:          prdata = 16'd0;
        endcase
    end

endmodule
