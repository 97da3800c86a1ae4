module thermometer
    import code_map_pkg::*;
(
    input  logic [BAND_BITS-1:0]  band,
    input  logic [FINE_WIDTH-1:0] fine,
    output logic [DAC_CELLS-1:0]  cells,
    output logic [FINE_LINES-1:0] fine_cells
);

    // band and fine share one array of CELL_CODE-LSB cells, so a hop
    // (band + 1, fine - BAND_CODE) leaves the same cells on
    logic [INDEX_WIDTH-1:0] top;
    logic [ARRAY_CELLS-1:0] array;

    assign top = INDEX_WIDTH'(BAND_CELLS * band) + INDEX_WIDTH'(fine >> BINARY_BITS);

    always_comb begin
        for (int i = 0; i < ARRAY_CELLS; i++)
            array[i] = (top > INDEX_WIDTH'(i));
    end

    assign cells      = array[DAC_CELLS-1:0];
    assign fine_cells = {array[ARRAY_CELLS-1:DAC_CELLS], fine[BINARY_BITS-1:0]};

endmodule
