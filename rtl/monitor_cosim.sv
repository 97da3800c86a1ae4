module monitor_cosim (
    input  logic [9:0] din,
    output logic [3:0] dout
);

    localparam int          LANES  = 4;
    localparam int          FIRST  = 8;
    localparam logic [10:0] WINDOW = 11'd64;

    logic       ref_clk;
    logic       rst_n;
    logic [7:0] ph;
    logic [LANES-1:0] done;

    assign {ref_clk, rst_n, ph} = din;
    assign dout = done;

    // reference edges since reset, edge 1 being the first after release
    int unsigned edge_count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            edge_count <= 0;
        else
            edge_count <= edge_count + 1;
    end

    // one counter a lane, each window starting one reference edge later
    // start is sampled on edge FIRST + lane + 1, and the reading it latches
    // comes from the phases sampled two edges before FIRST + lane
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic        start;
        logic [15:0] reading;
        logic [15:0] count;

        assign start = (edge_count == FIRST + lane);

        freq_counter counter (
            .ref_clk, .rst_n, .ph, .start,
            .window (WINDOW),
            .reading,
            .count,
            .done   (done[lane])
        );

        always_ff @(posedge ref_clk) begin
            if (rst_n && done[lane]) begin
                $display("monitor: start_edge%0d = %0d", lane, FIRST + lane - 2);
                $display("monitor: start_phase%0d = %0d", lane, counter.start_reading[3:0]);
                $display("monitor: count%0d = %0d", lane, count);
            end
        end
    end

endmodule
