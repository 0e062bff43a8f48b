// Bench top for the co-simulated loop: phorvel_ctrl with a fixed override write sequence, or its own sequencer.
`timescale 1ps/1ps

`ifndef NDIV
`define NDIV 16
`endif
`ifndef PRESET_BAND
`define PRESET_BAND 9
`endif
`ifndef PRESET_CODE
`define PRESET_CODE 256
`endif
`ifndef RELEASE_EDGE
`define RELEASE_EDGE 12
`endif
`ifndef ACQUIRE_SHIFT
`define ACQUIRE_SHIFT 0
`endif

// d_cosim maps element k of each vector to the k-th bit from the left, so every vector counts up from 0
// and the element order of the SPICE instance is the index order here. The Icarus shim keeps one 32-bit
// word a port, and a wider port hung its output loop, so the outputs leave in ports of at most 32.
module loop_logic (
    input  logic [0:3]  inputs,         // ref, fb, bb, psign
    output logic [0:31] outputs_low,    // outputs[0:31]
    output logic [0:31] outputs_mid,    // outputs[32:63]
    output logic [0:9]  outputs_high    // outputs[64:73]
);

    localparam int RESET_CYCLES = 4;

    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] NDIV = 4'h1;
    localparam logic [3:0] GAIN = 4'h3;
    localparam logic [3:0] BAND = 4'h5;
    localparam logic [3:0] CODE = 4'h6;

    localparam logic [15:0] ENABLE   = 16'h0001;
    localparam logic [15:0] HOLD     = 16'h0004;
    localparam logic [15:0] OVERRIDE = 16'h0008;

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
    logic [0:73] outputs;               // band[0:3], fine_n[0:43], coarse_n[0:14], n[0:4], pfd_en, div_en,
                                        // buf_en, bias_en, byp, released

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

    // The run starts from an operating point at the preset band and code, so the band and DAC pins hold the
    // preset until the logic's writes land. The filtered gate lines would otherwise carry the kick of a band
    // or code step through the release, when their bypass opens.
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

    // WRITE SEQUENCE

    // Bus signals change on the falling edge of ref, half a cycle away from the edge that takes them.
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

    int edge_count = 0;
    int trace_file;

`ifndef SEQUENCER
    // One row a rising edge of ref, taken before the edge's own update: edge, phase, shift, the DAC's
    // nominal code (32 * coarse + fine) and the accumulator with its 10 fraction bits, then the rest of the
    // integral path's state that the edge's update reads, so that the model can be started from it.
    initial begin
        trace_file = $fopen("logic_trace.txt", "w");
        $fdisplay(trace_file, "# edge phase shift dac acc residue dwell apart extreme bb_last bb_q swapping");
    end

    always @(posedge ref_clk) begin
        $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", edge_count, dut.integ.phase,
                  dut.integ.shift, 32 * dut.integ.coarse + dut.integ.fine, dut.integ.acc, dut.integ.residue,
                  dut.integ.dwell, dut.integ.apart, dut.integ.extreme, dut.integ.bb_last, dut.integ.bb_q,
                  dut.integ.swapping);
        $fflush(trace_file);
        edge_count <= edge_count + 1;
    end
`else
    // One row a rising edge of ref, taken before the edge's own update, with the sequencer's and the lock
    // detector's state beside the integral path's.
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
`endif

`ifndef SEQUENCER
    // The reset is scheduled as a non-blocking update, so the asynchronous reset sees an edge at time 0
    // and every output is known before the first ref edge.
    initial begin
        // ref may start unknown in the co-simulation, and its step to 0 at time 0 counts as a falling edge,
        // so the reset ends on the first falling edge after a rising one.
        rst_n <= 1'b0;
        @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;

        write(CTRL, ENABLE | OVERRIDE | HOLD);
        if (`ACQUIRE_SHIFT != 0)        // GAIN resets to tracking 10, acquisition 0
            write(GAIN, 16'h00a0 | 16'(`ACQUIRE_SHIFT));
        write(BAND, `PRESET_BAND);
        write(CODE, `PRESET_CODE);
        if (`NDIV != 16)                // NDIV resets to 16
            write(NDIV, `NDIV);

`ifndef NO_RELEASE
        // The release is taken on edge RELEASE_EDGE - 1, so pfd_en rises on edge RELEASE_EDGE.
        if (edge_count > `RELEASE_EDGE - 2)
            $fatal(1, "the writes end after the release edge");
        while (edge_count < `RELEASE_EDGE - 2)
            @(negedge ref_clk);
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = CTRL;
        pwdata  = ENABLE | OVERRIDE;
        @(negedge ref_clk) penable = 1'b1;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        @(posedge ref_clk) released = 1'b1;
`endif
    end
`else
    // The entry that a finished band search leaves for NDIV is loaded into the table, because the search
    // runs for microseconds and the logic bench covers it around the model. The deck starts with the bias
    // settled, so the sequencer's bias wait is cut to its last cycle.
    localparam int ENTRY = `NDIV - 8;
    localparam logic [6:0] LAST_SETTLE_CYCLE = 7'd63;

    initial begin
        rst_n <= 1'b0;
        @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;

        dut.bandcal.table_band[ENTRY] = 4'(`PRESET_BAND);
        dut.bandcal.table_code[ENTRY] = 9'(`PRESET_CODE);
        dut.bandcal.valid = 9'(1) << ENTRY;
        write(GAIN, 16'h00a0 | 16'(`ACQUIRE_SHIFT));
        write(CTRL, ENABLE);

        while (dut.seq.state != dut.seq.SETTLE)
            @(negedge ref_clk);
        force dut.seq.cycle = LAST_SETTLE_CYCLE;
        @(negedge ref_clk);
        release dut.seq.cycle;

        while (!pfd_en)
            @(posedge ref_clk);
        released = 1'b1;
    end
`endif

endmodule
