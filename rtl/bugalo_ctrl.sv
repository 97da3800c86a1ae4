module bugalo_ctrl
    import code_map_pkg::*;
#(
    parameter int SETTLE_CYCLES = 64,
    parameter int SEARCH_SETTLE_CYCLES = 8
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic [5:0]            paddr,
    input  logic                  psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [15:0]           pwdata,
    output logic [15:0]           prdata,
    output logic                  pready,
    input  logic                  dec,
    input  logic [7:0]            ph,
    output logic [DAC_CELLS-1:0]  cells,
    output logic [FINE_LINES-1:0] fine,
    output logic                  bias_en,
    output logic                  dco_en,
    output logic                  presc_en,
    output logic                  div_rst,
    output logic [1:0]            div_n,
    output logic                  lock,
    output logic                  fail
);

    // register fields
    logic                  enable;
    logic                  use_presets;
    logic                  freeze;
    logic                  selftest_start;
    logic [3:0]            ratio;
    logic                  ratio_written;
    logic [2:0]            ki_shift;
    logic [11:0]           lock_window;
    logic                  lock_window_written;
    logic [6:0]            power_wait;
    logic [BAND_BITS-1:0]  preset_band;
    logic [FINE_WIDTH-1:0] preset_fine;
    logic [KP_WIDTH-1:0]   preset_kp;

    // sequencer
    logic        cal_start;
    logic        cal_clear;
    logic        calibrating;
    logic        seed;
    logic        seed_presets;
    logic        loop_closed;
    logic [2:0]  sequencer_state;

    // self-test
    logic        selftest_busy;
    logic        selftest_counter_start;
    logic        selftest_finished;
    logic        selftest_done;
    logic        selftest_refused;
    logic        selftest_pass;
    logic        selftest_frequency_fail;
    logic        selftest_balance_fail;
    logic        selftest_lock_fail;
    logic [15:0] selftest_count;
    logic [10:0] selftest_ups;
    logic        running;

    // counter and calibration
    logic                  counter_start;
    logic [10:0]           counter_window;
    logic [15:0]           counter_reading;
    logic [15:0]           counter_count;
    logic                  counter_done;
    logic                  cal_counter_start;
    logic [10:0]           cal_counter_window;
    logic [BAND_BITS-1:0]  cal_band;
    logic [FINE_WIDTH-1:0] cal_fine;
    logic [KP_WIDTH-1:0]   cal_kp;
    logic [15:0]           count_low;
    logic [15:0]           count_high;
    logic                  cal_done;
    logic                  cal_finished;
    logic                  cal_fail;

    // loop
    logic [FINE_WIDTH-1:0]     fine_code;
    logic [INTEGRAL_WIDTH-1:0] integral;
    logic [KP_WIDTH-1:0]       kp;
    logic [BAND_BITS-1:0]      band_code;
    logic [BAND_BITS-1:0]      band_next;
    logic                      hop_up;
    logic                      hop_down;
    logic                      out_of_band;
    logic [7:0]                hops_up;
    logic [7:0]                hops_down;
    logic                      loss;
    logic                      kp_load;
    logic [FINE_WIDTH-1:0]     integral_code;
    logic [KP_WIDTH-1:0]       kp_scaled;
    logic [DAC_CELLS-1:0]      cells_next;
    logic [FINE_LINES-1:0]     fine_next;

    assign integral_code = integral[INTEGRAL_WIDTH-1:INTEGRAL_FRACTION];
    assign div_n         = 2'(ratio - 4'd8);
    assign fail          = cal_fail || (selftest_done && !selftest_pass);

    // reset synchroniser
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // dec settles only half a cycle before the rising edge, so the lock
    // detector and self-test count a copy registered on that edge
    logic dec_sampled;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            dec_sampled <= 1'b0;
        else
            dec_sampled <= dec;
    end

    regs u_regs (
        .clk                     (ref_clk),
        .rst_n                   (reset_n),
        .paddr                   (paddr),
        .psel                    (psel),
        .penable                 (penable),
        .pwrite                  (pwrite),
        .pwdata                  (pwdata),
        .prdata                  (prdata),
        .pready                  (pready),
        .enable                  (enable),
        .use_presets             (use_presets),
        .freeze                  (freeze),
        .selftest_start          (selftest_start),
        .ratio                   (ratio),
        .ratio_written           (ratio_written),
        .ki_shift                (ki_shift),
        .lock_window             (lock_window),
        .lock_window_written     (lock_window_written),
        .power_wait              (power_wait),
        .preset_band             (preset_band),
        .preset_fine             (preset_fine),
        .preset_kp               (preset_kp),
        .lock                    (lock),
        .loss                    (loss),
        .cal_done                (cal_done),
        .cal_fail                (cal_fail),
        .selftest_busy           (selftest_busy),
        .selftest_done           (selftest_done),
        .selftest_refused        (selftest_refused),
        .selftest_pass           (selftest_pass),
        .selftest_frequency_fail (selftest_frequency_fail),
        .selftest_balance_fail   (selftest_balance_fail),
        .selftest_lock_fail      (selftest_lock_fail),
        .selftest_count          (selftest_count),
        .selftest_ups            (selftest_ups),
        .counter_reading         (counter_reading),
        .sequencer_state         (sequencer_state),
        .band_code               (band_code),
        .fine_code               (fine_code),
        .integral                (integral),
        .kp                      (kp),
        .hops_up                 (hops_up),
        .hops_down               (hops_down),
        .count_low               (count_low),
        .count_high              (count_high)
    );

    sequencer u_sequencer (
        .clk                    (ref_clk),
        .rst_n                  (reset_n),
        .enable                 (enable),
        .use_presets            (use_presets),
        .restart                (ratio_written),
        .cal_finished           (cal_finished),
        .cal_fail               (cal_fail),
        .power_wait             (power_wait),
        .bias_en                (bias_en),
        .dco_en                 (dco_en),
        .presc_en               (presc_en),
        .div_rst                (div_rst),
        .cal_start              (cal_start),
        .cal_clear              (cal_clear),
        .calibrating            (calibrating),
        .seed                   (seed),
        .seed_presets           (seed_presets),
        .loop_closed            (loop_closed),
        .state                  (sequencer_state)
    );

    // self-test
    assign running = (sequencer_state == 3'd4) && loop_closed;

    self_test u_self_test (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .clear          (!enable || ratio_written),
        .start          (selftest_start),
        .running        (running),
        .lock           (lock),
        .dec            (dec_sampled),
        .ratio          (ratio),
        .counter_done   (counter_done),
        .counter_count  (counter_count),
        .counter_start  (selftest_counter_start),
        .busy           (selftest_busy),
        .finished       (selftest_finished),
        .done           (selftest_done),
        .refused        (selftest_refused),
        .pass           (selftest_pass),
        .frequency_fail (selftest_frequency_fail),
        .balance_fail   (selftest_balance_fail),
        .lock_fail      (selftest_lock_fail),
        .count          (selftest_count),
        .ups            (selftest_ups)
    );

    // self-test and calibration share the counter
    assign counter_start  = cal_counter_start || selftest_counter_start;
    assign counter_window = selftest_busy ? 11'd1024 : cal_counter_window;

    freq_counter u_counter (
        .ref_clk (ref_clk),
        .rst_n   (reset_n),
        .ph      (ph),
        .start   (counter_start),
        .window  (counter_window),
        .reading (counter_reading),
        .count   (counter_count),
        .done    (counter_done)
    );

    calibration #(.SETTLE_CYCLES(SETTLE_CYCLES), .SEARCH_SETTLE_CYCLES(SEARCH_SETTLE_CYCLES)) u_calibration (
        .clk            (ref_clk),
        .rst_n          (reset_n),
        .clear          (cal_clear),
        .start          (cal_start),
        .ratio          (ratio),
        .counter_count  (counter_count),
        .counter_done   (counter_done),
        .counter_start  (cal_counter_start),
        .counter_window (cal_counter_window),
        .band_code      (cal_band),
        .fine_code      (cal_fine),
        .kp             (cal_kp),
        .count_low      (count_low),
        .count_high     (count_high),
        .done           (cal_done),
        .finished       (cal_finished),
        .fail           (cal_fail)
    );

    kp_scaler u_kp_scaler (
        .clk           (ref_clk),
        .rst_n         (reset_n),
        .seed          (seed),
        .seed_band     (seed_presets ? preset_band : cal_band),
        .seed_fine     (seed_presets ? preset_fine : cal_fine),
        .seed_kp       (seed_presets ? preset_kp : cal_kp),
        .hop           (hop_up || hop_down),
        .band_code     (band_code),
        .integral_code (integral_code),
        .load          (kp_load),
        .kp            (kp_scaled)
    );

    pi_filter u_pi_filter (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .dec         (dec),
        .closed      (loop_closed),
        .freeze      (freeze),
        .follow      (calibrating),
        .follow_code (cal_fine),
        .seed        (seed),
        .seed_fine   (seed_presets ? preset_fine : cal_fine),
        .seed_kp     (seed_presets ? preset_kp : cal_kp),
        .kp_load     (kp_load),
        .kp_scaled   (kp_scaled),
        .ki_shift    (ki_shift),
        .hop_up      (hop_up),
        .hop_down    (hop_down),
        .band_next   (band_next),
        .fine_code   (fine_code),
        .cells       (cells_next),
        .fine_cells  (fine_next),
        .integral    (integral),
        .kp          (kp)
    );

    // dac lines
    // the lines take the pi filter's registers on the falling edge, half a
    // reference period later, because that much more delay in the
    // proportional path keeps the loop bandwidth under 10 MHz
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            cells <= DAC_CELLS'((1 << BAND_CELLS) - 1);
            fine  <= '0;
        end else begin
            cells <= cells_next;
            fine  <= fine_next;
        end
    end

    drift_tracker u_drift_tracker (
        .clk           (ref_clk),
        .rst_n         (reset_n),
        .tracking      (lock && loop_closed),
        .follow        (calibrating),
        .follow_band   (cal_band),
        .seed          (seed),
        .seed_band     (seed_presets ? preset_band : cal_band),
        .integral_code (integral_code),
        .band_code     (band_code),
        .band_next     (band_next),
        .hop_up        (hop_up),
        .hop_down      (hop_down),
        .out_of_band   (out_of_band),
        .hops_up       (hops_up),
        .hops_down     (hops_down)
    );

    lock_detect u_lock_detect (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .active     (loop_closed),
        .dec        (dec_sampled),
        .window     (lock_window),
        .restart    (lock_window_written),
        .ratio      (ratio),
        .reading    (counter_reading),
        .force_loss (out_of_band),
        .lock       (lock),
        .loss       (loss)
    );

endmodule
