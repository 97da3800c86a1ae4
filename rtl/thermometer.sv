module thermometer #(
    parameter int WIDTH = 4
) (
    input  logic [WIDTH-1:0]        code,
    output logic [(1<<WIDTH)-2:0]   therm
);

    always_comb begin
        for (int i = 0; i < (1 << WIDTH) - 1; i++)
            therm[i] = (32'(code) > i);
    end

endmodule
