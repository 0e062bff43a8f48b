// Drives the loop's bench top with a 4 ns reference and bb alternating in pairs of cycles after the release.
`timescale 1ps/1ps

module loop_logic_tb;

    logic        ref_clk = 1'b0;
    logic        bb = 1'b0;
    logic [0:31] outputs_low, outputs_mid;
    logic [0:9]  outputs_high;

    loop_logic top (
        .inputs      ({ref_clk, 1'b0, bb, 1'b0}),
        .outputs_low (outputs_low),
        .outputs_mid (outputs_mid),
        .outputs_high(outputs_high)
    );

    always #2000 ref_clk = !ref_clk;

    // bb changes just after the rising edge, as the sampler's does
    int edges = 0;
    always @(posedge ref_clk) begin
        edges <= edges + 1;
        #10 bb = edges[1];
    end

    initial begin
        #(4000 * 40);
        $finish;
    end

endmodule
