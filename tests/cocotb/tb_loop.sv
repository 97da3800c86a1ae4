`timescale 1ps/1ps

module tb_loop;

    import code_map_pkg::*;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [5:0]  paddr   = 6'd0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [15:0] pwdata  = 16'd0;
    logic        dec     = 1'b0;
    logic [7:0]  ph      = 8'd0;

    logic [15:0]           prdata;
    logic                  pready;
    logic [DAC_CELLS-1:0]  cells;
    logic [FINE_LINES-1:0] fine;
    logic                  bias_en;
    logic                  dco_en;
    logic                  presc_en;
    logic                  div_rst;
    logic [1:0]            div_n;
    logic                  lock;
    logic                  fail;

    // 100 MHz reference; dec and the prescaler phases come from the loop model
    initial begin
        #25;
        forever #5000 ref_clk = ~ref_clk;
    end

    bugalo_ctrl u_ctrl (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .paddr    (paddr),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .dec      (dec),
        .ph       (ph),
        .cells    (cells),
        .fine     (fine),
        .bias_en  (bias_en),
        .dco_en   (dco_en),
        .presc_en (presc_en),
        .div_rst  (div_rst),
        .div_n    (div_n),
        .lock     (lock),
        .fail     (fail)
    );

endmodule
