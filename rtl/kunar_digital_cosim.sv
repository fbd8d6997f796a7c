// ============================================================================
// kunar_digital_cosim.sv   kunar_digital with one vector each way for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module kunar_digital_cosim #(
    parameter int FCLK_KHZ = 5000
) (
    input  logic [17:0] in,
    output logic [8:0]  out
);

    // in  = CLK EN RST_N S1 S2 S3 S4 S5 S6 F, most significant first
    // out = VALID D[7:0]
    kunar_digital #(.FCLK_KHZ(FCLK_KHZ)) digital (
        .CLK   (in[17]),
        .EN    (in[16]),
        .RST_N (in[15]),
        .S1    (in[14:13]),
        .S2    (in[12:11]),
        .S3    (in[10:9]),
        .S4    (in[8:7]),
        .S5    (in[6:5]),
        .S6    (in[4:3]),
        .F     (in[2:0]),
        .D     (out[7:0]),
        .VALID (out[8])
    );

endmodule
