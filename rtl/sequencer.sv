module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       use_presets,
    input  logic       restart,
    input  logic       cal_finished,
    input  logic       cal_fail,
    input  logic [6:0] power_wait,
    output logic       bias_en,
    output logic       dco_en,
    output logic       presc_en,
    output logic       div_rst,
    output logic       cal_start,
    output logic       cal_clear,
    output logic       calibrating,
    output logic       seed,
    output logic       seed_presets,
    output logic       loop_closed,
    output logic [2:0] state
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] POWER  = 3'd1;
    localparam logic [2:0] CAL    = 3'd2;
    localparam logic [2:0] PRESET = 3'd3;
    localparam logic [2:0] RUN    = 3'd4;
    localparam logic [2:0] FAIL   = 3'd5;

    localparam logic [6:0] DCO_CYCLES = 7'd3;

    logic [6:0] timer;

    assign calibrating = (state == CAL) || (state == FAIL);

    // a start from presets seeds the codes as the bias starts, so the DACs
    // and nbias have settled before release; the release edge seeds again
    // with the same values
    assign seed_presets = (state == PRESET) || (state == IDLE && use_presets);
    assign seed         = enable && !restart
                       && (seed_presets || (state == CAL && cal_finished && !cal_fail));

    // no calibration or flag outlives a disable, a restart or a preset start
    assign cal_clear    = !enable || restart || seed_presets;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            bias_en     <= 1'b0;
            dco_en      <= 1'b0;
            presc_en    <= 1'b0;
            div_rst     <= 1'b1;
            cal_start   <= 1'b0;
            loop_closed <= 1'b0;
        end else begin
            cal_start <= 1'b0;

            // the first decision after release predates the first fb edge,
            // so the loop closes one cycle after div_rst falls
            loop_closed <= (state == RUN) && !div_rst;

            if (!enable) begin
                state       <= IDLE;
                timer       <= '0;
                bias_en     <= 1'b0;
                dco_en      <= 1'b0;
                presc_en    <= 1'b0;
                div_rst     <= 1'b1;
                loop_closed <= 1'b0;
            end else if (restart && state != IDLE && state != POWER) begin
                state       <= use_presets ? PRESET : CAL;
                cal_start   <= !use_presets;
                presc_en    <= 1'b1;
                div_rst     <= 1'b1;
                loop_closed <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        state   <= POWER;
                        timer   <= '0;
                        bias_en <= 1'b1;
                    end

                    // the bias takes up to 0.8 us to settle, so the ring
                    // starts only for the last DCO_CYCLES of the state rather
                    // than run at a wrong current. the prescaler starts with
                    // it, so the counter reads true from the first window
                    // after release.
                    POWER: begin
                        timer <= timer + 1'b1;
                        if (timer == power_wait - DCO_CYCLES - 1) begin
                            dco_en   <= 1'b1;
                            presc_en <= 1'b1;
                        end
                        if (timer == power_wait - 1) begin
                            state     <= use_presets ? PRESET : CAL;
                            cal_start <= !use_presets;
                        end
                    end

                    // the prescaler keeps running in lock for the lock
                    // detector's and the self-test's counter windows
                    CAL: if (cal_finished) begin
                        if (cal_fail) begin
                            state    <= FAIL;
                            presc_en <= 1'b0;
                        end else begin
                            state   <= RUN;
                            div_rst <= 1'b0;
                        end
                    end

                    PRESET: begin
                        state   <= RUN;
                        div_rst <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
