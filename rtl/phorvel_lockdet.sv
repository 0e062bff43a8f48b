// Lock and loss-of-lock detection on the fb count and the bang-bang sum.
module phorvel_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,             // loop closed; windows restart when low
    input  logic       tracking,        // integral path in its tracking gear
    input  logic       clear,           // drop lock with no loss reported
    input  logic [7:0] fb_count,        // fb rising edges, read on ref's falling edge
    input  logic       bb,              // captured bb, 1 means fb late
    output logic       locked,
    output logic       lock_lost        // one-cycle pulse
);

    localparam int WINDOW = 64;
    localparam int LOCK_SUM = 40;
    localparam int LOSS_SUM = 48;
    localparam int LOSS_WINDOWS = 4;

    // WINDOW

    logic [5:0] cycle;
    logic [7:0] window_start, count;
    logic [7:0] sum;                    // two's complement, -64 to 64
    logic [7:0] sum_next, magnitude;
    logic       window_end, sum_negative;

    assign window_end = cycle == 6'(WINDOW - 1);
    assign sum_next   = bb ? sum + 8'd1 : sum - 8'd1;
    assign sum_negative = sum_next[7];
    assign magnitude    = sum_negative ? -sum_next : sum_next;
    assign count      = fb_count - window_start;

    // VERDICT

    logic       count_good, count_bad, sum_good, sum_over, over_sign;
    logic [2:0] over_run, over_run_next;

    assign count_good = (count >= 8'(WINDOW - 1)) && (count <= 8'(WINDOW + 1));
    assign count_bad  = !count_good;
    assign sum_good   = magnitude <= 8'(LOCK_SUM);
    assign sum_over   = magnitude > 8'(LOSS_SUM);

    // A healthy noisy lock passes the loss limit now and then with either sign, so a loss on the sum needs
    // several windows in a row beyond it with the same sign.
    always_comb begin
        if (!sum_over)
            over_run_next = '0;
        else if (over_run != '0 && over_sign == sum_negative)
            over_run_next = (over_run == 3'(LOSS_WINDOWS)) ? over_run : over_run + 3'd1;
        else
            over_run_next = 3'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            window_start <= '0;
            sum          <= '0;
            over_run     <= '0;
            over_sign    <= 1'b0;
            locked       <= 1'b0;
            lock_lost    <= 1'b0;
        end else begin
            lock_lost <= 1'b0;

            if (!run || clear) begin
                cycle        <= '0;
                window_start <= fb_count;
                sum          <= '0;
                over_run     <= '0;
                locked       <= 1'b0;
            end else if (window_end) begin
                cycle        <= '0;
                window_start <= fb_count;
                sum          <= '0;
                over_run     <= over_run_next;
                over_sign    <= sum_negative;

                if (!locked) begin
                    locked <= tracking && count_good && sum_good;
                end else if (count_bad || over_run_next == 3'(LOSS_WINDOWS)) begin
                    locked    <= 1'b0;
                    lock_lost <= 1'b1;
                end
            end else begin
                cycle <= cycle + 6'd1;
                sum   <= sum_next;
            end
        end
    end

endmodule
