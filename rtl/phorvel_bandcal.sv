// Band sweep and the table of band and starting code for each N.
module phorvel_bandcal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,           // begin a sweep
    input  logic [7:0] fb_count,        // fb rising edges, read on ref's falling edge
    input  logic [4:0] first_n,         // N whose entry is filled first

    // Sweep
    output logic       sweeping,
    output logic [3:0] sweep_band,
    output logic [8:0] sweep_code,
    output logic       done,

    // Table
    input  logic [4:0] read_n,
    output logic       entry_valid,
    output logic [3:0] entry_band,
    output logic [8:0] entry_code,
    output logic [8:0] unreachable,     // bit k for N = 8 + k
    input  logic       store,
    input  logic [4:0] store_n,
    input  logic [3:0] store_band,
    input  logic [8:0] store_code,
    input  logic       flag,            // no band left for flag_n
    input  logic [4:0] flag_n,

    // Band hop
    input  logic       hop_request,
    input  logic [3:0] hop_band,
    input  logic       hop_up,
    output logic       hop_ready,       // one-cycle pulse
    output logic       hop_possible,
    output logic [8:0] hop_codes        // band step in DAC codes at the new band
);

    localparam int SETTLE_CYCLES = 8;
    localparam int COUNT_CYCLES = 48;
    localparam logic [7:0] STOP_COUNT = 8'd96;  // 4.0 GHz at N = 8 over 48 cycles
    localparam logic [8:0] MID_CODE = 9'd256;
    localparam logic [8:0] REACH_LOW = 9'd16;   // starting codes outside these are out of reach
    localparam logic [8:0] REACH_HIGH = 9'd495;
    localparam int N_MIN = 8;
    localparam int ENTRIES = 9;

    typedef enum logic [3:0] {IDLE, SETTLE, COUNT, SPAN_LOW, SPAN_HIGH, CHOOSE, PREPARE, DIVIDE, WRITE,
                              HOP_DIVIDE, HOP_DONE} state_t;

    state_t state, after_count;

    // MEASUREMENTS

    logic [7:0]  counts [16];           // at code 256, where N needs 6N
    logic [15:0] swept;
    logic [3:0]  span_band;
    logic [7:0]  span_low, span_high, span_centre;
    logic [7:0]  span;

    assign span        = span_high - span_low;
    assign span_centre = counts[span_band];

    // TABLE

    logic [3:0] table_band [ENTRIES];
    logic [8:0] table_code [ENTRIES];
    logic [8:0] valid;
    logic [3:0] read_index, store_index, flag_index, fill_index;

    logic [3:0] first_index;

    assign first_index = 4'(first_n - 5'(N_MIN));
    assign read_index  = 4'(read_n - 5'(N_MIN));
    assign store_index = 4'(store_n - 5'(N_MIN));
    assign flag_index  = 4'(flag_n - 5'(N_MIN));
    assign entry_valid = (read_index < 4'(ENTRIES)) && valid[read_index];
    assign entry_band  = (read_index < 4'(ENTRIES)) ? table_band[read_index] : '0;
    assign entry_code  = (read_index < 4'(ENTRIES)) ? table_code[read_index] : MID_CODE;

    // BAND CHOICE

    // One band a cycle, keeping the one whose code-256 count lies nearest the target count of the N being filled
    logic [7:0] target, distance, nearest_distance;
    logic [3:0] scan, nearest;

    assign target   = 8'(6 * (N_MIN + fill_index));
    assign distance = (counts[scan] > target) ? counts[scan] - target : target - counts[scan];

    // HOP

    // The sweep stops one band past 4.0 GHz, so a hop above it takes the band's count from the last
    // measured step, because the bank's steps are equal in hertz.
    logic [3:0] neighbour;
    logic [7:0] neighbour_count, hop_difference;
    logic       hop_allowed;

    assign neighbour       = hop_up ? hop_band + 4'd1 : hop_band - 4'd1;
    assign neighbour_count = swept[neighbour] ? counts[neighbour]
                                              : counts[hop_band] + (counts[hop_band] - counts[hop_band - 4'd1]);
    assign hop_difference  = hop_up ? neighbour_count - counts[hop_band] : counts[hop_band] - neighbour_count;
    assign hop_allowed     = hop_up ? (hop_band != 4'd15 && (swept[neighbour] || hop_band != 4'd0))
                                    : (hop_band != 4'd0 && swept[neighbour]);

    // DIVISION

    // Codes for a count difference d at band b: d * 511 * counts[span_band] / (span * counts[b]), because the
    // DAC's step is a fixed share of the band's frequency. The fill and the hop share one divider.
    logic [7:0]  operand_difference, operand_count;
    logic [15:0] product, scaled_difference;
    logic [25:0] dividend;

    assign operand_difference = (state == PREPARE) ? nearest_distance : hop_difference;
    assign operand_count      = (state == PREPARE) ? counts[nearest] : neighbour_count;
    assign product            = span * operand_count;
    assign scaled_difference  = operand_difference * span_centre;

    // Half the divisor is added, so the quotient is rounded.
    assign dividend = ({scaled_difference, 9'd0} - {9'd0, scaled_difference}) + 26'(product >> 1);

    // Restoring division, one quotient bit a cycle. The dividend's top 15 bits are loaded at once, and a
    // quotient of 2048 or more shows as overflow there.
    logic [16:0] partial, shifted;
    logic [10:0] low_bits, quotient;
    logic [15:0] divisor;
    logic [3:0]  bit_index;
    logic        overflow;

    assign shifted = {partial[15:0], low_bits[bit_index]};

    // SWEEP AND FILL

    logic [5:0] cycle;
    logic [7:0] window_start, measured;
    logic [3:0] band_index, filled;
    logic        raise, reach;
    logic [11:0] code_wide;             // two's complement
    logic [8:0]  code_clipped;
    logic        code_negative;

    assign measured  = fb_count - window_start;
    assign code_wide = raise ? 12'(MID_CODE) + 12'(quotient) : 12'(MID_CODE) - 12'(quotient);
    assign code_negative = code_wide[11];

    always_comb begin
        if (code_negative)
            code_clipped = 9'd0;
        else if (code_wide > 12'd511)
            code_clipped = 9'd511;
        else
            code_clipped = 9'(code_wide);
        reach = !overflow && !code_negative && (code_wide >= 12'(REACH_LOW)) && (code_wide <= 12'(REACH_HIGH));
    end

    assign sweeping = (state == SETTLE) || (state == COUNT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            after_count      <= IDLE;
            cycle            <= '0;
            window_start     <= '0;
            band_index       <= '0;
            swept            <= '0;
            span_band        <= '0;
            span_low         <= '0;
            span_high        <= '0;
            sweep_band       <= '0;
            sweep_code       <= MID_CODE;
            done             <= 1'b0;
            valid            <= '0;
            unreachable      <= '0;
            fill_index       <= '0;
            filled           <= '0;
            scan             <= '0;
            nearest          <= '0;
            nearest_distance <= '1;
            divisor          <= '0;
            partial          <= '0;
            low_bits         <= '0;
            quotient         <= '0;
            bit_index        <= '0;
            raise            <= 1'b0;
            overflow         <= 1'b0;
            hop_ready        <= 1'b0;
            hop_possible     <= 1'b0;
            hop_codes        <= '0;
            for (int b = 0; b < 16; b++)
                counts[b] <= '0;
            for (int k = 0; k < ENTRIES; k++) begin
                table_band[k] <= '0;
                table_code[k] <= MID_CODE;
            end
        end else begin
            hop_ready <= 1'b0;

            // Stored entries and flags
            if (store && store_index < 4'(ENTRIES)) begin
                table_band[store_index] <= store_band;
                table_code[store_index] <= store_code;
            end
            if (flag && flag_index < 4'(ENTRIES))
                unreachable[flag_index] <= 1'b1;

            if (start) begin
                state       <= SETTLE;
                after_count <= COUNT;
                cycle       <= '0;
                band_index  <= '0;
                swept       <= '0;
                sweep_band  <= '0;
                sweep_code  <= MID_CODE;
                done        <= 1'b0;
                valid       <= '0;
                unreachable <= '0;
            end else begin
                case (state)
                    SETTLE: begin
                        cycle <= cycle + 6'd1;
                        if (cycle == 6'(SETTLE_CYCLES - 1)) begin
                            cycle        <= '0;
                            window_start <= fb_count;
                            state        <= after_count;
                        end
                    end

                    // One band at code 256, then the next, until one band past 4.0 GHz
                    COUNT: begin
                        cycle <= cycle + 6'd1;
                        if (cycle == 6'(COUNT_CYCLES - 1)) begin
                            cycle              <= '0;
                            counts[band_index] <= measured;
                            swept[band_index]  <= 1'b1;
                            if (measured > STOP_COUNT || band_index == 4'd15) begin
                                span_band   <= (measured > STOP_COUNT && band_index != 0) ? band_index - 4'd1
                                                                                         : band_index;
                                sweep_band  <= (measured > STOP_COUNT && band_index != 0) ? band_index - 4'd1
                                                                                         : band_index;
                                sweep_code  <= '0;
                                state       <= SETTLE;
                                after_count <= SPAN_LOW;
                            end else begin
                                band_index <= band_index + 4'd1;
                                sweep_band <= band_index + 4'd1;
                                state      <= SETTLE;
                            end
                        end
                    end

                    // DAC span on one band, codes 0 and 511
                    SPAN_LOW: begin
                        cycle <= cycle + 6'd1;
                        if (cycle == 6'(COUNT_CYCLES - 1)) begin
                            cycle       <= '0;
                            span_low    <= measured;
                            sweep_code  <= 9'd511;
                            state       <= SETTLE;
                            after_count <= SPAN_HIGH;
                        end
                    end

                    SPAN_HIGH: begin
                        cycle <= cycle + 6'd1;
                        if (cycle == 6'(COUNT_CYCLES - 1)) begin
                            cycle      <= '0;
                            span_high        <= measured;
                            sweep_code       <= MID_CODE;
                            fill_index       <= (first_index < 4'(ENTRIES)) ? first_index : '0;
                            filled           <= '0;
                            scan             <= '0;
                            nearest_distance <= '1;
                            state            <= CHOOSE;
                        end
                    end

                    // Table entries, first_n first
                    CHOOSE: begin
                        if (swept[scan] && distance < nearest_distance) begin
                            nearest          <= scan;
                            nearest_distance <= distance;
                        end
                        scan <= scan + 4'd1;
                        if (scan == 4'd15)
                            state <= PREPARE;
                    end

                    PREPARE: begin
                        raise       <= target > counts[nearest];
                        band_index  <= nearest;
                        state       <= DIVIDE;
                        bit_index   <= 4'd10;
                        partial     <= 17'(dividend[25:11]);
                        low_bits    <= dividend[10:0];
                        divisor     <= product;
                        quotient    <= '0;
                        overflow    <= (span == '0) || span[7] || {1'b0, dividend[25:11]} >= product;
                    end

                    DIVIDE, HOP_DIVIDE: begin
                        if (shifted >= {1'b0, divisor}) begin
                            partial             <= shifted - {1'b0, divisor};
                            quotient[bit_index] <= 1'b1;
                            if (bit_index >= 4'd9)
                                overflow <= 1'b1;
                        end else begin
                            partial <= shifted;
                        end
                        if (bit_index == '0 && state == DIVIDE)
                            state <= WRITE;
                        else if (bit_index == '0)
                            state <= HOP_DONE;
                        else
                            bit_index <= bit_index - 4'd1;
                    end

                    WRITE: begin
                        table_band[fill_index]  <= band_index;
                        table_code[fill_index]  <= overflow ? (raise ? 9'd511 : 9'd0) : code_clipped;
                        valid[fill_index]       <= 1'b1;
                        unreachable[fill_index] <= !reach;
                        filled                  <= filled + 4'd1;
                        fill_index              <= (fill_index == 4'(ENTRIES - 1)) ? '0 : fill_index + 4'd1;
                        if (filled == 4'(ENTRIES - 1)) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            scan             <= '0;
                            nearest_distance <= '1;
                            state            <= CHOOSE;
                        end
                    end

                    HOP_DONE: begin
                        hop_ready <= 1'b1;
                        hop_codes <= (overflow || quotient[9]) ? 9'd511 : quotient[8:0];
                        state     <= IDLE;
                    end

                    // Band hop: the step between the present band and its neighbour, in codes at the neighbour
                    default: begin
                        if (hop_request && done) begin
                            hop_possible <= hop_allowed;
                            if (!hop_allowed) begin
                                hop_ready <= 1'b1;
                                hop_codes <= '0;
                            end else begin
                                counts[neighbour] <= neighbour_count;
                                swept[neighbour]  <= 1'b1;
                                state             <= HOP_DIVIDE;
                                bit_index         <= 4'd10;
                                quotient          <= '0;
                                overflow          <= (span == '0) || span[7] || {1'b0, dividend[25:11]} >= product;
                                partial           <= 17'(dividend[25:11]);
                                low_bits          <= dividend[10:0];
                                divisor           <= product;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
