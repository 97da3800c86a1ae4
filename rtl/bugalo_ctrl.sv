module bugalo_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    input  logic        dec,
    input  logic [7:0]  ph,
    output logic [62:0] band,
    output logic [20:0] fine,
    output logic        bias_en,
    output logic        dco_en,
    output logic        presc_en,
    output logic        div_rst,
    output logic [1:0]  div_n,
    output logic        lock,
    output logic        fail
);

    // register fields
    logic        enable;
    logic        use_presets;
    logic        freeze;
    logic        selftest_start;
    logic [3:0]  ratio;
    logic        ratio_written;
    logic [2:0]  ki_shift;
    logic [11:0] lock_window;
    logic [6:0]  power_wait;
    logic [5:0]  preset_band;
    logic [9:0]  preset_fine;
    logic [5:0]  preset_kp;

    // sequencer
    logic        cal_start;
    logic        calibrating;
    logic        seed;
    logic        seed_presets;
    logic        loop_closed;
    logic        selftest_busy;
    logic        selftest_counter_start;
    logic        selftest_finished;
    logic [2:0]  sequencer_state;

    // counter and calibration
    logic        counter_start;
    logic [10:0] counter_window;
    logic [15:0] counter_reading;
    logic [15:0] counter_count;
    logic        counter_done;
    logic        cal_counter_start;
    logic [10:0] cal_counter_window;
    logic [5:0]  cal_band;
    logic [9:0]  cal_fine;
    logic [5:0]  cal_kp;
    logic [15:0] count_low;
    logic [15:0] count_high;
    logic        cal_done;
    logic        cal_finished;
    logic        cal_fail;

    // loop
    logic [9:0]  fine_code;
    logic [15:0] integral;
    logic [5:0]  kp;
    logic [5:0]  band_code;
    logic        hop_up;
    logic        hop_down;
    logic        out_of_band;
    logic [7:0]  hops_up;
    logic [7:0]  hops_down;
    logic        loss;

    assign div_n = 2'(ratio - 4'd8);
    assign fail  = cal_fail;

    regs u_regs (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .paddr             (paddr),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .enable            (enable),
        .use_presets       (use_presets),
        .freeze            (freeze),
        .selftest_start    (selftest_start),
        .ratio             (ratio),
        .ratio_written     (ratio_written),
        .ki_shift          (ki_shift),
        .lock_window       (lock_window),
        .power_wait        (power_wait),
        .preset_band       (preset_band),
        .preset_fine       (preset_fine),
        .preset_kp         (preset_kp),
        .lock              (lock),
        .loss              (loss),
        .cal_done          (cal_done),
        .cal_fail          (cal_fail),
        .selftest_busy     (selftest_busy),
        .selftest_finished (selftest_finished),
        .counter_count     (counter_count),
        .counter_reading   (counter_reading),
        .sequencer_state   (sequencer_state),
        .band_code         (band_code),
        .fine_code         (fine_code),
        .integral          (integral),
        .kp                (kp),
        .hops_up           (hops_up),
        .hops_down         (hops_down),
        .count_low         (count_low),
        .count_high        (count_high)
    );

    sequencer u_sequencer (
        .clk                    (ref_clk),
        .rst_n                  (rst_n),
        .enable                 (enable),
        .use_presets            (use_presets),
        .restart                (ratio_written),
        .cal_finished           (cal_finished),
        .cal_fail               (cal_fail),
        .selftest_start         (selftest_start),
        .counter_done           (counter_done),
        .power_wait             (power_wait),
        .bias_en                (bias_en),
        .dco_en                 (dco_en),
        .presc_en               (presc_en),
        .div_rst                (div_rst),
        .cal_start              (cal_start),
        .calibrating            (calibrating),
        .seed                   (seed),
        .seed_presets           (seed_presets),
        .loop_closed            (loop_closed),
        .selftest_busy          (selftest_busy),
        .selftest_counter_start (selftest_counter_start),
        .selftest_finished      (selftest_finished),
        .state                  (sequencer_state)
    );

    // self-test and calibration share the counter
    assign counter_start  = cal_counter_start || selftest_counter_start;
    assign counter_window = selftest_busy ? 11'd1024 : cal_counter_window;

    freq_counter u_counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .ph      (ph),
        .start   (counter_start),
        .window  (counter_window),
        .reading (counter_reading),
        .count   (counter_count),
        .done    (counter_done)
    );

    calibration u_calibration (
        .clk            (ref_clk),
        .rst_n          (rst_n),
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

    pi_filter u_pi_filter (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .dec         (dec),
        .closed      (loop_closed),
        .freeze      (freeze),
        .follow      (calibrating),
        .follow_code (cal_fine),
        .seed        (seed),
        .seed_fine   (seed_presets ? preset_fine : cal_fine),
        .seed_kp     (seed_presets ? preset_kp : cal_kp),
        .ki_shift    (ki_shift),
        .hop_up      (hop_up),
        .hop_down    (hop_down),
        .fine_code   (fine_code),
        .fine_therm  (fine),
        .integral    (integral),
        .kp          (kp)
    );

    drift_tracker u_drift_tracker (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .tracking      (lock && loop_closed),
        .follow        (calibrating),
        .follow_band   (cal_band),
        .seed          (seed),
        .seed_band     (seed_presets ? preset_band : cal_band),
        .integral_code (integral[15:6]),
        .band_code     (band_code),
        .band_therm    (band),
        .hop_up        (hop_up),
        .hop_down      (hop_down),
        .out_of_band   (out_of_band),
        .hops_up       (hops_up),
        .hops_down     (hops_down)
    );

    lock_detect u_lock_detect (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .active     (loop_closed),
        .dec        (dec),
        .window     (lock_window),
        .force_loss (out_of_band),
        .lock       (lock),
        .loss       (loss)
    );

endmodule
