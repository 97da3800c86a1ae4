module pi_filter (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         dec,
    input  logic         closed,
    input  logic         freeze,
    input  logic         follow,
    input  logic [9:0]   follow_code,
    input  logic         seed,
    input  logic [9:0]   seed_fine,
    input  logic [5:0]   seed_kp,
    input  logic         kp_load,
    input  logic [5:0]   kp_scaled,
    input  logic [2:0]   ki_shift,
    input  logic         hop_up,
    input  logic         hop_down,
    input  logic [5:0]   band_next,
    output logic [9:0]   fine_code,
    output logic [503:0] cells,
    output logic [20:0]  fine_cells,
    output logic [15:0]  integral,
    output logic [5:0]   kp
);

    function automatic logic [9:0] clamp_code(input logic signed [12:0] value);
        if (value < 0)
            return 10'd0;
        else if (value > 13'sd1023)
            return 10'd1023;
        else
            return value[9:0];
    endfunction

    function automatic logic [15:0] clamp_integral(input logic signed [18:0] value);
        if (value < 0)
            return 16'd0;
        else if (value > 19'sd65535)
            return 16'hffff;
        else
            return value[15:0];
    endfunction

    // band hop offset
    logic signed [12:0] hop_offset;
    logic signed [12:0] base;

    assign hop_offset = hop_up ? -13'sd512 : (hop_down ? 13'sd512 : 13'sd0);
    assign base       = $signed({3'b000, integral[15:6]}) + hop_offset;

    // dec settles only half a cycle before the edge, so every candidate comes
    // from registers alone and dec drives nothing but the final selects
    logic [9:0] code_fixed;
    logic       use_fixed;
    logic [9:0] code_high;
    logic [9:0] code_low;

    always_comb begin
        if (seed)
            code_fixed = seed_fine;
        else if (follow)
            code_fixed = follow_code;
        else
            code_fixed = clamp_code(base);
    end

    assign use_fixed = seed || follow || !closed;
    assign code_high = use_fixed ? code_fixed : clamp_code(base + $signed({7'd0, kp}));
    assign code_low  = use_fixed ? code_fixed : clamp_code(base - $signed({7'd0, kp}));

    // integral step of kp / 2^ki_shift with six fractional bits
    logic [11:0]        ki_step;
    logic signed [18:0] integral_base;
    logic               stepping;
    logic [15:0]        integral_high;
    logic [15:0]        integral_low;

    assign ki_step       = {kp, 6'd0} >> ki_shift;
    assign integral_base = $signed({3'b000, integral}) + (hop_offset <<< 6);
    assign stepping      = closed && !freeze;

    always_comb begin
        if (seed) begin
            integral_high = {seed_fine, 6'd0};
            integral_low  = {seed_fine, 6'd0};
        end else if (stepping) begin
            integral_high = clamp_integral(integral_base + $signed({7'd0, ki_step}));
            integral_low  = clamp_integral(integral_base - $signed({7'd0, ki_step}));
        end else begin
            integral_high = clamp_integral(integral_base);
            integral_low  = clamp_integral(integral_base);
        end
    end

    // dac cells for both decisions
    logic [503:0] cells_high, cells_low;
    logic [20:0]  fine_cells_high, fine_cells_low;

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
            integral   <= {10'd512, 6'd0};
            kp         <= '0;
            fine_code  <= 10'd512;
            cells      <= 504'hff;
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
