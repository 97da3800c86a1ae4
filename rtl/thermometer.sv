module thermometer (
    input  logic [5:0]   band,
    input  logic [9:0]   fine,
    output logic [503:0] cells,
    output logic [20:0]  fine_cells
);

    // band and fine share one array of 64-LSB cells, so a hop (band + 1,
    // fine - 512) leaves the same cells on
    logic [9:0]   top;
    logic [518:0] array;

    assign top = {1'b0, band, 3'b000} + {6'd0, fine[9:6]};

    always_comb begin
        for (int i = 0; i < 519; i++)
            array[i] = (top > 10'(i));
    end

    assign cells      = array[503:0];
    assign fine_cells = {array[518:504], fine[5:0]};

endmodule
