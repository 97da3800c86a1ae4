module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        dec,
    input  logic [11:0] window,
    input  logic        restart,
    input  logic [3:0]  ratio,
    input  logic [15:0] reading,
    input  logic        force_loss,
    output logic        lock,
    output logic        loss
);

    logic [11:0] cycles;
    logic [11:0] ups;
    logic        qualified_once;
    logic [15:0] window_start;

    // window imbalance
    logic [11:0] ups_total;
    logic [12:0] twice_ups;
    logic [12:0] imbalance;
    logic [14:0] imbalance_x4;
    logic [13:0] window_x3;
    logic        balanced;
    logic        unbalanced;
    logic        window_end;

    assign ups_total    = ups + 12'(dec);
    assign twice_ups    = {ups_total, 1'b0};
    assign imbalance    = (twice_ups >= {1'b0, window}) ? twice_ups - {1'b0, window}
                                                        : {1'b0, window} - twice_ups;
    assign imbalance_x4 = {imbalance, 2'b00};
    assign window_x3    = {2'b00, window} + {1'b0, window, 1'b0};
    assign balanced     = imbalance_x4 <= {3'd0, window};
    assign unbalanced   = imbalance_x4 > {1'b0, window_x3};
    assign window_end   = (cycles >= window - 1'b1);

    // dco cycles over the same window
    logic [15:0] count;
    logic        on_frequency;

    assign count = reading - window_start;

    frequency_check u_frequency (
        .count  (count),
        .ratio  (ratio),
        .window (window),
        .in_range (on_frequency)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles         <= '0;
            ups            <= '0;
            qualified_once <= 1'b0;
            window_start   <= '0;
            lock           <= 1'b0;
            loss           <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!active || force_loss) begin
                cycles         <= '0;
                ups            <= '0;
                qualified_once <= 1'b0;
                window_start   <= reading;
                lock           <= 1'b0;
                loss           <= lock && active;
            end else if (restart) begin
                cycles       <= '0;
                ups          <= '0;
                window_start <= reading;
            end else if (window_end) begin
                cycles       <= '0;
                ups          <= '0;
                window_start <= reading;
                if (lock) begin
                    if (unbalanced || !on_frequency) begin
                        lock           <= 1'b0;
                        loss           <= 1'b1;
                        qualified_once <= 1'b0;
                    end
                end else begin
                    qualified_once <= balanced && on_frequency;
                    lock           <= balanced && on_frequency && qualified_once;
                end
            end else begin
                cycles <= cycles + 1'b1;
                ups    <= ups_total;
            end
        end
    end

endmodule
