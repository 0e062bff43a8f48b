// Register block of the PLL, on an APB-style port with no wait states.
module phorvel_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,          // register index, not a byte address
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // Loop state
    input  logic        locked,
    input  logic        lock_lost,      // one-cycle pulse
    input  logic        cal_done,
    input  logic        busy,
    input  logic [8:0]  unreachable,    // bit k for N = 8 + k
    input  logic [3:0]  present_band,
    input  logic [8:0]  present_code,

    // Controls
    output logic        enable,
    output logic        calibrate,      // one-cycle pulse
    output logic        hold,
    output logic        override,
    output logic [4:0]  ndiv,
    output logic [3:0]  acquire_shift,
    output logic [3:0]  track_shift,
    output logic [3:0]  band,
    output logic        code_load,      // one-cycle pulse, override only
    output logic [8:0]  code
);

    // ADDRESSES

    localparam logic [3:0] CTRL        = 4'h0;
    localparam logic [3:0] NDIV        = 4'h1;
    localparam logic [3:0] STATUS      = 4'h2;
    localparam logic [3:0] GAIN        = 4'h3;
    localparam logic [3:0] UNREACHABLE = 4'h4;
    localparam logic [3:0] BAND        = 4'h5;
    localparam logic [3:0] CODE        = 4'h6;

    localparam logic [4:0] NDIV_MIN = 5'd8;
    localparam logic [4:0] NDIV_MAX = 5'd16;

    // WRITES

    logic write, ndiv_in_range, ndiv_reached, ndiv_valid, lost_lock, n_refused, n_unreachable;
    logic out_of_reach;                 // last NDIV write refused for reach

    assign write         = psel && penable && pwrite;
    assign ndiv_in_range = (pwdata <= 16'(NDIV_MAX)) && (pwdata >= 16'(NDIV_MIN));
    assign ndiv_reached  = !unreachable[pwdata[3:0] - 4'(NDIV_MIN)];
    assign ndiv_valid    = ndiv_in_range && ndiv_reached;
    assign code_load     = write && (paddr == CODE) && override;
    assign code          = pwdata[8:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            calibrate     <= 1'b0;
            hold          <= 1'b0;
            override      <= 1'b0;
            ndiv          <= NDIV_MAX;
            n_refused     <= 1'b0;
            out_of_reach  <= 1'b0;
            lost_lock     <= 1'b0;
            acquire_shift <= 4'd0;
            track_shift   <= 4'd10;
            band          <= 4'd0;
        end else begin
            calibrate <= write && (paddr == CTRL) && pwdata[1];

            if (lock_lost)
                lost_lock <= 1'b1;
            else if (write && (paddr == STATUS) && pwdata[1])
                lost_lock <= 1'b0;

            if (write) begin
                case (paddr)
                    CTRL: begin
                        enable   <= pwdata[0];
                        hold     <= pwdata[2];
                        override <= pwdata[3];
                    end
                    NDIV: begin
                        n_refused    <= !ndiv_valid;
                        out_of_reach <= ndiv_in_range && !ndiv_reached;
                        if (ndiv_valid)
                            ndiv <= pwdata[4:0];
                    end
                    GAIN: begin
                        acquire_shift <= pwdata[3:0];
                        track_shift   <= pwdata[7:4];
                    end
                    BAND: begin
                        if (override)
                            band <= pwdata[3:0];
                    end
                    default: ;
                endcase
            end
        end
    end

    // READS

    assign n_unreachable = out_of_reach || unreachable[4'(ndiv - NDIV_MIN)];

    always_comb begin
        case (paddr)
            CTRL:        prdata = {12'd0, override, hold, calibrate, enable};
            NDIV:        prdata = {11'd0, ndiv};
            STATUS:      prdata = {10'd0, n_unreachable, n_refused, busy, cal_done, lost_lock, locked};
            GAIN:        prdata = {8'd0, track_shift, acquire_shift};
            UNREACHABLE: prdata = {7'd0, unreachable};
            BAND:        prdata = {12'd0, present_band};
            CODE:        prdata = {7'd0, present_code};
            default:     prdata = 16'd0;
        endcase
    end

endmodule
