module self_test (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        start,
    input  logic        running,
    input  logic        lock,
    input  logic        dec,
    input  logic [3:0]  ratio,
    input  logic        counter_done,
    input  logic [15:0] counter_count,
    output logic        counter_start,
    output logic        busy,
    output logic        finished,
    output logic        done,
    output logic        refused,
    output logic        pass,
    output logic        frequency_fail,
    output logic        balance_fail,
    output logic        lock_fail,
    output logic [15:0] count,
    output logic [10:0] ups
);

    localparam logic [11:0] WINDOW = 12'd1024;

    logic        lock_lost;
    logic        on_frequency;
    logic [11:0] twice_ups;
    logic [11:0] imbalance;
    logic        balanced;

    frequency_check u_frequency (
        .count  (counter_count),
        .ratio  (ratio),
        .window (WINDOW),
        .in_range (on_frequency)
    );

    // up and down decisions within 50 % of the window
    assign twice_ups = {ups, 1'b0};
    assign imbalance = (twice_ups >= WINDOW) ? twice_ups - WINDOW : WINDOW - twice_ups;
    assign balanced  = imbalance <= (WINDOW >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counter_start  <= 1'b0;
            busy           <= 1'b0;
            finished       <= 1'b0;
            done           <= 1'b0;
            refused        <= 1'b0;
            pass           <= 1'b0;
            frequency_fail <= 1'b0;
            balance_fail   <= 1'b0;
            lock_fail      <= 1'b0;
            lock_lost      <= 1'b0;
            count          <= '0;
            ups            <= '0;
        end else begin
            counter_start <= 1'b0;
            finished      <= 1'b0;

            if (clear) begin
                busy           <= 1'b0;
                done           <= 1'b0;
                pass           <= 1'b0;
                frequency_fail <= 1'b0;
                balance_fail   <= 1'b0;
                lock_fail      <= 1'b0;
            end else if (start && !busy) begin
                // only a locked loop can be tested
                done    <= 1'b0;
                pass    <= 1'b0;
                refused <= !(running && lock);
                if (running && lock) begin
                    busy          <= 1'b1;
                    counter_start <= 1'b1;
                    lock_lost     <= 1'b0;
                    ups           <= '0;
                end
            end else if (busy) begin
                // the counter window spans the edges after counter_start up
                // to the one that raises counter_done
                if (!counter_start && !counter_done)
                    ups <= ups + 11'(dec);
                if (!lock)
                    lock_lost <= 1'b1;
                if (counter_done) begin
                    busy           <= 1'b0;
                    finished       <= 1'b1;
                    done           <= 1'b1;
                    count          <= counter_count;
                    frequency_fail <= !on_frequency;
                    balance_fail   <= !balanced;
                    lock_fail      <= lock_lost || !lock;
                    pass           <= on_frequency && balanced && !lock_lost && lock;
                end
            end
        end
    end

endmodule
