module drift_tracker
    import code_map_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  tracking,
    input  logic                  follow,
    input  logic [BAND_BITS-1:0]  follow_band,
    input  logic                  seed,
    input  logic [BAND_BITS-1:0]  seed_band,
    input  logic [FINE_WIDTH-1:0] integral_code,
    output logic [BAND_BITS-1:0]  band_code,
    output logic [BAND_BITS-1:0]  band_next,
    output logic                  hop_up,
    output logic                  hop_down,
    output logic                  out_of_band,
    output logic [7:0]            hops_up,
    output logic [7:0]            hops_down
);

    logic above;
    logic below;

    assign above       = tracking && (integral_code > FINE_WIDTH'(UPPER_THRESHOLD));
    assign below       = tracking && (integral_code < FINE_WIDTH'(LOWER_THRESHOLD));
    assign hop_up      = above && (band_code != BAND_BITS'(TOP_BAND));
    assign hop_down    = below && (band_code != '0);
    assign out_of_band = (above && band_code == BAND_BITS'(TOP_BAND)) || (below && band_code == '0);

    always_comb begin
        if (seed)
            band_next = seed_band;
        else if (follow)
            band_next = follow_band;
        else if (hop_up)
            band_next = band_code + 1'b1;
        else if (hop_down)
            band_next = band_code - 1'b1;
        else
            band_next = band_code;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_code <= '0;
            hops_up   <= '0;
            hops_down <= '0;
        end else begin
            band_code <= band_next;

            // hop log
            if (seed) begin
                hops_up   <= '0;
                hops_down <= '0;
            end else begin
                if (hop_up && hops_up != 8'hff)
                    hops_up <= hops_up + 1'b1;
                if (hop_down && hops_down != 8'hff)
                    hops_down <= hops_down + 1'b1;
            end
        end
    end

endmodule
