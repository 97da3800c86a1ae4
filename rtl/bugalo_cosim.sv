module bugalo_cosim
    import code_map_pkg::*;
#(
    localparam int ROWS    = (ARRAY_CELLS + 7) / 8,
    localparam int COLUMNS = 7
) (
    input  logic [10:0]                             din,
    output logic [ROWS+COLUMNS+BINARY_BITS+8-1:0] dout
);

    logic                  ref_clk;
    logic                  rst_n;
    logic                  dec;
    logic [7:0]            ph;
    logic [DAC_CELLS-1:0]  cells;
    logic [FINE_LINES-1:0] fine;
    logic                  bias_en;
    logic                  dco_en;
    logic                  presc_en;
    logic                  div_rst;
    logic [1:0]            div_n;
    logic                  lock;
    logic                  fail;

    assign {ref_clk, rst_n, dec, ph} = din;
    assign dout = {rows, columns, fine[BINARY_BITS-1:0], bias_en, dco_en, presc_en, div_rst, div_n, lock, fail};

    // ngspice 45 fails on an XSPICE instance of about 400 ports, so the
    // array leaves as rows and columns and the deck rebuilds each cell as
    // rows[r] | (rows[r - 1] & columns[c]) for cell 8r + c
    logic [ARRAY_CELLS-1:0] array;
    logic [ROWS-1:0]        rows;
    logic [COLUMNS-1:0]     columns;

    assign array = {fine[FINE_LINES-1:BINARY_BITS], cells};

    // a short last row is full when its own last cell is on
    always_comb begin
        for (int r = 0; r < ROWS; r++)
            rows[r] = array[(8 * r + 7 < ARRAY_CELLS) ? 8 * r + 7 : ARRAY_CELLS - 1];
        columns = '0;
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                if (!rows[r] && 8 * r + c < ARRAY_CELLS)
                    columns[c] = columns[c] | array[8 * r + c];
    end

    logic [5:0]  paddr;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [15:0] pwdata;
    logic [15:0] prdata;
    logic        pready;

    bugalo_ctrl ctrl (
        .ref_clk, .rst_n,
        .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready,
        .dec, .ph,
        .cells, .fine, .bias_en, .dco_en, .presc_en, .div_rst, .div_n,
        .lock, .fail
    );

    // register map
    localparam logic [5:0] CONTROL     = 6'h00;
    localparam logic [5:0] RATIO       = 6'h01;
    localparam logic [5:0] KI_SHIFT    = 6'h02;
    localparam logic [5:0] LOCK_WINDOW = 6'h03;
    localparam logic [5:0] PRESET_BAND = 6'h04;
    localparam logic [5:0] PRESET_FINE = 6'h05;
    localparam logic [5:0] PRESET_KP   = 6'h06;
    localparam logic [5:0] POWER_WAIT  = 6'h07;
    localparam logic [5:0] STATUS      = 6'h08;
    localparam logic [5:0] BAND        = 6'h09;
    localparam logic [5:0] INTEGRAL    = 6'h0a;
    localparam logic [5:0] KP          = 6'h0b;
    localparam logic [5:0] FINE        = 6'h0c;

    localparam int WRITES = 8;
    localparam int READS  = 5;

    // plusargs
    int unsigned ratio       = 10;
    int unsigned ki_shift    = 5;
    int unsigned lock_window = 128;
    int unsigned preset_band = 19;
    int unsigned preset_fine = BAND_CODE;
    int unsigned preset_kp   = DEFAULT_PRESET_KP;
    int unsigned power_wait  = 100;
    string       mode        = "cold";
    int          snapshot_plus  = -1;
    int          snapshot_minus = -1;
    logic        use_presets;
    logic        hold;

    initial begin
        void'($value$plusargs("n=%d", ratio));
        void'($value$plusargs("ki_shift=%d", ki_shift));
        void'($value$plusargs("lock_window=%d", lock_window));
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_fine=%d", preset_fine));
        void'($value$plusargs("preset_kp=%d", preset_kp));
        void'($value$plusargs("power_wait=%d", power_wait));
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("snapshot_plus=%d", snapshot_plus));
        void'($value$plusargs("snapshot_minus=%d", snapshot_minus));

        // ngspice substitutes any name after '=' on a .model line, so its decks
        // give the mode as 0 (cold), 1 (preset) or 2 (hold)
        hold        = (mode == "hold") || (mode == "2");
        use_presets = hold || (mode == "preset") || (mode == "1");
        $display("cosim: %s start, n %0d, ki_shift %0d, lock_window %0d, preset band %0d fine %0d kp %0d",
                 hold ? "hold" : (use_presets ? "preset" : "cold"), ratio, ki_shift, lock_window,
                 preset_band, preset_fine, preset_kp);
        if (hold)
            preload();
    end

    // hold start
    // the deck holds rst_n high from time zero, so no reset ever reaches the
    // logic. every flop is written here with the state a preset start has
    // one edge after enable: registers written, codes seeded and the power
    // wait begun.
    task automatic preload();
        logic [INDEX_WIDTH-1:0] top;
        logic [ARRAY_CELLS-1:0] array;

        top = INDEX_WIDTH'(BAND_CELLS * preset_band + (preset_fine >> BINARY_BITS));
        for (int i = 0; i < ARRAY_CELLS; i++)
            array[i] = (top > INDEX_WIDTH'(i));

        ctrl.reset_meta  = 1'b1;
        ctrl.reset_n     = 1'b1;
        ctrl.dec_sampled = 1'b0;

        ctrl.u_regs.enable              = 1'b1;
        ctrl.u_regs.use_presets         = 1'b1;
        ctrl.u_regs.freeze              = 1'b0;
        ctrl.u_regs.selftest_start      = 1'b0;
        ctrl.u_regs.ratio               = 4'(ratio);
        ctrl.u_regs.ratio_written       = 1'b0;
        ctrl.u_regs.lock_window_written = 1'b0;
        ctrl.u_regs.ki_shift            = 3'(ki_shift);
        ctrl.u_regs.lock_window         = 12'(lock_window);
        ctrl.u_regs.power_wait          = 7'(power_wait);
        ctrl.u_regs.preset_band         = BAND_BITS'(preset_band);
        ctrl.u_regs.preset_fine         = FINE_WIDTH'(preset_fine);
        ctrl.u_regs.preset_kp           = KP_WIDTH'(preset_kp);
        ctrl.u_regs.loss_sticky         = 1'b0;

        ctrl.u_sequencer.state       = 3'd1;
        ctrl.u_sequencer.timer       = '0;
        ctrl.u_sequencer.bias_en     = 1'b1;
        ctrl.u_sequencer.dco_en      = 1'b0;
        ctrl.u_sequencer.presc_en    = 1'b0;
        ctrl.u_sequencer.div_rst     = 1'b1;
        ctrl.u_sequencer.cal_start   = 1'b0;
        ctrl.u_sequencer.loop_closed = 1'b0;

        ctrl.u_calibration.state     = '0;
        ctrl.u_calibration.settle    = '0;
        ctrl.u_calibration.band_code = '0;
        ctrl.u_calibration.fine_code = FINE_WIDTH'(BAND_CODE);
        ctrl.u_calibration.kp        = '0;
        ctrl.u_calibration.done      = 1'b0;
        ctrl.u_calibration.finished  = 1'b0;
        ctrl.u_calibration.fail      = 1'b0;

        ctrl.u_pi_filter.integral   = {FINE_WIDTH'(preset_fine), INTEGRAL_FRACTION'(0)};
        ctrl.u_pi_filter.kp         = KP_WIDTH'(preset_kp);
        ctrl.u_pi_filter.fine_code  = FINE_WIDTH'(preset_fine);
        ctrl.u_pi_filter.cells      = array[DAC_CELLS-1:0];
        ctrl.u_pi_filter.fine_cells = {array[ARRAY_CELLS-1:DAC_CELLS], BINARY_BITS'(preset_fine)};
        ctrl.cells                  = array[DAC_CELLS-1:0];
        ctrl.fine                   = {array[ARRAY_CELLS-1:DAC_CELLS], BINARY_BITS'(preset_fine)};

        ctrl.u_drift_tracker.band_code = BAND_BITS'(preset_band);
        ctrl.u_drift_tracker.hops_up   = '0;
        ctrl.u_drift_tracker.hops_down = '0;

        ctrl.u_kp_scaler.seed_total = TOTAL_WIDTH'(BASE_CODE + BAND_CODE * preset_band + preset_fine);
        ctrl.u_kp_scaler.seed_step  = KP_WIDTH'(preset_kp);
        ctrl.u_kp_scaler.hopped     = 1'b0;
        ctrl.u_kp_scaler.pending    = 1'b0;
        ctrl.u_kp_scaler.load       = 1'b0;
        ctrl.u_kp_scaler.kp         = '0;

        ctrl.u_lock_detect.cycles         = '0;
        ctrl.u_lock_detect.ups            = '0;
        ctrl.u_lock_detect.qualified_once = 1'b0;
        ctrl.u_lock_detect.window_start   = '0;
        ctrl.u_lock_detect.lock           = 1'b0;
        ctrl.u_lock_detect.loss           = 1'b0;

        ctrl.u_self_test.busy    = 1'b0;
        ctrl.u_self_test.done    = 1'b0;
        ctrl.u_self_test.refused = 1'b0;
        ctrl.u_self_test.pass    = 1'b0;

        state        = ARMED;
        step         = WRITES;
        cycle        = 0;
        psel         = 1'b0;
        penable      = 1'b0;
        pwrite       = 1'b0;
        div_rst_last = 1'b1;
        fail_last    = 1'b0;
    endtask

    // host script
    logic [5:0]  write_address [WRITES];
    logic [15:0] write_data    [WRITES];
    logic [5:0]  read_address  [READS];

    always_comb begin
        write_address[0] = RATIO;       write_data[0] = 16'(ratio);
        write_address[1] = KI_SHIFT;    write_data[1] = 16'(ki_shift);
        write_address[2] = LOCK_WINDOW; write_data[2] = 16'(lock_window);
        write_address[3] = PRESET_BAND; write_data[3] = 16'(preset_band);
        write_address[4] = PRESET_FINE; write_data[4] = 16'(preset_fine);
        write_address[5] = PRESET_KP;   write_data[5] = 16'(preset_kp);
        write_address[6] = POWER_WAIT;  write_data[6] = 16'(power_wait);
        write_address[7] = CONTROL;     write_data[7] = {14'd0, use_presets, 1'b1};
        read_address[0]  = STATUS;
        read_address[1]  = BAND;
        read_address[2]  = INTEGRAL;
        read_address[3]  = KP;
        read_address[4]  = FINE;
    end

    typedef enum logic [2:0] {WAIT, SETUP, ACCESS, ARMED, REPORT, DONE} host_state_t;

    host_state_t state;
    int unsigned step;
    int unsigned cycle;
    logic [15:0] readback [READS];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= WAIT;
            step    <= 0;
            cycle   <= 0;
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= '0;
            pwdata  <= '0;
        end else begin
            cycle <= cycle + 1;
            case (state)
                WAIT: if (cycle == 3) begin
                    state  <= SETUP;
                    psel   <= 1'b1;
                    pwrite <= 1'b1;
                    paddr  <= write_address[0];
                    pwdata <= write_data[0];
                end

                SETUP: begin
                    state   <= ACCESS;
                    penable <= 1'b1;
                end

                ACCESS: if (pready) begin
                    penable <= 1'b0;
                    if (!pwrite)
                        readback[step - WRITES] <= prdata;
                    if (step + 1 < WRITES) begin
                        state  <= SETUP;
                        step   <= step + 1;
                        paddr  <= write_address[step + 1];
                        pwdata <= write_data[step + 1];
                    end else if (step + 1 == WRITES) begin
                        state <= ARMED;
                        psel  <= 1'b0;
                        step  <= step + 1;
                    end else if (step + 1 < WRITES + READS) begin
                        state <= SETUP;
                        step  <= step + 1;
                        paddr <= read_address[step + 1 - WRITES];
                    end else begin
                        state <= REPORT;
                        psel  <= 1'b0;
                    end
                end

                ARMED: if (lock || fail) begin
                    $display("cosim: %s at reference cycle %0d", lock ? "lock" : "fail", cycle);
                    state  <= SETUP;
                    psel   <= 1'b1;
                    pwrite <= 1'b0;
                    paddr  <= read_address[0];
                end

                REPORT: begin
                    $display("cosim: status = 0x%04h", readback[0]);
                    $display("cosim: band = %0d", readback[1]);
                    $display("cosim: integral = %0d", readback[2] >> INTEGRAL_FRACTION);
                    $display("cosim: kp = %0d", readback[3]);
                    $display("cosim: fine = %0d", readback[4]);
                    state <= DONE;
                end

                default: ;
            endcase
        end
    end

    // calibration result
    // the loop is seeded on the release edge and closes a cycle later, so
    // the codes read one edge after div_rst falls are still the seeded ones
    logic div_rst_last;
    logic fail_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_rst_last <= 1'b1;
            fail_last    <= 1'b0;
        end else begin
            div_rst_last <= div_rst;
            fail_last    <= fail;
            if (div_rst_last && !div_rst) begin
                $display("cosim: release_cycle = %0d", cycle - 1);
                $display("cosim: cal_band = %0d", ctrl.band_code);
                $display("cosim: cal_fine = %0d", ctrl.integral_code);
                $display("cosim: cal_kp = %0d", ctrl.kp);
                $display("cosim: cal_fail = %0d", fail);
            end
            if (fail && !fail_last)
                $display("cosim: cal_fail = 1");
        end
    end

    // loop registers for the model's start
    // printed on the rising edge of the given reference cycle, so they are the
    // values the logic holds going into it. The dac lines took fine on the
    // falling edge before and held fine_last until then.
    logic [FINE_WIDTH-1:0] fine_last;

    task automatic snapshot(string name);
        $display("cosim: %s_cycle = %0d", name, cycle);
        $display("cosim: %s_state = %0d", name, ctrl.sequencer_state);
        $display("cosim: %s_closed = %0d", name, ctrl.loop_closed);
        $display("cosim: %s_band = %0d", name, ctrl.band_code);
        $display("cosim: %s_fine = %0d", name, ctrl.fine_code);
        $display("cosim: %s_fine_last = %0d", name, fine_last);
        $display("cosim: %s_integral = %0d", name, ctrl.integral);
        $display("cosim: %s_kp = %0d", name, ctrl.kp);
        $display("cosim: %s_kp_seed = %0d", name, ctrl.u_kp_scaler.seed_step);
        $display("cosim: %s_total_seed = %0d", name, ctrl.u_kp_scaler.seed_total);
        $display("cosim: %s_kp_busy = %0d", name, ctrl.u_kp_scaler.hopped || ctrl.u_kp_scaler.pending);
        $display("cosim: %s_dec = %0d", name, dec);
        $display("cosim: %s_lock = %0d", name, ctrl.lock);
    endtask

    always_ff @(posedge ref_clk) begin
        fine_last <= ctrl.fine_code;
        if (rst_n && int'(cycle) == snapshot_plus)
            snapshot("plus");
        if (rst_n && int'(cycle) == snapshot_minus)
            snapshot("minus");
    end

endmodule
