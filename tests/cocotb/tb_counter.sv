`timescale 1ps/1ps

module tb_counter;

    logic        ref_clk  = 1'b0;
    logic        rst_n;
    logic        start    = 1'b0;
    logic [10:0] window   = 11'd16;
    logic        presc_en = 1'b0;
    logic        ck;
    logic [7:0]  ph;
    logic [15:0] reading;
    logic [15:0] count;
    logic        done;

    integer ref_half_ps   = 5000;
    integer ref_offset_ps = 25;

    // reference edges sit 25 ps off the 50 ps grid of the prescaler outputs
    initial begin
        #(ref_offset_ps);
        forever #(ref_half_ps) ref_clk = ~ref_clk;
    end

    dco_model u_dco (
        .enable   (1'b1),
        .presc_en (presc_en),
        .cells    (504'd0),
        .fine     (21'd0),
        .ck       (ck),
        .ph       (ph)
    );

    freq_counter u_counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .ph      (ph),
        .start   (start),
        .window  (window),
        .reading (reading),
        .count   (count),
        .done    (done)
    );

endmodule
