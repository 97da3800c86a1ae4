`timescale 1ps/1ps

module dco_model
    import code_map_pkg::*;
(
    input  logic                  enable,
    input  logic                  presc_en,
    input  logic [DAC_CELLS-1:0]  cells,
    input  logic [FINE_LINES-1:0] fine,
    output logic                  ck,
    output logic [7:0]            ph
);

    // fixed_period_ps above zero overrides the code-driven frequency
    real    fixed_period_ps = 0.0;
    real    gain_hz         = 1.0e9 / 14000.0;
    // a code offset flattens the curve, so kp at band 0 can reach KP_MIN
    integer offset_code     = 0;
    integer ph_delay_ps     = 150;
    integer presc_force     = 0;
    integer ph_changes      = 0;
    integer total_code;

    real next_edge;
    real period;

    function automatic integer code_of(input logic [DAC_CELLS-1:0] cell_bits, input logic [FINE_LINES-1:0] fine_bits);
        integer sum;
        sum = BASE_CODE + 32'(fine_bits[BINARY_BITS-1:0]);
        for (int i = 0; i < DAC_CELLS; i++)
            sum = sum + (cell_bits[i] ? CELL_CODE : 0);
        for (int i = BINARY_BITS; i < FINE_LINES; i++)
            sum = sum + (fine_bits[i] ? CELL_CODE : 0);
        return sum;
    endfunction

    always @(cells or fine)
        total_code = code_of(cells, fine);

    initial total_code = BASE_CODE;

    // edges are placed on an exact real-time grid so that rounding to 1 ps
    // never accumulates into a frequency error
    initial begin
        ck = 1'b0;
        next_edge = 0.0;
        forever begin
            if (enable) begin
                period = (fixed_period_ps > 0.0) ? fixed_period_ps
                                                 : 1.0e12 / (gain_hz * (total_code + offset_code));
                next_edge = next_edge + period / 2.0;
                #(next_edge - $realtime) ck = ~ck;
            end else begin
                ck = 1'b0;
                #1000;
                next_edge = $realtime;
            end
        end
    end

    // johnson prescaler
    logic [7:0] johnson = 8'd0;
    logic       running;

    assign running = presc_en || (presc_force != 0);

    always @(posedge ck or negedge running) begin
        if (!running)
            johnson <= 8'd0;
        else
            johnson <= {johnson[6:0], ~johnson[7]};
    end

    initial ph = 8'd0;

    always @(johnson)
        ph <= #(ph_delay_ps) johnson;

    always @(ph)
        ph_changes = ph_changes + 1;

endmodule
