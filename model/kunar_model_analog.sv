// ============================================================================
// kunar_model_analog.sv   six MDAC stages and the flash, real numbers
// ============================================================================

`timescale 1ns / 1ps

module kunar_model_analog (
    input  logic       CLK,
    input  logic       EN,
    input  real        VIN,
    output logic [1:0] S1,
    output logic [1:0] S2,
    output logic [1:0] S3,
    output logic [1:0] S4,
    output logic [1:0] S5,
    output logic [1:0] S6,
    output logic [2:0] F
);

    // Odd stages sample while CLK is high and decide on its fall; even
    // stages sample while CLK is low and decide on its rise.
    logic clk_bar;
    assign clk_bar = ~CLK;

    real residue [1:6];

    kunar_model_stage #(.STAGE(1)) stage1 (.LATCH(clk_bar), .EN(EN), .VIN(VIN),        .VOUT(residue[1]), .S(S1));
    kunar_model_stage #(.STAGE(2)) stage2 (.LATCH(CLK),     .EN(EN), .VIN(residue[1]), .VOUT(residue[2]), .S(S2));
    kunar_model_stage #(.STAGE(3)) stage3 (.LATCH(clk_bar), .EN(EN), .VIN(residue[2]), .VOUT(residue[3]), .S(S3));
    kunar_model_stage #(.STAGE(4)) stage4 (.LATCH(CLK),     .EN(EN), .VIN(residue[3]), .VOUT(residue[4]), .S(S4));
    kunar_model_stage #(.STAGE(5)) stage5 (.LATCH(clk_bar), .EN(EN), .VIN(residue[4]), .VOUT(residue[5]), .S(S5));
    kunar_model_stage #(.STAGE(6)) stage6 (.LATCH(CLK),     .EN(EN), .VIN(residue[5]), .VOUT(residue[6]), .S(S6));

    kunar_model_flash flash (.LATCH(clk_bar), .EN(EN), .VIN(residue[6]), .F(F));

endmodule
