module gray_register #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] next_state0,
    output logic [WIDTH-1:0] state0,
    output logic [WIDTH-1:0] state8
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state0 <= '0;
        else
            state0 <= next_state0;
    end

    // the state-8 count copies the state-0 count instead of counting on its
    // own, so the two stay exactly half a period apart whatever state the
    // prescaler wakes up in
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            state8 <= '0;
        else
            state8 <= state0;
    end

endmodule
