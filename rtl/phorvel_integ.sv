// Integral path of the loop, with its gear shift and the sigma-delta onto the DAC code.
module phorvel_integ (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bb,              // 1 means fb late
    input  logic       psign,           // 1 means fb late, right over a whole period
    input  logic       hold,
    input  logic       preset,
    input  logic       preset_acquire,  // start in acquisition rather than at the first gear
    input  logic [8:0] preset_code,
    input  logic [3:0] acquire_shift,
    input  logic [3:0] track_shift,
    output logic [8:0] code,            // integer part of the accumulator
    output logic [8:0] dac,             // code on the DAC, 32 * coarse + fine
    output logic [3:0] coarse,
    output logic [5:0] fine,
    output logic [14:0] coarse_n,       // thermometer lines, low turns a cell on
    output logic [43:0] fine_n,
    output logic       acquiring,
    output logic       tracking,
    output logic       bb_sample,       // bb and psign as captured
    output logic       psign_sample
);

    localparam int FRACTION = 10;
    localparam int GEAR_CYCLES = 32;
    localparam int BLIND_CYCLES = 8;    // psign changes ignored after entering acquisition
    localparam logic [FRACTION-1:0] HALF = 1'b1 << (FRACTION - 1);
    localparam int FINE_CELLS = 44;
    localparam int COARSE_CELLS = 15;
    localparam int FINE_LOW = 2;        // the fine count leaves its middle below this or above FINE_HIGH
    localparam int FINE_HIGH = 40;

    typedef enum logic [1:0] {ACQUIRE, GEAR, TRACK} phase_t;

    // SAMPLE CAPTURE

    // bb and psign change just after fb's rising edge, which sits near ref's rising edge in lock, so they
    // are taken on the falling edge and used on the next rising edge.
    logic bb_q, psign_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bb_q    <= 1'b0;
            psign_q <= 1'b0;
        end else begin
            bb_q    <= bb;
            psign_q <= psign;
        end
    end

    assign bb_sample    = bb_q;
    assign psign_sample = psign_q;

    // GAIN

    // Shifts above the fraction width are taken as the fraction width, the smallest step.
    function automatic logic [3:0] limit_shift(input logic [4:0] shift);
        return (shift > 5'(FRACTION)) ? 4'(FRACTION) : shift[3:0];
    endfunction

    phase_t     phase;
    logic [3:0] gear;                   // shift of the present gear
    logic [4:0] dwell;                  // cycles spent in the present gear, held at its last value
    logic [3:0] blind;                  // acquisition cycles left before psign counts
    logic       psign_last, bb_last;

    logic [3:0] acquire_gain, track_gain, first_gear, next_gear, shift;
    logic       first_is_track, next_is_track;

    assign acquire_gain   = limit_shift({1'b0, acquire_shift});
    assign track_gain     = limit_shift({1'b0, track_shift});
    assign first_gear     = limit_shift(5'(acquire_gain) + 5'd2);
    assign next_gear      = limit_shift(5'(gear) + 5'd2);
    assign first_is_track = first_gear >= track_gain;
    assign next_is_track  = next_gear >= track_gain;

    assign acquiring = phase == ACQUIRE;
    assign tracking  = phase == TRACK;

    always_comb begin
        case (phase)
            ACQUIRE: shift = acquire_gain;
            GEAR:    shift = gear;
            default: shift = track_gain;
        endcase
    end

    // ACCUMULATOR

    logic [18:0] acc, acc_next, step;
    logic [19:0] raised, lowered;
    logic        faster;

    assign faster  = (phase == ACQUIRE) ? psign_q : bb_q;
    assign step    = 19'(1) << (FRACTION - shift);
    assign raised  = {1'b0, acc} + {1'b0, step};
    assign lowered = {1'b0, acc} - {1'b0, step};

    assign acc_next = faster ? (raised[19] ? '1 : raised[18:0]) : (lowered[19] ? '0 : lowered[18:0]);

    assign code = acc[18:FRACTION];

    // SIGMA-DELTA

    logic [FRACTION-1:0] residue;
    logic [FRACTION:0]   residue_sum;
    logic [9:0]          code_sum;

    assign residue_sum = {1'b0, residue} + {1'b0, acc[FRACTION-1:0]};
    assign code_sum    = {1'b0, code} + 10'(residue_sum[FRACTION]);

    // COARSE AND FINE

    // The coarse count follows the code in acquisition. From the first gear on it is frozen, and steps by one
    // only when the fine count leaves [FINE_LOW, FINE_HIGH], with the fine count moved 32 the other way, so
    // the nominal code is unchanged and the coarse cells never toggle on the code's own dither.
    //
    // The step lands 7 codes inside the other threshold, so a coarse error of up to 7 LSB cannot send the
    // count straight back. That leaves 2 codes above and 1 below before the old count clips during a swap.
    logic [8:0]  dac_next;
    logic [3:0]  static_coarse, preset_coarse, base, base_next, stepped, line_coarse;
    logic [5:0]  preset_fine;
    logic [9:0]  fine_held;
    logic        coarse_down, coarse_up, step_wanted, swapping;

    assign dac_next = code_sum[9] ? 9'd511 : code_sum[8:0];

    phorvel_split split_code (
        .code   (code),
        .coarse (static_coarse),
        .fine   ()
    );

    phorvel_split split_preset (
        .code   (preset_code),
        .coarse (preset_coarse),
        .fine   (preset_fine)
    );

    assign fine_held   = {1'b0, code} - {1'b0, base, 5'd0};
    assign coarse_down = (fine_held[9] || (fine_held < 10'(FINE_LOW))) && base != '0;
    assign coarse_up   = !fine_held[9] && (fine_held > 10'(FINE_HIGH)) && base != 4'(COARSE_CELLS);
    assign stepped     = coarse_up ? base + 4'd1 : base - 4'd1;
    assign step_wanted = (phase != ACQUIRE) && !swapping && (coarse_down || coarse_up);

    // COARSE SWAP

    // A coarse step swaps 32 fine cells for one coarse cell, and their mismatch (up to 4.85 LSB in the DAC
    // bench's samples) is a frequency step that the proportional path alone would hold at about 20 ps a LSB.
    // The swap is therefore dithered in by a first-order sigma-delta whose duty rises from 0 to 1, with the
    // gear shift restarted at the swap gear and held there until the swap ends. The swap lasts as many cycles
    // as that gear takes to slew 64 LSB (4,096 at 2^-6), so the ramp of the worst mismatch takes under a
    // tenth of its slew. The dither moves the phase by at most what the whole mismatch does in one cycle.
    //
    // Gears faster than the swap gear absorb a step within a few cycles, so there it is taken at once.
    localparam int SWAP_BITS = 12;      // longest swap, 2^12 cycles
    localparam int SWAP_SLEW_BITS = 6;  // a swap lasts 2^6 steps of the swap gear
    localparam int SWAP_GEARS = 2;      // gears above tracking

    logic                 swap_soft, swap_carry, use_new, swap_done;
    logic [3:0]           target;       // coarse count the swap moves to
    logic [3:0]           swap_shift;
    logic [4:0]           swap_bits;    // the swap lasts 2^swap_bits cycles
    logic [SWAP_BITS-1:0] swap_rate;    // duty step a cycle, in 2^-SWAP_BITS
    logic [SWAP_BITS-1:0] blend;        // duty, the sigma-delta's input
    logic [SWAP_BITS-1:0] swap_residue;
    logic [SWAP_BITS:0]   swap_sum, blend_next;

    assign swap_shift = (track_gain >= first_gear + 4'(2 * SWAP_GEARS)) ? track_gain - 4'(2 * SWAP_GEARS)
                                                                        : first_gear;
    assign swap_bits  = (5'(swap_shift) + 5'(SWAP_SLEW_BITS) > 5'(SWAP_BITS)) ? 5'(SWAP_BITS)
                                                                              : 5'(swap_shift) + 5'(SWAP_SLEW_BITS);
    assign swap_rate  = SWAP_BITS'(1) << (5'(SWAP_BITS) - swap_bits);
    assign swap_soft  = step_wanted && (phase == TRACK || gear >= swap_shift);
    assign swap_sum   = {1'b0, swap_residue} + {1'b0, blend};
    assign swap_carry = swap_sum[SWAP_BITS];
    assign blend_next = {1'b0, blend} + {1'b0, swap_rate};
    assign swap_done  = swapping && blend_next[SWAP_BITS];

    // When the new count gives less current than the old one on a step up, or more on a step down, the
    // integral path moves the code past the end of the old count's cells. The old count's cycles then keep
    // its fine bank clipped full or empty rather than switching to the new count, so the mismatch still
    // enters at the ramp's rate. While clipped, only the new count's cycles follow the code, which cuts the
    // integral gain to the duty.
    assign use_new = swapping && swap_carry;

    always_comb begin
        if (phase == ACQUIRE)
            base_next = static_coarse;
        else if (step_wanted && !swap_soft)
            base_next = stepped;
        else if (swap_done)
            base_next = target;
        else
            base_next = base;
    end

    assign line_coarse = use_new ? target : base_next;

    function automatic logic [5:0] fine_of(input logic [8:0] value, input logic [3:0] count);
        logic [9:0] rest;
        rest = {1'b0, value} - {1'b0, count, 5'd0};
        if (rest[9])
            return '0;
        else if (rest > 10'(FINE_CELLS))
            return 6'(FINE_CELLS);
        else
            return rest[5:0];
    endfunction

    function automatic logic [43:0] fine_lines(input logic [5:0] count);
        for (int i = 0; i < FINE_CELLS; i++)
            fine_lines[i] = !(6'(i) < count);
    endfunction

    function automatic logic [14:0] coarse_lines(input logic [3:0] count);
        for (int i = 0; i < COARSE_CELLS; i++)
            coarse_lines[i] = !(4'(i) < count);
    endfunction

    // UPDATE

    // A cold start can leave psign late for many cycles while the proportional path pulls fb in, and the
    // code error at hand-over must stay within what the gears remove. psign is therefore ignored for the
    // first cycles of acquisition.
    logic handover;

    assign handover = (phase == ACQUIRE) && (blind == '0) && (psign_q != psign_last);

    // GEAR HAND-OVER

    // At a bb reversal the accumulator sits at an extreme of the limit cycle, so a gear that ended there would
    // hand the next one the whole excursion. A gear therefore ends at its second reversal after the dwell, and
    // the accumulator is preset to the mean of the last two extremes, fraction included.
    //
    // Near an extreme the phase error crosses zero slowly, and the sigma-delta's dither can flip bb back and
    // forth for a few cycles. The second reversal must therefore come at least APART_CYCLES after the first,
    // so that the two extremes are a maximum and a minimum of the limit cycle rather than one chatter.
    localparam int APART_CYCLES = 8;

    logic        reversal, dwell_over, gear_done;
    logic [3:0]  apart;                 // cycles since the first reversal after the dwell, 0 before it
    logic [18:0] extreme;               // accumulator at the last bb reversal
    logic [19:0] extreme_sum;
    logic [18:0] centre;

    assign reversal    = bb_q != bb_last;
    assign dwell_over  = dwell == 5'(GEAR_CYCLES - 1);
    assign gear_done   = (phase == GEAR) && (apart == 4'(APART_CYCLES)) && reversal;
    assign extreme_sum = {1'b0, extreme} + {1'b0, acc};
    assign centre      = extreme_sum[19:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= '0;
            residue    <= '0;
            dac        <= '0;
            coarse     <= '0;
            fine       <= '0;
            coarse_n   <= '1;
            fine_n     <= '1;
            base       <= '0;
            target     <= '0;
            swapping   <= 1'b0;
            blend      <= '0;
            swap_residue <= '0;
            phase      <= TRACK;
            gear       <= '0;
            dwell      <= '0;
            blind      <= '0;
            psign_last <= 1'b0;
            bb_last    <= 1'b0;
            extreme    <= '0;
            apart      <= '0;
        end else if (preset) begin
            acc        <= {preset_code, HALF};
            residue    <= '0;
            dac        <= preset_code;
            coarse     <= preset_coarse;
            fine       <= preset_fine;
            coarse_n   <= coarse_lines(preset_coarse);
            fine_n     <= fine_lines(preset_fine);
            base       <= preset_coarse;
            target     <= preset_coarse;
            swapping   <= 1'b0;
            dwell      <= '0;
            apart      <= '0;
            blind      <= 4'(BLIND_CYCLES);
            gear       <= first_gear;
            if (preset_acquire)
                phase <= ACQUIRE;
            else if (first_is_track)
                phase <= TRACK;
            else
                phase <= GEAR;
        end else if (!hold) begin
            acc        <= gear_done ? centre : acc_next;
            residue    <= residue_sum[FRACTION-1:0];
            dac        <= dac_next;
            coarse     <= line_coarse;
            fine       <= fine_of(dac_next, line_coarse);
            coarse_n   <= coarse_lines(line_coarse);
            fine_n     <= fine_lines(fine_of(dac_next, line_coarse));
            base       <= base_next;
            psign_last <= psign_q;
            bb_last    <= bb_q;
            if (reversal)
                extreme <= acc;
            if (blind != '0)
                blind <= blind - 4'd1;

            // Coarse swap
            if (swap_soft) begin
                target       <= stepped;
                swapping     <= 1'b1;
                blend        <= '0;
                swap_residue <= '0;
            end else if (swap_done) begin
                swapping     <= 1'b0;
            end else if (swapping) begin
                blend        <= blend_next[SWAP_BITS-1:0];
                swap_residue <= swap_sum[SWAP_BITS-1:0];
            end

            // Gear shift
            if (swap_soft) begin
                gear   <= swap_shift;
                dwell  <= '0;
                apart  <= '0;
                phase  <= GEAR;
            end else if (handover) begin
                gear   <= first_gear;
                dwell  <= '0;
                apart  <= '0;
                if (first_is_track)
                    phase <= TRACK;
                else
                    phase <= GEAR;
            end else if (phase == GEAR) begin
                if (gear_done) begin
                    gear   <= next_gear;
                    dwell  <= '0;
                    apart  <= '0;
                    if (next_is_track)
                        phase <= TRACK;
                end else if (swapping) begin
                    dwell <= '0;
                end else if (!dwell_over) begin
                    dwell <= dwell + 5'd1;
                end else if (apart != '0 && apart != 4'(APART_CYCLES)) begin
                    apart <= apart + 4'd1;
                end else if (apart == '0 && reversal) begin
                    apart <= 4'd1;
                end
            end
        end
    end

endmodule
