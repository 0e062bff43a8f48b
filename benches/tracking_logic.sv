// Bench top for the tracking run: phorvel_ctrl under its own sequencer, from a band table entry to tracking.
`timescale 1ps/1ps

`ifndef NDIV
`define NDIV 16
`endif
`ifndef PRESET_BAND
`define PRESET_BAND 8
`endif
`ifndef PRESET_CODE
`define PRESET_CODE 256
`endif
`ifndef ACQUIRE_SHIFT
`define ACQUIRE_SHIFT 4
`endif

// The ports are those of loop_logic, so the same co-simulation subcircuit carries both.
module loop_logic (
    input  logic [0:3]  inputs,         // ref, fb, bb, psign
    output logic [0:31] outputs_low,    // outputs[0:31]
    output logic [0:31] outputs_mid,    // outputs[32:63]
    output logic [0:9]  outputs_high    // outputs[64:73]
);

    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] GAIN = 4'h3;

    localparam logic [15:0] ENABLE = 16'h0001;

    localparam int N_MIN = 8;
    localparam int ENTRY = `NDIV - N_MIN;
    localparam logic [6:0] LAST_SETTLE_CYCLE = 7'd63;

    logic        ref_clk, fb, bb, psign;
    logic        rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic        released = 1'b0;
    logic [15:0] prdata;
    logic [3:0]  band;
    logic [14:0] coarse_n;
    logic [43:0] fine_n;
    logic [4:0]  n;
    logic        pfd_en, div_en, buf_en, bias_en, byp;
    logic [0:73] outputs;

    assign outputs_low  = outputs[0:31];
    assign outputs_mid  = outputs[32:63];
    assign outputs_high = outputs[64:73];

    assign {ref_clk, fb, bb, psign} = inputs;

    phorvel_ctrl dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .bb      (bb),
        .psign   (psign),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .band    (band),
        .coarse_n(coarse_n),
        .fine_n  (fine_n),
        .n       (n),
        .pfd_en  (pfd_en),
        .div_en  (div_en),
        .buf_en  (buf_en),
        .bias_en (bias_en),
        .byp     (byp)
    );

    // OUTPUT VECTOR

    // The deck starts from an operating point at the entry's band and code, so the band and DAC pins hold
    // them until the sequencer's load lands, as in the loop run.
    localparam logic [3:0] START_BAND = 4'(`PRESET_BAND);
    logic band_written = 1'b0;
    logic code_written = 1'b0;
    logic [3:0]  start_coarse;
    logic [5:0]  start_fine;
    logic [14:0] start_coarse_n;
    logic [43:0] start_fine_n;

    phorvel_split start_split (
        .code  (9'(`PRESET_CODE)),
        .coarse(start_coarse),
        .fine  (start_fine)
    );

    always_comb begin
        for (int i = 0; i < 15; i++)
            start_coarse_n[i] = !(4'(i) < start_coarse);
        for (int i = 0; i < 44; i++)
            start_fine_n[i] = !(6'(i) < start_fine);
    end

    always @(posedge ref_clk) begin
        if (band == START_BAND)
            band_written <= 1'b1;
        if (coarse_n == start_coarse_n && fine_n == start_fine_n)
            code_written <= 1'b1;
        if (pfd_en)
            released <= 1'b1;
    end

    always_comb begin
        for (int i = 0; i < 4; i++)
            outputs[i] = band_written ? band[i] : START_BAND[i];
        for (int i = 0; i < 44; i++)
            outputs[4 + i] = code_written ? fine_n[i] : start_fine_n[i];
        for (int i = 0; i < 15; i++)
            outputs[48 + i] = code_written ? coarse_n[i] : start_coarse_n[i];
        for (int i = 0; i < 5; i++)
            outputs[63 + i] = n[i];
        outputs[68] = pfd_en;
        outputs[69] = div_en;
        outputs[70] = buf_en;
        outputs[71] = 1'b1;             // the run starts from a settled bias, enabled long before
        outputs[72] = byp;
        outputs[73] = released;
    end

    // BUS

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(negedge ref_clk) penable = 1'b1;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // TRACE

    // One row a rising edge of ref, taken before the edge's own update.
    int edge_count = 0;
    int trace_file;

    initial begin
        trace_file = $fopen("tracking_trace.txt", "w");
        $fdisplay(trace_file, "# edge state phase shift dac acc bb psign locked lock_lost lost_lock byp buf_en pfd_en");
    end

    always @(posedge ref_clk) begin
        $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_count,
                  dut.seq.state, dut.integ.phase, dut.integ.shift, 32 * dut.integ.coarse + dut.integ.fine,
                  dut.integ.acc, dut.integ.bb_q, dut.integ.psign_q, dut.locked, dut.lock_lost,
                  dut.regs.lost_lock, byp, buf_en, pfd_en);
        $fflush(trace_file);
        edge_count <= edge_count + 1;
    end

    // SEQUENCE

    initial begin
        rst_n <= 1'b0;
        @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // The entry that a finished band search leaves for NDIV; the band search itself runs for microseconds
        // and is covered by the logic bench around the model.
        dut.bandcal.table_band[ENTRY] = 4'(`PRESET_BAND);
        dut.bandcal.table_code[ENTRY] = 9'(`PRESET_CODE);
        dut.bandcal.valid = 9'(1) << ENTRY;

        write(GAIN, 16'h00a0 | 16'(`ACQUIRE_SHIFT));
        write(CTRL, ENABLE);

        // The deck starts with the bias settled, so the bias wait is cut to its last cycle.
        while (dut.seq.state != dut.seq.SETTLE)
            @(negedge ref_clk);
        force dut.seq.cycle = LAST_SETTLE_CYCLE;
        @(negedge ref_clk);
        release dut.seq.cycle;
    end

endmodule
