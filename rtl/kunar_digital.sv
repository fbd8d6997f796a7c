// ============================================================================
// kunar_digital.sv   decision capture, alignment and correction
// ============================================================================

`timescale 1ns / 1ps

module kunar_digital (
    input  logic       CLK,
    input  logic       EN,
    input  logic       RATE,
    input  logic       RST_N,
    input  logic [1:0] S1,
    input  logic [1:0] S2,
    input  logic [1:0] S3,
    input  logic [1:0] S4,
    input  logic [1:0] S5,
    input  logic [1:0] S6,
    input  logic [2:0] F,
    output logic [7:0] D,
    output logic       VALID
);

    // Samples closer than 1 us to the EN rise are never marked valid
    localparam int WAKE_CYCLES_5MSPS  = 5;
    localparam int WAKE_CYCLES_10MSPS = 10;
    localparam int COUNT_BITS         = $clog2(WAKE_CYCLES_10MSPS + 1);

    logic clear_n;
    assign clear_n = RST_N & EN;

    // ------------------------------------------------------------------------
    // Odd stages and flash, captured on the rising edge
    // ------------------------------------------------------------------------

    logic [3:0][1:0] s1_q;
    logic [2:0][1:0] s3_q;
    logic [1:0][1:0] s5_q;
    logic [2:0] f_q;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            s1_q <= '0;
            s3_q <= '0;
            s5_q <= '0;
            f_q  <= '0;
        end else begin
            s1_q <= {s1_q[2:0], S1};
            s3_q <= {s3_q[1:0], S3};
            s5_q <= {s5_q[0], S5};
            f_q  <= F;
        end
    end

    // ------------------------------------------------------------------------
    // Even stages, captured on the falling edge
    // ------------------------------------------------------------------------

    logic [2:0][1:0] s2_q;
    logic [1:0][1:0] s4_q;
    logic [1:0] s6_q;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            s2_q <= '0;
            s4_q <= '0;
            s6_q <= '0;
        end else begin
            s2_q <= {s2_q[1:0], S2};
            s4_q <= {s4_q[0], S4};
            s6_q <= S6;
        end
    end

    // ------------------------------------------------------------------------
    // Correction
    // ------------------------------------------------------------------------

    // Each stage digit b = high + low is 0, 1 or 2 and overlaps the next
    // stage's digit by one bit; the sum spans 0 to 255 with no clipping.
    function automatic logic [1:0] digit(input logic [1:0] thermometer);
        return {1'b0, thermometer[1]} + {1'b0, thermometer[0]};
    endfunction

    function automatic logic [1:0] flash_count(input logic [2:0] thermometer);
        return {1'b0, thermometer[2]} + {1'b0, thermometer[1]} + {1'b0, thermometer[0]};
    endfunction

    logic [7:0] code;
    assign code = ({6'd0, digit(s1_q[3])} << 6)
                + ({6'd0, digit(s2_q[2])} << 5)
                + ({6'd0, digit(s3_q[2])} << 4)
                + ({6'd0, digit(s4_q[1])} << 3)
                + ({6'd0, digit(s5_q[1])} << 2)
                + ({6'd0, digit(s6_q)}    << 1)
                +  {6'd0, flash_count(f_q)};

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) D <= '0;
        else        D <= code;
    end

    // ------------------------------------------------------------------------
    // Wake-up count and valid pipeline
    // ------------------------------------------------------------------------

    // A sample is marked valid once the wake count + 1 sampling edges have
    // passed since EN rose; the two synchroniser edges are part of that count.
    // RATE is a static strap, so it is read without a synchroniser.
    logic [1:0]            en_sync;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] wake_count;
    logic                  awake;
    logic [3:0]            tag;

    assign wake_count = RATE ? COUNT_BITS'(WAKE_CYCLES_10MSPS - 2)
                             : COUNT_BITS'(WAKE_CYCLES_5MSPS - 2);
    assign awake      = en_sync[1] && (count >= wake_count);

    always_ff @(negedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            en_sync <= '0;
            count   <= '0;
            tag     <= '0;
            VALID   <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            if (en_sync[1] && count != COUNT_BITS'(WAKE_CYCLES_10MSPS))
                count <= count + 1'b1;
            tag   <= {tag[2:0], awake};
            VALID <= tag[3];
        end
    end

endmodule
