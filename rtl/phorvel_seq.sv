// Start-up and mode sequencer of the PLL.
module phorvel_seq (
    input  logic       clk,
    input  logic       rst_n,

    // Controls
    input  logic       enable,
    input  logic       calibrate,
    input  logic       hold,
    input  logic       override,
    input  logic [4:0] ndiv,

    // Band search
    output logic       cal_start,
    input  logic       sweeping,
    input  logic [3:0] sweep_band,
    input  logic       entry_valid,
    input  logic [3:0] entry_band,
    input  logic [8:0] entry_code,
    input  logic       entry_unreachable,
    output logic       store,
    output logic [4:0] store_n,
    output logic [3:0] store_band,
    output logic [8:0] store_code,
    output logic       flag,
    output logic       hop_request,
    output logic       hop_up,
    input  logic       hop_ready,
    input  logic       hop_possible,
    input  logic [8:0] hop_codes,

    // Integral path and lock
    input  logic       acquiring,
    input  logic       tracking,
    input  logic       psign,           // captured psign
    input  logic [8:0] code,
    input  logic       locked,
    input  logic       lock_lost,
    output logic       integ_hold,
    output logic       preset,
    output logic [8:0] preset_code,
    output logic       lock_run,
    output logic       lock_clear,

    // Analog controls
    output logic [3:0] band,
    output logic [4:0] n,
    output logic       sweep_dac,       // DAC from the band search
    output logic       pfd_en,
    output logic       div_en,
    output logic       buf_en,
    output logic       bias_en,
    output logic       byp,             // ring-current filter bypassed
    output logic       busy
);

    localparam int SETTLE_CYCLES = 64;
    localparam int RAIL_CYCLES = 4;     // acquisition cycles at a rail before the band steps
    localparam int WATCHDOG_CYCLES = 1024;
    localparam logic [8:0] HOP_LOW = 9'd32;
    localparam logic [8:0] HOP_HIGH = 9'd479;
    localparam logic [4:0] SWEEP_N = 5'd8;

    typedef enum logic [2:0] {OFF, SETTLE, SWEEP, WAIT, LOAD, RUN, PARK} state_t;

    state_t     state;
    logic [6:0] cycle;
    logic [2:0] rail_cycles;
    logic [9:0] unlocked_cycles;
    logic       hop_pending, hop_blocked;
    logic       band_step, band_step_up;   // band hop due on the edge that presets the code

    // RAILS

    logic at_rail, rail_up, near_rail;

    assign at_rail   = acquiring && ((code == 9'd511 && psign) || (code == 9'd0 && !psign));
    assign rail_up   = code == 9'd511;
    assign near_rail = code >= HOP_HIGH || code <= HOP_LOW;

    // BAND HOP

    logic [9:0] code_raised;
    logic [8:0] hop_code;
    logic       reacquire;

    assign code_raised = 10'(code) + 10'(hop_codes);
    assign hop_code    = hop_up ? (code > hop_codes ? code - hop_codes : '0)
                                : (code_raised > 10'd511 ? 9'd511 : 9'(code_raised));
    assign reacquire   = lock_lost || unlocked_cycles == 10'(WATCHDOG_CYCLES - 1);

    // OUTPUTS

    assign integ_hold = !(state == RUN && pfd_en) || hold;
    assign lock_run   = state == RUN && pfd_en && !hold;
    assign sweep_dac  = state == SWEEP;
    assign busy       = state == SETTLE || state == SWEEP || state == WAIT || state == LOAD || hop_pending;
    assign store_band = band;
    assign store_code = code;
    assign store_n    = n;

    // SEQUENCE

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            cycle           <= '0;
            rail_cycles     <= '0;
            unlocked_cycles <= '0;
            hop_pending     <= 1'b0;
            hop_blocked     <= 1'b0;
            band_step       <= 1'b0;
            band_step_up    <= 1'b0;
            hop_request     <= 1'b0;
            hop_up          <= 1'b0;
            cal_start       <= 1'b0;
            store           <= 1'b0;
            flag            <= 1'b0;
            preset          <= 1'b0;
            preset_code     <= '0;
            lock_clear      <= 1'b0;
            band            <= '0;
            n               <= 5'd16;
            pfd_en          <= 1'b0;
            div_en          <= 1'b0;
            buf_en          <= 1'b0;
            bias_en         <= 1'b0;
            byp             <= 1'b1;
        end else begin
            cal_start   <= 1'b0;
            store       <= 1'b0;
            flag        <= 1'b0;
            preset      <= 1'b0;
            lock_clear  <= 1'b0;
            hop_request <= 1'b0;
            band_step   <= 1'b0;

            // The integral path takes a preset on the edge after the sequencer asks for it, so the band
            // of a hop moves on that edge too, and the ring never runs the old code on the new band.
            if (band_step)
                band <= band_step_up ? band + 4'd1 : band - 4'd1;

            if (!enable || override) begin
                state       <= OFF;
                hop_pending <= 1'b0;
                pfd_en      <= 1'b0;
                div_en      <= 1'b0;
                buf_en      <= 1'b0;
                bias_en     <= 1'b0;
                byp         <= 1'b1;
            end else begin
                case (state)
                    OFF: begin
                        state   <= SETTLE;
                        cycle   <= '0;
                        bias_en <= 1'b1;
                    end

                    // Bias settle with the filter bypassed
                    SETTLE: begin
                        cycle <= cycle + 7'd1;
                        if (cycle == 7'(SETTLE_CYCLES - 1)) begin
                            if (entry_valid && !calibrate) begin
                                state <= WAIT;
                            end else begin
                                state     <= SWEEP;
                                cal_start <= 1'b1;
                                n         <= SWEEP_N;
                                div_en    <= 1'b1;
                            end
                        end
                    end

                    // Band search; the divider counts at N = 8 with the PFD held
                    SWEEP: begin
                        band <= sweep_band;
                        if (!cal_start && !sweeping && entry_valid)
                            state <= WAIT;
                    end

                    WAIT: begin
                        if (entry_valid) begin
                            n <= ndiv;
                            if (entry_unreachable) begin
                                state  <= PARK;
                                pfd_en <= 1'b0;
                                div_en <= 1'b0;
                                buf_en <= 1'b0;
                                byp    <= 1'b1;
                            end else begin
                                state       <= LOAD;
                                band        <= entry_band;
                                preset      <= 1'b1;
                                preset_code <= entry_code;
                                pfd_en      <= 1'b0;
                                div_en      <= 1'b0;
                                byp         <= 1'b1;
                            end
                        end
                    end

                    // The divider is held for one cycle and restarts on the edge that raises pfd_en.
                    LOAD: begin
                        state           <= RUN;
                        pfd_en          <= 1'b1;
                        div_en          <= 1'b1;
                        hop_pending     <= 1'b0;
                        hop_blocked     <= 1'b0;
                        rail_cycles     <= '0;
                        unlocked_cycles <= '0;
                    end

                    RUN: begin
                        if (locked)
                            buf_en <= 1'b1;
                        byp             <= acquiring;
                        unlocked_cycles <= (locked || hold || preset) ? '0 : unlocked_cycles + 10'd1;

                        if (calibrate) begin
                            state      <= SWEEP;
                            cal_start  <= 1'b1;
                            n          <= SWEEP_N;
                            pfd_en     <= 1'b0;
                            div_en     <= 1'b1;
                            buf_en     <= 1'b0;
                            byp        <= 1'b1;
                            lock_clear <= 1'b1;
                        end else if (ndiv != n && !hop_pending) begin
                            // Only a locked loop's band and code are worth keeping for the old N.
                            store      <= locked;
                            state      <= WAIT;
                            lock_clear <= 1'b1;
                        end else if (reacquire && !hop_pending) begin
                            // A lost lock, or none within the watchdog, is taken up again with psign.
                            preset          <= 1'b1;
                            preset_code     <= code;
                            byp             <= 1'b1;
                            rail_cycles     <= '0;
                            unlocked_cycles <= '0;
                        end else if (hop_ready) begin
                            hop_pending <= 1'b0;
                            if (hop_possible) begin
                                band_step    <= 1'b1;
                                band_step_up <= hop_up;
                                preset       <= 1'b1;
                                preset_code  <= hop_code;
                                lock_clear   <= 1'b1;
                                byp          <= 1'b1;
                                rail_cycles  <= '0;
                            end else if (acquiring) begin
                                flag   <= 1'b1;
                                state  <= PARK;
                                pfd_en <= 1'b0;
                                div_en <= 1'b0;
                                buf_en <= 1'b0;
                                byp    <= 1'b1;
                            end else begin
                                hop_blocked <= 1'b1;
                            end
                        end else if (!hold && !hop_pending && !preset) begin
                            // Band steps on drift while locked, or in acquisition at a rail
                            if (!at_rail)
                                rail_cycles <= '0;
                            else if (rail_cycles != 3'(RAIL_CYCLES))
                                rail_cycles <= rail_cycles + 3'd1;
                            if (at_rail && rail_cycles == 3'(RAIL_CYCLES - 1)) begin
                                hop_request <= 1'b1;
                                hop_pending <= 1'b1;
                                hop_up      <= rail_up;
                            end else if (locked && tracking && near_rail && !hop_blocked) begin
                                hop_request <= 1'b1;
                                hop_pending <= 1'b1;
                                hop_up      <= code >= HOP_HIGH;
                            end
                            if (!near_rail)
                                hop_blocked <= 1'b0;
                        end
                    end

                    // No band reaches the present N: the loop stays open until another N is asked for.
                    PARK: begin
                        if (calibrate) begin
                            state     <= SWEEP;
                            cal_start <= 1'b1;
                            n         <= SWEEP_N;
                            div_en    <= 1'b1;
                        end else if (ndiv != n) begin
                            state <= WAIT;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
