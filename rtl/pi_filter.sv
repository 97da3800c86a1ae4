module pi_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    input  logic        closed,
    input  logic        freeze,
    input  logic        follow,
    input  logic [9:0]  follow_code,
    input  logic        seed,
    input  logic [9:0]  seed_fine,
    input  logic [5:0]  seed_kp,
    input  logic [2:0]  ki_shift,
    input  logic        hop_up,
    input  logic        hop_down,
    output logic [9:0]  fine_code,
    output logic [20:0] fine_therm,
    output logic [15:0] integral,
    output logic [5:0]  kp
);

    function automatic logic [9:0] clamp_code(input logic signed [12:0] value);
        if (value < 0)
            return 10'd0;
        else if (value > 13'sd1023)
            return 10'd1023;
        else
            return value[9:0];
    endfunction

    // band hop offset
    logic signed [12:0] hop_offset;
    logic signed [12:0] base;

    assign hop_offset = hop_up ? -13'sd512 : (hop_down ? 13'sd512 : 13'sd0);
    assign base       = $signed({3'b000, integral[15:6]}) + hop_offset;

    // dec settles only half a cycle before the edge, so both codes come from
    // registers alone and dec drives nothing but the final select
    logic [9:0] code_up;
    logic [9:0] code_down;
    logic [9:0] code_open;

    assign code_up   = clamp_code(base + $signed({7'd0, kp}));
    assign code_down = clamp_code(base - $signed({7'd0, kp}));
    assign code_open = clamp_code(base);

    // integral step of kp / 2^ki_shift with six fractional bits
    logic [11:0]        ki_step;
    logic signed [18:0] integral_sum;
    logic [15:0]        integral_next;

    assign ki_step = {kp, 6'd0} >> ki_shift;

    always_comb begin
        integral_sum = $signed({3'b000, integral}) + (hop_offset <<< 6);
        if (closed && !freeze)
            integral_sum = dec ? integral_sum + $signed({7'd0, ki_step})
                               : integral_sum - $signed({7'd0, ki_step});
        if (integral_sum < 0)
            integral_next = 16'd0;
        else if (integral_sum > 19'sd65535)
            integral_next = 16'hffff;
        else
            integral_next = integral_sum[15:0];
    end

    // fine code select
    logic [9:0]  code_next;
    logic [14:0] msb_therm;

    always_comb begin
        if (seed)
            code_next = seed_fine;
        else if (follow)
            code_next = follow_code;
        else if (closed)
            code_next = dec ? code_up : code_down;
        else
            code_next = code_open;
    end

    thermometer #(.WIDTH(4)) u_fine_therm (
        .code  (code_next[9:6]),
        .therm (msb_therm)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral   <= {10'd512, 6'd0};
            kp         <= '0;
            fine_code  <= 10'd512;
            fine_therm <= {15'h00ff, 6'd0};
        end else begin
            fine_code  <= code_next;
            fine_therm <= {msb_therm, code_next[5:0]};
            if (seed) begin
                integral <= {seed_fine, 6'd0};
                kp       <= seed_kp;
            end else begin
                integral <= integral_next;
            end
        end
    end

endmodule
