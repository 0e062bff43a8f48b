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
    localparam int FINE_LOW = 3;        // the fine count leaves its middle below this or above FINE_HIGH
    localparam int FINE_HIGH = 41;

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
    // the nominal code is unchanged and the coarse cells never toggle on the dither.
    logic [8:0]  dac_next;
    logic [3:0]  static_coarse, preset_coarse, coarse_next;
    logic [5:0]  preset_fine;
    logic [9:0]  fine_held;
    logic        coarse_down, coarse_up;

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

    assign fine_held   = {1'b0, code} - {1'b0, coarse, 5'd0};
    assign coarse_down = fine_held[9] || (fine_held < 10'(FINE_LOW));
    assign coarse_up   = !fine_held[9] && (fine_held > 10'(FINE_HIGH));

    always_comb begin
        if (phase == ACQUIRE)
            coarse_next = static_coarse;
        else if (coarse_down && coarse != '0)
            coarse_next = coarse - 4'd1;
        else if (coarse_up && coarse != 4'(COARSE_CELLS))
            coarse_next = coarse + 4'd1;
        else
            coarse_next = coarse;
    end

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
    logic handover, regear;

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

    // A coarse step swaps 32 fine cells for one coarse cell, and their mismatch (sigma about 1.3 LSB at tt)
    // is a frequency step that the tracking gear would take thousands of cycles to remove, long enough for a
    // false loss of lock. The step therefore restarts the gear shift three gears above tracking.
    localparam int REGEAR_GEARS = 3;
    logic [3:0] regear_shift;

    assign regear       = (phase == TRACK) && (coarse_next != coarse);
    assign regear_shift = (track_gain > 4'(2 * REGEAR_GEARS)) ? track_gain - 4'(2 * REGEAR_GEARS) : first_gear;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= '0;
            residue    <= '0;
            dac        <= '0;
            coarse     <= '0;
            fine       <= '0;
            coarse_n   <= '1;
            fine_n     <= '1;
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
            coarse     <= coarse_next;
            fine       <= fine_of(dac_next, coarse_next);
            coarse_n   <= coarse_lines(coarse_next);
            fine_n     <= fine_lines(fine_of(dac_next, coarse_next));
            psign_last <= psign_q;
            bb_last    <= bb_q;
            if (reversal)
                extreme <= acc;
            if (blind != '0)
                blind <= blind - 4'd1;

            // Gear shift
            if (regear) begin
                gear   <= regear_shift;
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
