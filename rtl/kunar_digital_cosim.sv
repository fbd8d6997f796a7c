// ============================================================================
// kunar_digital_cosim.sv   kunar_digital with one vector each way for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module kunar_digital_cosim (
    input  logic [18:0] in,
    output logic [8:0]  out
);

    // in  = CLK EN RATE RST_N S1 S2 S3 S4 S5 S6 F, most significant first
    // out = VALID D[7:0]
    kunar_digital digital (
        .CLK   (in[18]),
        .EN    (in[17]),
        .RATE  (in[16]),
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
