`timescale 1ps/1ps

module gray_register #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] next_state0,
    output logic [WIDTH-1:0] state0,
    output logic [WIDTH-1:0] state8
);

    integer clk_to_q_ps = 400;

    logic [WIDTH-1:0] state0_flop;
    logic [WIDTH-1:0] state8_flop;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state0_flop <= '0;
        else
            state0_flop <= next_state0;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            state8_flop <= '0;
        else
            state8_flop <= state0_flop;
    end

    // clock-to-output delay
    initial begin
        state0 = '0;
        state8 = '0;
    end

    always @(state0_flop)
        state0 <= #(clk_to_q_ps) state0_flop;

    always @(state8_flop)
        state8 <= #(clk_to_q_ps) state8_flop;

endmodule
