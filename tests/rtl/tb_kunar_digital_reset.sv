// ============================================================================
// tb_kunar_digital_reset.sv   unknown outputs after reset, Icarus
// ============================================================================

`timescale 1ns / 1ps

module tb_kunar_digital_reset;

    localparam real PERIOD = 200.0;
    localparam int  CASES  = 8;

    // Case bits: RATE, CLK high during reset, EN high during reset
    logic            clk;
    logic            en_run = 1'b0;
    logic            rst_n;
    logic [1:0]      s [1:6];
    logic [2:0]      f;
    logic [CASES-1:0] valid;
    logic [7:0]      d [CASES];

    int checks  = 0;
    int unknown = 0;
    bit released = 1'b0;

    for (genvar c = 0; c < CASES; c++) begin : cases
        localparam logic RATE      = c[2];
        localparam logic CLK_HIGH  = c[1];
        localparam logic EN_HIGH   = c[0];

        logic en;
        assign en = released ? en_run : EN_HIGH;

        kunar_digital dut (
            .CLK(clk ^ CLK_HIGH), .EN(en), .RATE(RATE), .RST_N(rst_n),
            .S1(s[1]), .S2(s[2]), .S3(s[3]), .S4(s[4]), .S5(s[5]), .S6(s[6]),
            .F(f), .D(d[c]), .VALID(valid[c])
        );
    end

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    task automatic check_outputs(input string when);
        int bits;
        for (int c = 0; c < CASES; c++) begin
            bits = 0;
            for (int i = 0; i < 8; i++)
                if (d[c][i] !== 1'b0 && d[c][i] !== 1'b1) bits++;
            if (valid[c] !== 1'b0 && valid[c] !== 1'b1) bits++;
            checks++;
            if (bits > 0) begin
                unknown += bits;
                $display("FAIL at %0.1f ns: case %0d %0s, D = %b, VALID = %b",
                         $realtime, c, when, d[c], valid[c]);
            end
        end
    endtask

    task automatic half_cycles(input int n, input string when);
        repeat (n) begin
            #(PERIOD / 2) clk = ~clk;
            #1 check_outputs(when);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // RST_N and CLK start unknown, as the flip-flops do at power-up. RST_N
    // falls first, so that no register is loaded before the reset.
    initial begin
        for (int stage = 1; stage <= 6; stage++) s[stage] = 2'b01;
        f = 3'b011;

        #(PERIOD / 8) rst_n = 1'b0;
        #1 check_outputs("in reset, no clock yet");
        #(PERIOD / 8) clk = 1'b0;
        #1 check_outputs("in reset, clock stopped");
        half_cycles(6, "in reset, clock running");

        #(PERIOD / 4) rst_n = 1'b1;
        released = 1'b1;
        #1 check_outputs("at release");
        half_cycles(6, "after release, EN low");

        #(PERIOD / 3) en_run = 1'b1;
        for (int cycle = 0; cycle < 24; cycle++) begin
            s[1 + cycle % 6] = 2'(cycle % 3 == 0 ? 2'b00 : cycle % 3 == 1 ? 2'b01 : 2'b11);
            f = 3'(cycle % 4 == 0 ? 3'b000 : cycle % 4 == 1 ? 3'b001 : cycle % 4 == 2 ? 3'b011 : 3'b111);
            half_cycles(2, "after release, EN high");
        end

        $display("checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
