module frequency_check (
    input  logic [15:0] count,
    input  logic [3:0]  ratio,
    input  logic [11:0] window,
    output logic        in_range
);

    // |count - N * window| at most 0.3 % of N * window, or one count,
    // because the counter reads to one DCO cycle
    logic [15:0] expected;
    logic [16:0] difference;
    logic [15:0] error;
    logic [25:0] error_x1000;
    logic [17:0] expected_x3;

    assign expected    = 16'(ratio * window);
    assign difference  = {1'b0, count} - {1'b0, expected};
    assign error       = difference[16] ? 16'(-difference) : difference[15:0];
    assign error_x1000 = 26'(error) * 26'd1000;
    assign expected_x3 = 18'(expected) * 18'd3;
    assign in_range    = (error <= 16'd1) || (error_x1000 <= 26'(expected_x3));

endmodule
