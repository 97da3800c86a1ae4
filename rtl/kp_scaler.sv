module kp_scaler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       seed,
    input  logic [5:0] seed_band,
    input  logic [9:0] seed_fine,
    input  logic [5:0] seed_kp,
    input  logic       hop,
    input  logic [5:0] band_code,
    input  logic [9:0] integral_code,
    output logic       load,
    output logic [5:0] kp
);

    // the dco gain per code goes as frequency over total code, so kp follows
    // the total code (4096 + 512 band + integral code) from its seeded value
    logic [15:0] seed_total;
    logic [5:0]  seed_step;
    logic [15:0] total;
    logic        hopped;

    assign total = 16'd4096 + {1'b0, band_code, 9'd0} + {6'd0, integral_code};

    // round(seed_step * total / seed_total)
    logic [21:0] product;
    logic [23:0] dividend;
    logic [16:0] divisor;
    logic [23:0] quotient;
    logic        divide_done;
    logic        pending;

    assign product  = 22'(seed_step) * 22'(total);
    assign dividend = {1'b0, product, 1'b0} + {8'd0, seed_total};
    assign divisor  = {seed_total, 1'b0};

    serial_divider #(.DIVIDEND_WIDTH(24), .DIVISOR_WIDTH(17)) u_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (hopped),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seed_total <= 16'd4096;
            seed_step  <= '0;
            hopped     <= 1'b0;
            pending    <= 1'b0;
            load       <= 1'b0;
            kp         <= '0;
        end else begin
            // the hop's codes are in the registers one edge later
            hopped <= hop && !seed;
            load   <= 1'b0;

            // a seed drops any rescale still in the divider
            if (seed) begin
                seed_total <= 16'd4096 + {1'b0, seed_band, 9'd0} + {6'd0, seed_fine};
                seed_step  <= seed_kp;
                pending    <= 1'b0;
            end else if (hopped) begin
                pending <= 1'b1;
            end else if (divide_done && pending) begin
                pending <= 1'b0;
                load    <= 1'b1;
                if (quotient > 24'd63)
                    kp <= 6'd63;
                else if (quotient == 24'd0)
                    kp <= 6'd1;
                else
                    kp <= quotient[5:0];
            end
        end
    end

endmodule
