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
    output logic [8:0]  dac,
    output logic [4:0]  n,
    output logic        pfd_en,
    output logic        buf_en,
    output logic        bias_en
);

    logic       enable, calibrate, hold, override, code_load;
    logic [4:0] ndiv;
    logic [3:0] acquire_shift, track_shift, band_setting;
    logic [8:0] code_setting, code;

    // LOOP STATE

    logic       locked, lock_lost, cal_done, busy;
    logic [8:0] unreachable;

    assign locked      = 1'b0;
    assign lock_lost   = 1'b0;
    assign cal_done    = 1'b0;
    assign busy        = 1'b0;
    assign unreachable = '0;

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

    assign pfd_en  = loop_closed;
    assign buf_en  = loop_closed;
    assign bias_en = enable;
    assign band    = band_setting;
    assign n       = ndiv;

    // INTEGRAL PATH

    phorvel_integ integ (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .bb             (bb),
        .psign          (psign),
        .hold           (!integrating),
        .preset         (code_load),
        .preset_acquire (1'b0),
        .preset_code    (code_setting),
        .acquire_shift  (acquire_shift),
        .track_shift    (track_shift),
        .code           (code),
        .dac            (dac)
    );

endmodule
