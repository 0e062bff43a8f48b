// Top of the PLL logic, clocked by the reference.
module phorvel_ctrl (
    input  logic        ref_clk,        // ref; the name ref is a SystemVerilog keyword
    input  logic        rst_n,
    input  logic        fb,
    input  logic        bb,
    input  logic        psign,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // Analog controls
    output logic [3:0]  band,
    output logic [14:0] coarse_n,       // DAC thermometer lines, low turns a cell on
    output logic [43:0] fine_n,
    output logic [4:0]  n,
    output logic        pfd_en,
    output logic        div_en,
    output logic        buf_en,
    output logic        bias_en,
    output logic        byp             // ring-current filter bypassed
);

    logic       enable, calibrate, hold, override, code_load;
    logic [4:0] ndiv;
    logic [3:0] acquire_shift, track_shift, band_setting;
    logic [8:0] code_setting, code;

    // LOOP STATE

    logic       locked, lock_lost, cal_done, busy;
    logic [8:0] unreachable;

    // REGISTERS

    phorvel_regs regs (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .locked        (locked),
        .lock_lost     (lock_lost),
        .cal_done      (cal_done),
        .busy          (busy),
        .unreachable   (unreachable),
        .present_band  (band),
        .present_code  (code),
        .enable        (enable),
        .calibrate     (calibrate),
        .hold          (hold),
        .override      (override),
        .ndiv          (ndiv),
        .acquire_shift (acquire_shift),
        .track_shift   (track_shift),
        .band          (band_setting),
        .code_load     (code_load),
        .code          (code_setting)
    );

    // FB COUNT

    // fb is a second clock used only for counting. Its Gray count is read on ref's falling edge, away from
    // the fb edges of a locked loop, and is off by at most one when an fb edge meets the read.
    logic [7:0] fb_binary, fb_gray, gray_meta, gray_sync, fb_count;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 8'd1;
            fb_gray   <= (fb_binary + 8'd1) ^ ((fb_binary + 8'd1) >> 1);
        end
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign fb_count[i] = ^(gray_sync >> i);
    end

    // BAND SEARCH

    logic       cal_start, sweeping, entry_valid, entry_unreachable, store, flag;
    logic       hop_request, hop_up, hop_ready, hop_possible;
    logic [3:0] sweep_band, entry_band, store_band;
    logic [8:0] sweep_code, entry_code, store_code, hop_codes;
    logic [4:0] store_n;

    phorvel_bandcal bandcal (
        .clk          (ref_clk),
        .rst_n        (rst_n),
        .start        (cal_start),
        .fb_count     (fb_count),
        .first_n      (ndiv),
        .sweeping     (sweeping),
        .sweep_band   (sweep_band),
        .sweep_code   (sweep_code),
        .done         (cal_done),
        .read_n       (ndiv),
        .entry_valid  (entry_valid),
        .entry_band   (entry_band),
        .entry_code   (entry_code),
        .unreachable  (unreachable),
        .store        (store),
        .store_n      (store_n),
        .store_band   (store_band),
        .store_code   (store_code),
        .flag         (flag),
        .flag_n       (store_n),
        .hop_request  (hop_request),
        .hop_band     (store_band),
        .hop_up       (hop_up),
        .hop_ready    (hop_ready),
        .hop_possible (hop_possible),
        .hop_codes    (hop_codes)
    );

    assign entry_unreachable = unreachable[4'(ndiv - 5'd8)];

    // SEQUENCER

    logic       acquiring, tracking, bb_sample, psign_sample;
    logic       seq_hold, seq_preset, lock_run, lock_clear, sweep_dac;
    logic       seq_pfd_en, seq_div_en, seq_buf_en, seq_bias_en, seq_byp;
    logic [3:0] seq_band;
    logic [4:0] seq_n;
    logic [8:0] seq_code, integ_dac;
    logic [3:0] integ_coarse, sweep_coarse;
    logic [5:0] integ_fine, sweep_fine;
    logic [14:0] integ_coarse_n, sweep_coarse_n;
    logic [43:0] integ_fine_n, sweep_fine_n;

    phorvel_seq seq (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .calibrate         (calibrate),
        .hold              (hold),
        .override          (override),
        .ndiv              (ndiv),
        .cal_start         (cal_start),
        .sweeping          (sweeping),
        .sweep_band        (sweep_band),
        .entry_valid       (entry_valid),
        .entry_band        (entry_band),
        .entry_code        (entry_code),
        .entry_unreachable (entry_unreachable),
        .store             (store),
        .store_n           (store_n),
        .store_band        (store_band),
        .store_code        (store_code),
        .flag              (flag),
        .hop_request       (hop_request),
        .hop_up            (hop_up),
        .hop_ready         (hop_ready),
        .hop_possible      (hop_possible),
        .hop_codes         (hop_codes),
        .acquiring         (acquiring),
        .tracking          (tracking),
        .psign             (psign_sample),
        .code              (code),
        .locked            (locked),
        .lock_lost         (lock_lost),
        .integ_hold        (seq_hold),
        .preset            (seq_preset),
        .preset_code       (seq_code),
        .lock_run          (lock_run),
        .lock_clear        (lock_clear),
        .band              (seq_band),
        .n                 (seq_n),
        .sweep_dac         (sweep_dac),
        .pfd_en            (seq_pfd_en),
        .div_en            (seq_div_en),
        .buf_en            (seq_buf_en),
        .bias_en           (seq_bias_en),
        .byp               (seq_byp),
        .busy              (busy)
    );

    // LOCK DETECTION

    phorvel_lockdet lockdet (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .run       (lock_run),
        .tracking  (tracking),
        .clear     (lock_clear),
        .fb_count  (fb_count),
        .bb        (bb_sample),
        .locked    (locked),
        .lock_lost (lock_lost)
    );

    // OVERRIDE

    // pfd_en also restarts the divider, so it rises on a rising edge of ref: the PFD ignores that edge and
    // the first fb edge lands near the next one. The integral path starts a cycle later, once the sampler
    // has made its first decision on the restarted fb.
    logic loop_closed, integrating;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_closed <= 1'b0;
            integrating <= 1'b0;
        end else begin
            loop_closed <= enable && override && !hold;
            integrating <= loop_closed && enable && override && !hold;
        end
    end

    // OUTPUTS

    assign pfd_en  = override ? loop_closed : seq_pfd_en;
    assign div_en  = override ? loop_closed : seq_div_en;
    assign buf_en  = override ? loop_closed : seq_buf_en;
    assign bias_en = override ? enable : seq_bias_en;
    assign byp     = override ? !loop_closed : seq_byp;
    assign band    = override ? band_setting : seq_band;
    assign n       = override ? ndiv : seq_n;
    assign coarse_n = (!override && sweep_dac) ? sweep_coarse_n : integ_coarse_n;
    assign fine_n   = (!override && sweep_dac) ? sweep_fine_n : integ_fine_n;

    // SWEEP CODE ON THE DAC

    phorvel_split split_sweep (
        .code   (sweep_code),
        .coarse (sweep_coarse),
        .fine   (sweep_fine)
    );

    always_comb begin
        for (int i = 0; i < 15; i++)
            sweep_coarse_n[i] = !(4'(i) < sweep_coarse);
        for (int i = 0; i < 44; i++)
            sweep_fine_n[i] = !(6'(i) < sweep_fine);
    end

    // INTEGRAL PATH

    phorvel_integ integ (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .bb             (bb),
        .psign          (psign),
        .hold           (override ? !integrating : seq_hold),
        .preset         (override ? code_load : seq_preset),
        .preset_acquire (!override),
        .preset_code    (override ? code_setting : seq_code),
        .acquire_shift  (acquire_shift),
        .track_shift    (track_shift),
        .code           (code),
        .dac            (integ_dac),
        .coarse         (integ_coarse),
        .fine           (integ_fine),
        .coarse_n       (integ_coarse_n),
        .fine_n         (integ_fine_n),
        .acquiring      (acquiring),
        .tracking       (tracking),
        .bb_sample      (bb_sample),
        .psign_sample   (psign_sample)
    );

endmodule
