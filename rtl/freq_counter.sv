module freq_counter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [7:0]  ph,
    input  logic        start,
    input  logic [10:0] window,
    output logic [15:0] reading,
    output logic [15:0] count,
    output logic        done
);

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary[11] = gray[11];
        for (int i = 10; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [11:0] binary_to_gray(input logic [11:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // prescaler domain
    logic [11:0] gray_state0;
    logic [11:0] gray_state8;
    logic [11:0] gray_next;

    assign gray_next = binary_to_gray(gray_to_binary(gray_state0) + 12'd1);

    gray_register #(.WIDTH(12)) u_gray (
        .clk         (ph[0]),
        .rst_n       (rst_n),
        .next_state0 (gray_next),
        .state0      (gray_state0),
        .state8      (gray_state8)
    );

    // two-flop synchronisers
    logic [11:0] state0_meta, state0_sync;
    logic [11:0] state8_meta, state8_sync;
    logic [7:0]  phase_meta, phase_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state0_meta <= '0;
            state0_sync <= '0;
            state8_meta <= '0;
            state8_sync <= '0;
            phase_meta  <= '0;
            phase_sync  <= '0;
        end else begin
            state0_meta <= gray_state0;
            state0_sync <= state0_meta;
            state8_meta <= gray_state8;
            state8_sync <= state8_meta;
            phase_meta  <= ph;
            phase_sync  <= phase_meta;
        end
    end

    // johnson phase decode
    logic [3:0] ones;
    logic [3:0] phase;

    always_comb begin
        ones = '0;
        for (int i = 0; i < 8; i++)
            ones = ones + 4'(phase_sync[i]);
        phase = phase_sync[0] ? ones - 4'd1 : 4'd15 - ones;
    end

    // count selection
    // each phase reads the count that changed at least four dco cycles
    // earlier; the count that has just changed may still be in its
    // clock-to-output delay and would read 16 low
    logic        use_state0;
    logic [3:0]  phase_state8;
    logic [15:0] total;

    assign use_state0   = (phase >= 4'd4) && (phase <= 4'd11);
    assign phase_state8 = phase + 4'd8;

    always_comb begin
        if (use_state0)
            total = {gray_to_binary(state0_sync), phase};
        else
            total = {gray_to_binary(state8_sync), 4'd8} + {12'd0, phase_state8};
    end

    // window
    logic [15:0] start_reading;
    logic [10:0] remaining;
    logic        busy;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reading       <= '0;
            start_reading <= '0;
            remaining     <= '0;
            busy          <= 1'b0;
            count         <= '0;
            done          <= 1'b0;
        end else begin
            reading <= total;
            done    <= 1'b0;
            if (start) begin
                start_reading <= reading;
                remaining     <= window;
                busy          <= 1'b1;
            end else if (busy) begin
                remaining <= remaining - 1'b1;
                if (remaining == 11'd1) begin
                    count <= reading - start_reading;
                    done  <= 1'b1;
                    busy  <= 1'b0;
                end
            end
        end
    end

endmodule
