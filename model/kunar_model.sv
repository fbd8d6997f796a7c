// ============================================================================
// kunar_model.sv   model converter: analog model and correction RTL
// ============================================================================

`timescale 1ns / 1ps

module kunar_model #(
    parameter int FCLK_KHZ = 5000
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       RST_N,
    input  real        VIN,
    output logic [7:0] D,
    output logic       VALID
);

    logic [1:0] s1, s2, s3, s4, s5, s6;
    logic [2:0] f;

    kunar_model_analog analog (
        .CLK(CLK), .EN(EN), .VIN(VIN),
        .S1(s1), .S2(s2), .S3(s3), .S4(s4), .S5(s5), .S6(s6), .F(f)
    );

    // the wake count follows the clock the model is built for
    kunar_digital digital (
        .CLK(CLK), .EN(EN), .RATE(FCLK_KHZ > 5000), .RST_N(RST_N),
        .S1(s1), .S2(s2), .S3(s3), .S4(s4), .S5(s5), .S6(s6), .F(f),
        .D(D), .VALID(VALID)
    );

endmodule
