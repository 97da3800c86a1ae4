module bugalo_cosim (
    input  logic [10:0] din,
    output logic [91:0] dout
);

    logic        ref_clk;
    logic        rst_n;
    logic        dec;
    logic [7:0]  ph;
    logic [62:0] band;
    logic [20:0] fine;
    logic        bias_en;
    logic        dco_en;
    logic        presc_en;
    logic        div_rst;
    logic [1:0]  div_n;
    logic        lock;
    logic        fail;

    assign {ref_clk, rst_n, dec, ph} = din;
    assign dout = {band, fine, bias_en, dco_en, presc_en, div_rst, div_n, lock, fail};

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
        .band, .fine, .bias_en, .dco_en, .presc_en, .div_rst, .div_n,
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
    int unsigned preset_fine = 512;
    int unsigned preset_kp   = 14;
    int unsigned power_wait  = 100;
    string       mode        = "cold";
    logic        use_presets;

    initial begin
        void'($value$plusargs("n=%d", ratio));
        void'($value$plusargs("ki_shift=%d", ki_shift));
        void'($value$plusargs("lock_window=%d", lock_window));
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_fine=%d", preset_fine));
        void'($value$plusargs("preset_kp=%d", preset_kp));
        void'($value$plusargs("power_wait=%d", power_wait));
        void'($value$plusargs("mode=%s", mode));

        // ngspice substitutes any name after '=' on a .model line, so its decks
        // give the mode as 0 (cold) or 1 (preset)
        use_presets = (mode == "preset") || (mode == "1");
        $display("cosim: %s start, n %0d, ki_shift %0d, lock_window %0d, preset band %0d fine %0d kp %0d",
                 use_presets ? "preset" : "cold", ratio, ki_shift, lock_window,
                 preset_band, preset_fine, preset_kp);
    end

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
                    $display("cosim: integral = %0d", readback[2] >> 6);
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
                $display("cosim: cal_fine = %0d", ctrl.integral[15:6]);
                $display("cosim: cal_kp = %0d", ctrl.kp);
                $display("cosim: cal_fail = %0d", fail);
            end
            if (fail && !fail_last)
                $display("cosim: cal_fail = 1");
        end
    end

endmodule
