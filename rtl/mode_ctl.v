// -----------------------------------------------------------------------------
// mode_ctl.v    PA driver mode controller
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mode_ctl (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [1:0] mode,
    output reg        en_main,
    output reg        en_aux
);

    // Both enables are registered from one decode, so a change between off and
    // high-power moves them on the same edge, and en_aux can only be high
    // together with en_main.

    // request decode
    wire       legal     = (mode != 2'b11);
    wire       want_main = (mode == 2'b01) || (mode == 2'b10);
    wire       want_aux  = (mode == 2'b10);

    // enables
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_main <= 1'b0;
            en_aux  <= 1'b0;
        end else if (legal) begin
            en_main <= want_main;
            en_aux  <= want_aux;
        end
    end

endmodule
