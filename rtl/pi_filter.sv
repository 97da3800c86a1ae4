module pi_filter
    import code_map_pkg::*;
(
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      dec,
    input  logic                      closed,
    input  logic                      freeze,
    input  logic                      follow,
    input  logic [FINE_WIDTH-1:0]     follow_code,
    input  logic                      seed,
    input  logic [FINE_WIDTH-1:0]     seed_fine,
    input  logic [KP_WIDTH-1:0]       seed_kp,
    input  logic                      kp_load,
    input  logic [KP_WIDTH-1:0]       kp_scaled,
    input  logic [2:0]                ki_shift,
    input  logic                      hop_up,
    input  logic                      hop_down,
    input  logic [BAND_BITS-1:0]      band_next,
    output logic [FINE_WIDTH-1:0]     fine_code,
    output logic [DAC_CELLS-1:0]      cells,
    output logic [FINE_LINES-1:0]     fine_cells,
    output logic [INTEGRAL_WIDTH-1:0] integral,
    output logic [KP_WIDTH-1:0]       kp
);

    // signed widths that hold a code or integral past either end by a band and kp
    localparam int CODE_WIDTH = FINE_WIDTH + 3;
    localparam int SUM_WIDTH  = INTEGRAL_WIDTH + 3;

    function automatic logic [FINE_WIDTH-1:0] clamp_code(input logic signed [CODE_WIDTH-1:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed(CODE_WIDTH'(FINE_TOP)))
            return FINE_WIDTH'(FINE_TOP);
        else
            return value[FINE_WIDTH-1:0];
    endfunction

    function automatic logic [INTEGRAL_WIDTH-1:0] clamp_integral(input logic signed [SUM_WIDTH-1:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed(SUM_WIDTH'(INTEGRAL_TOP)))
            return '1;
        else
            return value[INTEGRAL_WIDTH-1:0];
    endfunction

    // band hop offset
    logic signed [CODE_WIDTH-1:0] hop_offset;
    logic signed [CODE_WIDTH-1:0] base;

    assign hop_offset = hop_up ? -CODE_WIDTH'(BAND_CODE) : (hop_down ? CODE_WIDTH'(BAND_CODE) : '0);
    assign base       = $signed(CODE_WIDTH'(integral >> INTEGRAL_FRACTION)) + hop_offset;

    // dec settles only half a cycle before the edge, so every candidate comes
    // from registers alone and dec drives nothing but the final selects
    logic [FINE_WIDTH-1:0] code_fixed;
    logic                  use_fixed;
    logic [FINE_WIDTH-1:0] code_high;
    logic [FINE_WIDTH-1:0] code_low;

    always_comb begin
        if (seed)
            code_fixed = seed_fine;
        else if (follow)
            code_fixed = follow_code;
        else
            code_fixed = clamp_code(base);
    end

    assign use_fixed = seed || follow || !closed;
    assign code_high = use_fixed ? code_fixed : clamp_code(base + $signed(CODE_WIDTH'(kp)));
    assign code_low  = use_fixed ? code_fixed : clamp_code(base - $signed(CODE_WIDTH'(kp)));

    // integral step of kp / 2^ki_shift in the integral's fraction
    logic [KP_WIDTH+INTEGRAL_FRACTION-1:0] ki_step;
    logic signed [SUM_WIDTH-1:0]           integral_base;
    logic                      stepping;
    logic [INTEGRAL_WIDTH-1:0] integral_high;
    logic [INTEGRAL_WIDTH-1:0] integral_low;

    assign ki_step       = {kp, INTEGRAL_FRACTION'(0)} >> ki_shift;
    assign integral_base = $signed(SUM_WIDTH'(integral)) + (SUM_WIDTH'(hop_offset) <<< INTEGRAL_FRACTION);
    assign stepping      = closed && !freeze;

    always_comb begin
        if (seed) begin
            integral_high = {seed_fine, INTEGRAL_FRACTION'(0)};
            integral_low  = {seed_fine, INTEGRAL_FRACTION'(0)};
        end else if (stepping) begin
            integral_high = clamp_integral(integral_base + $signed(SUM_WIDTH'(ki_step)));
            integral_low  = clamp_integral(integral_base - $signed(SUM_WIDTH'(ki_step)));
        end else begin
            integral_high = clamp_integral(integral_base);
            integral_low  = clamp_integral(integral_base);
        end
    end

    // dac cells for both decisions
    logic [DAC_CELLS-1:0]  cells_high, cells_low;
    logic [FINE_LINES-1:0] fine_cells_high, fine_cells_low;

    thermometer u_high (
        .band       (band_next),
        .fine       (code_high),
        .cells      (cells_high),
        .fine_cells (fine_cells_high)
    );

    thermometer u_low (
        .band       (band_next),
        .fine       (code_low),
        .cells      (cells_low),
        .fine_cells (fine_cells_low)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral   <= {FINE_WIDTH'(BAND_CODE), INTEGRAL_FRACTION'(0)};
            kp         <= '0;
            fine_code  <= FINE_WIDTH'(BAND_CODE);
            cells      <= DAC_CELLS'((1 << BAND_CELLS) - 1);
            fine_cells <= '0;
        end else begin
            fine_code  <= dec ? code_high : code_low;
            cells      <= dec ? cells_high : cells_low;
            fine_cells <= dec ? fine_cells_high : fine_cells_low;
            integral   <= dec ? integral_high : integral_low;
            if (seed)
                kp <= seed_kp;
            else if (kp_load)
                kp <= kp_scaled;
        end
    end

endmodule
