module kp_scaler
    import code_map_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  seed,
    input  logic [BAND_BITS-1:0]  seed_band,
    input  logic [FINE_WIDTH-1:0] seed_fine,
    input  logic [KP_WIDTH-1:0]   seed_kp,
    input  logic                  hop,
    input  logic [BAND_BITS-1:0]  band_code,
    input  logic [FINE_WIDTH-1:0] integral_code,
    output logic                  load,
    output logic [KP_WIDTH-1:0]   kp
);

    localparam int DIVIDEND_WIDTH = KP_WIDTH + TOTAL_WIDTH;

    // the dco gain per code goes as frequency over total code, so kp follows
    // the total code (BASE_CODE + BAND_CODE band + integral code) from its
    // seeded value
    logic [TOTAL_WIDTH-1:0] seed_total;
    logic [KP_WIDTH-1:0]    seed_step;
    logic [TOTAL_WIDTH-1:0] total;
    logic                   hopped;

    assign total = TOTAL_WIDTH'(BASE_CODE) + TOTAL_WIDTH'(BAND_CODE * band_code) + TOTAL_WIDTH'(integral_code);

    // round(seed_step * total / seed_total), with half the divisor added to
    // the dividend, which rounds exactly as (2 product + divisor) / (2 divisor)
    // in one bit less
    logic [DIVIDEND_WIDTH-1:0] dividend;
    logic [DIVIDEND_WIDTH-1:0] quotient;
    logic                      divide_done;
    logic                      pending;

    assign dividend = DIVIDEND_WIDTH'(seed_step) * DIVIDEND_WIDTH'(total) + DIVIDEND_WIDTH'(seed_total >> 1);

    serial_divider #(.DIVIDEND_WIDTH(DIVIDEND_WIDTH), .DIVISOR_WIDTH(TOTAL_WIDTH)) u_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (hopped),
        .dividend (dividend),
        .divisor  (seed_total),
        .quotient (quotient),
        .done     (divide_done)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seed_total <= TOTAL_WIDTH'(BASE_CODE);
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
                seed_total <= TOTAL_WIDTH'(BASE_CODE) + TOTAL_WIDTH'(BAND_CODE * seed_band) + TOTAL_WIDTH'(seed_fine);
                seed_step  <= seed_kp;
                pending    <= 1'b0;
            end else if (hopped) begin
                pending <= 1'b1;
            end else if (divide_done && pending) begin
                pending <= 1'b0;
                load    <= 1'b1;
                if (quotient > DIVIDEND_WIDTH'(KP_MAX))
                    kp <= KP_WIDTH'(KP_MAX);
                else if (quotient == '0)
                    kp <= KP_WIDTH'(1);
                else
                    kp <= quotient[KP_WIDTH-1:0];
            end
        end
    end

endmodule
