// ============================================================================
// tb_kunar_logic.sv   correction logic driven by the model's decisions
// ============================================================================

`timescale 1ns / 1ps

module tb_kunar_logic;

    import kunar_model_pkg::*;

    localparam int MAX_SAMPLES = 16384;

    logic       clk   = 1'b0;
    logic       en    = 1'b0;
    logic       rate  = 1'b0;
    logic       rst_n = 1'b1;
    real        vin   = 0.0;
    logic [1:0] s1, s2, s3, s4, s5, s6;
    logic [2:0] f;
    logic [7:0] d;
    logic       valid;

    kunar_model_analog analog (
        .CLK(clk), .EN(en), .VIN(vin),
        .S1(s1), .S2(s2), .S3(s3), .S4(s4), .S5(s5), .S6(s6), .F(f)
    );

    kunar_digital digital (
        .CLK(clk), .EN(en), .RATE(rate), .RST_N(rst_n),
        .S1(s1), .S2(s2), .S3(s3), .S4(s4), .S5(s5), .S6(s6), .F(f),
        .D(d), .VALID(valid)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    real             vref;
    longint unsigned state;

    real     period     = 200.0;
    int      wake_edges = 5;
    int      failures   = 0;
    int      checks     = 0;
    int      corrected  = 0;
    int      falls      = 0;
    int      wake_falls = 0;
    int      valid_codes = 0;
    realtime en_rise    = 0.0;

    real     sample_vin  [MAX_SAMPLES];
    realtime sample_time [MAX_SAMPLES];

    // With ideal residues (input gain 2, DAC gain 1, no offset, cubic term or
    // noise) the corrected code is the ideal 8-bit quantisation of the input
    // that stage 1 sampled, whatever the comparator offsets within Vref/4.
    function automatic int expected_code(input real value);
        int code;
        code = int'($floor((value + vref) / (2.0 * vref) * 256.0));
        if (code < 0)   code = 0;
        if (code > 255) code = 255;
        return code;
    endfunction

    // Bin centres within 0.4 LSB, and now and then either end of the range
    function automatic real next_input();
        real draw;
        draw = uniform(state);
        if (draw < 1.0 / 128.0) return -vref;
        if (draw < 2.0 / 128.0) return vref;
        return (real'($floor(256.0 * uniform(state))) + 0.1 + 0.8 * uniform(state))
               * 2.0 * vref / 256.0 - vref;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, fclk %0.0f kHz: %s", $realtime, 1.0e6 / period, what);
    endtask

    // ------------------------------------------------------------------------
    // Input and samples
    // ------------------------------------------------------------------------

    always @(posedge clk) vin = next_input();

    // Every code and VALID, read 1 ns after the falling edge that registers
    // them, against the sample taken four falling edges earlier
    always @(negedge clk) begin
        int k, after;
        logic [1:0] ideal;
        k = falls;
        sample_vin[k]  = vin;
        sample_time[k] = $realtime;
        falls++;
        #1;
        ideal = {vin > vref / 4.0, vin > -vref / 4.0};
        if (en && s1 != ideal) corrected++;
        if (k >= 4) begin
            k     = k - 4;
            after = k + 1 - wake_falls;
            checks++;
            if (valid) begin
                valid_codes++;
                if (!en)
                    fail($sformatf("sample %0d marked valid with EN low", k));
                else if (sample_time[k] - en_rise < 1000.0)
                    fail($sformatf("sample %0d taken %0.1f ns after EN rose is marked valid",
                                   k, sample_time[k] - en_rise));
                checks++;
                if (int'(d) != expected_code(sample_vin[k]))
                    fail($sformatf("sample %0d at %0.6f V reads %0d, expected %0d",
                                   k, sample_vin[k], d, expected_code(sample_vin[k])));
            end else if (en && rst_n && after >= wake_edges + 2) begin
                fail($sformatf("sample %0d, %0d falling edges after wake-up, not marked valid",
                               k, after));
            end
        end
    end

    always @(posedge en) begin
        en_rise     = $realtime;
        wake_falls  = falls;
        valid_codes = 0;
    end

    always @(posedge rst_n) begin
        wake_falls  = falls;
        valid_codes = 0;
    end

    always @(negedge en) begin
        #0.1;
        checks++;
        if (valid) fail("VALID still high after EN fell");
    end

    // ------------------------------------------------------------------------
    // Clock and enable
    // ------------------------------------------------------------------------

    // Toggle CLK a number of times a half period apart and move EN to level
    // at time at (ns) from now, between edges; at < 0 leaves EN alone.
    task automatic run_edges(input int edges, input real at = -1.0, input logic level = 1'b0);
        real elapsed;
        bit  pending;
        elapsed = 0.0;
        pending = at >= 0.0;
        repeat (edges) begin
            if (pending && at < elapsed + period / 2.0) begin
                #(at - elapsed) en = level;
                #(elapsed + period / 2.0 - at) clk = ~clk;
                pending = 1'b0;
            end else begin
                #(period / 2.0) clk = ~clk;
            end
            elapsed += period / 2.0;
        end
        if (pending) #(at - elapsed) en = level;
    endtask

    task automatic came_back(input string scenario);
        checks++;
        if (valid_codes == 0) fail({"VALID never came back: ", scenario});
    endtask

    task automatic awake_cycles(input string scenario);
        run_edges(2 * (wake_edges + 24));
        came_back(scenario);
    endtask

    // ------------------------------------------------------------------------
    // Scenarios at one clock and RATE
    // ------------------------------------------------------------------------

    // Each scenario starts and ends just at a falling edge of CLK
    task automatic run_rate(input int fclk_khz);
        period     = 1.0e6 / fclk_khz;
        wake_edges = (fclk_khz + 999) / 1000;
        rate       = fclk_khz > 5000;

        // first wake, clock running
        run_edges(8, period / 3.0, 1'b1);
        run_edges(2 * 600);
        came_back("first wake");

        // EN falls at four phases of CLK, 3 ns after each quarter period
        for (int phase = 0; phase < 4; phase++) begin
            run_edges(8, period / 2.0 + phase * period / 4.0 + 3.0, 1'b0);
            run_edges(2, period / 3.0, 1'b1);
            awake_cycles($sformatf("EN fell at phase %0d of 4", phase));
        end

        // CLK stops high or low 0, 1 or 2 edges after EN falls, then
        // restarts before or after EN rises
        for (int edges = 0; edges < 3; edges++) begin
            for (int level = 0; level < 2; level++) begin
                for (int order = 0; order < 2; order++) begin
                    string scenario;
                    scenario = $sformatf("CLK stopped %0s %0d edges after EN fell, %0s first",
                                         level[0] ? "high" : "low", edges, order[0] ? "CLK" : "EN");
                    if ((level[0] ^ edges[0]) != clk) run_edges(1);
                    run_edges(edges, period / 4.0, 1'b0);
                    if (clk !== level[0]) fail({"clock left at the wrong level: ", scenario});
                    #(7.0 * period);
                    if (order == 0) begin
                        en = 1'b1;
                        #(3.0 * period);
                        run_edges(1);
                    end else begin
                        run_edges(8, period * (3.0 + 1.0 / 3.0), 1'b1);
                    end
                    if (clk) run_edges(1);
                    awake_cycles(scenario);
                end
            end
        end

        // asynchronous reset while converting, inside a high phase
        run_edges(1);
        #(period / 8.0) rst_n = 1'b0;
        #1;
        checks++;
        if (valid !== 1'b0 || d !== 8'd0) fail("reset did not clear the outputs");
        #(period / 8.0) rst_n = 1'b1;
        #(period / 4.0 - 1.0) clk = 1'b0;
        awake_cycles("reset while converting");

        // asleep for the change of RATE
        run_edges(4, period / 5.0, 1'b0);
    endtask

    initial begin
        vref  = figure("vref_v");
        state = seed_state(longint'(figure("seed")), 64'd100);

        #1 rst_n = 1'b0;
        #(50.0) rst_n = 1'b1;
        #(49.0);

        run_rate(5000);
        run_rate(10000);

        if (falls > MAX_SAMPLES) fail("bench ran out of sample slots");
        $display("samples = %0d", falls);
        $display("corrected_decisions = %0d", corrected);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
