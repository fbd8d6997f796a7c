// ============================================================================
// tb_kunar_digital.sv   self-checking Icarus bench of the correction logic
// ============================================================================

`timescale 1ns / 1ps

module tb_kunar_digital;

    parameter int FCLK_KHZ = 5000;
    parameter     VECTORS  = "tests/cases/digital_vectors.txt";

    localparam real PERIOD      = 1.0e6 / FCLK_KHZ;
    localparam logic RATE       = FCLK_KHZ > 5000;
    localparam int  MAX_SAMPLES = 4096;

    logic       clk = 1'b0;
    logic       en;
    logic       rst_n;
    logic [1:0] s [1:6];
    logic [2:0] f;
    logic [7:0] d;
    logic       valid;

    kunar_digital dut (
        .CLK(clk), .EN(en), .RATE(RATE), .RST_N(rst_n),
        .S1(s[1]), .S2(s[2]), .S3(s[3]), .S4(s[4]), .S5(s[5]), .S6(s[6]),
        .F(f), .D(d), .VALID(valid)
    );

    // ------------------------------------------------------------------------
    // Per-sample decisions, expected codes and times
    // ------------------------------------------------------------------------

    logic [1:0] digits  [0:MAX_SAMPLES-1][1:6];
    logic [2:0] flash   [0:MAX_SAMPLES-1];
    int         expect_code [0:MAX_SAMPLES-1];
    realtime    sample_time [0:MAX_SAMPLES-1];
    realtime    flash_time  [0:MAX_SAMPLES-1];

    int      sample = -1;
    int      loaded = 0;
    int      failures = 0;
    int      checks = 0;
    int      valid_seen = 0;
    realtime en_rise = 0.0;
    realtime en_fall = -1.0;
    int      seed = 7;

    function automatic logic [1:0] thermometer2(input int b);
        return (b == 2) ? 2'b11 : (b == 1) ? 2'b01 : 2'b00;
    endfunction

    function automatic logic [2:0] thermometer3(input int n);
        return (n >= 3) ? 3'b111 : (n == 2) ? 3'b011 : (n == 1) ? 3'b001 : 3'b000;
    endfunction

    // Pipeline of ideal gain with comparator offsets, in microvolts
    task automatic convert(input int index, input int vin_uv, input int offset_uv);
        int residue, high, low, code, count;
        residue = vin_uv;
        code = 0;
        for (int stage = 1; stage <= 6; stage++) begin
            high = residue >  200000 + $dist_uniform(seed, -offset_uv, offset_uv);
            low  = residue > -200000 + $dist_uniform(seed, -offset_uv, offset_uv);
            digits[index][stage] = thermometer2(high + low);
            code += (high + low) << (7 - stage);
            residue = 2 * residue - (high + low - 1) * 800000;
        end
        count = (residue > -400000) + (residue > 0) + (residue > 400000);
        flash[index] = thermometer3(count);
        expect_code[index] = code + count;
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $realtime, what);
    endtask

    // ------------------------------------------------------------------------
    // Decision drive, half a period a stage, as the pipeline delivers them
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        sample++;
        sample_time[sample] = $realtime;
        #1;
        s[1] = digits[sample][1];
        if (sample >= 1) s[3] = digits[sample - 1][3];
        if (sample >= 2) s[5] = digits[sample - 2][5];
        if (sample >= 3) f    = flash[sample - 3];
    end

    always @(posedge clk) begin
        if (sample >= 3) flash_time[sample - 3] = $realtime;
        #1;
        if (sample >= 0) s[2] = digits[sample][2];
        if (sample >= 1) s[4] = digits[sample - 1][4];
        if (sample >= 2) s[6] = digits[sample - 2][6];
    end

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        int k;
        #2;
        k = sample - 4;
        if (valid && k >= 0) begin
            checks++;
            valid_seen++;
            if (d !== 8'(expect_code[k]))
                fail($sformatf("sample %0d code %0d, expected %0d", k, d, expect_code[k]));
            if (sample_time[k] - en_rise < 1000.0)
                fail($sformatf("sample %0d taken %0.1f ns after EN rose is marked valid",
                               k, sample_time[k] - en_rise));
            if (en_fall > en_rise || en_fall > flash_time[k])
                fail($sformatf("sample %0d marked valid across an EN fall", k));
        end
        if ((^{valid, d}) === 1'bx && rst_n === 1'b1)
            fail("unknown output");
    end

    always @(negedge en) begin
        #0.1;
        if (valid !== 1'b0) fail("VALID still high after EN fell");
    end

    always @(posedge en) en_rise = $realtime;
    always @(negedge en) en_fall = $realtime;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic clock_cycles(input int n);
        repeat (n) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    task automatic expect_valid_after_wake(input string scenario);
        // ceil(1 us fclk) + 2 synchroniser edges + 4 of latency + 1 of margin
        int seen;
        seen = valid_seen;
        clock_cycles((FCLK_KHZ + 999) / 1000 + 2 + 4 + 1);
        if (valid_seen == seen) fail({"VALID never rose: ", scenario});
    endtask

    initial begin
        int fd, vin, b [1:6], count, code, n;
        string line;

        for (int i = 0; i < MAX_SAMPLES; i++) begin
            convert(i, 0, 0);
        end

        // hand-computed vectors first, then random inputs with offsets
        fd = $fopen(VECTORS, "r");
        if (fd == 0) begin
            $display("FAIL: cannot read %s", VECTORS);
            $display("failures = 1");
            $finish;
        end
        while (!$feof(fd)) begin
            n = $fgets(line, fd);
            if (n > 0 && line[0] != "#") begin
                n = $sscanf(line, "%d %d %d %d %d %d %d %d %d",
                            vin, b[1], b[2], b[3], b[4], b[5], b[6], count, code);
                if (n == 9) begin
                    for (int stage = 1; stage <= 6; stage++)
                        digits[32 + loaded][stage] = thermometer2(b[stage]);
                    flash[32 + loaded] = thermometer3(count);
                    expect_code[32 + loaded] = code;
                    loaded++;
                end else if (n > 0) begin
                    fail({"garbled vector line: ", line});
                end
            end
        end
        $fclose(fd);
        if (loaded == 0) fail("no hand-computed vectors");

        // samples after the hand vectors: near-threshold inputs with
        // comparator offsets up to 190 mV, which the redundancy must absorb
        for (int i = 32 + loaded; i < MAX_SAMPLES; i++) begin
            code = $dist_uniform(seed, 0, 255);
            convert(i, code * 6250 - 800000 + 3125 + $dist_uniform(seed, -3000, 3000), 190000);
        end

        // reset, then wake with the clock running; the reset starts unknown so
        // that its first level is an edge for the asynchronous clears
        for (int stage = 1; stage <= 6; stage++) s[stage] = 2'b01;
        f = 3'b011;
        #1;
        rst_n = 1'b0;
        en = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4) en = 1'b1;
        expect_valid_after_wake("first wake");
        clock_cycles(300);

        // EN falls at four phases of CLK, clock running
        for (int phase = 0; phase < 4; phase++) begin
            #(PERIOD * phase / 4 + 3) en = 1'b0;
            clock_cycles(3);
            #(PERIOD / 3) en = 1'b1;
            expect_valid_after_wake($sformatf("EN fell at phase %0d", phase));
            clock_cycles(20);
        end

        // CLK stops high and low, 0, 1 and 2 edges after EN falls, and
        // restarts before or after EN rises
        for (int edges = 0; edges < 3; edges++) begin
            for (int level = 0; level < 2; level++) begin
                for (int order = 0; order < 2; order++) begin
                    #(PERIOD / 5) en = 1'b0;
                    repeat (edges) begin
                        #(PERIOD / 2) clk = ~clk;
                    end
                    if (clk !== level[0]) begin
                        #(PERIOD / 2) clk = level[0];
                    end
                    #(PERIOD * 7);
                    if (order == 0) begin
                        en = 1'b1;
                        #(PERIOD * 3);
                    end else begin
                        en = 1'b1;
                        #(PERIOD / 7);
                    end
                    if (clk) begin
                        #(PERIOD / 2) clk = 1'b0;
                    end
                    expect_valid_after_wake($sformatf("clock stopped %0s %0d edges after EN fell, order %0d",
                                                      level ? "high" : "low", edges, order));
                    clock_cycles(10);
                end
            end
        end

        // asynchronous reset in operation
        #(PERIOD / 3) rst_n = 1'b0;
        #1;
        if (valid !== 1'b0 || d !== 8'd0) fail("reset did not clear the outputs");
        #(PERIOD / 3) rst_n = 1'b1;
        expect_valid_after_wake("after reset");

        if (sample >= MAX_SAMPLES - 8) fail("bench ran out of prepared samples");
        $display("fclk_khz = %0d", FCLK_KHZ);
        $display("hand_vectors = %0d", loaded);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
