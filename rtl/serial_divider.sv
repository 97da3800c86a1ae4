module serial_divider #(
    parameter int DIVIDEND_WIDTH = 26,
    parameter int DIVISOR_WIDTH  = 16
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [DIVIDEND_WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0]  divisor,
    output logic [DIVIDEND_WIDTH-1:0] quotient,
    output logic                      done
);

    localparam int STEP_WIDTH = $clog2(DIVIDEND_WIDTH + 1);

    logic [DIVISOR_WIDTH-1:0] remainder;
    logic [STEP_WIDTH-1:0]    steps;
    logic                     busy;
    logic [DIVISOR_WIDTH:0]   shifted;
    logic [DIVISOR_WIDTH+1:0] trial;

    assign shifted = {remainder, quotient[DIVIDEND_WIDTH-1]};
    assign trial   = {1'b0, shifted} - {2'b00, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                quotient  <= dividend;
                steps     <= STEP_WIDTH'(DIVIDEND_WIDTH);
                busy      <= 1'b1;
            end else if (busy) begin
                // restoring step
                if (!trial[DIVISOR_WIDTH+1]) begin
                    remainder <= trial[DIVISOR_WIDTH-1:0];
                    quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= shifted[DIVISOR_WIDTH-1:0];
                    quotient  <= {quotient[DIVIDEND_WIDTH-2:0], 1'b0};
                end
                steps <= steps - 1'b1;
                if (steps == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
