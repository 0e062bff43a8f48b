// Static split of a DAC code into coarse and fine counts, with the fine count away from its ends.
module phorvel_split (
    input  logic [8:0] code,
    output logic [3:0] coarse,
    output logic [5:0] fine
);

    localparam int MIDDLE_LOW = 6;

    logic [9:0] shifted;
    logic [3:0] upper;
    logic       below;

    assign shifted = {1'b0, code} - 10'(MIDDLE_LOW);
    assign below   = shifted[9];
    assign upper   = shifted[8:5];

    assign coarse = below ? 4'd0 : upper;    // code 511 gives 15, the last cell
    assign fine   = 6'(code - {coarse, 5'd0});

endmodule
