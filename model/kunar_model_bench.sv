// ============================================================================
// kunar_model_bench.sv   drives the model converter from a stimulus file
// ============================================================================

`timescale 1ns / 1ps

module kunar_model_bench #(
    parameter int FCLK_KHZ = 5000
);

    localparam real HALF_PERIOD = 0.5e6 / FCLK_KHZ;
    localparam int  LATENCY     = 4;

    logic       clk   = 1'b0;
    logic       en    = 1'b0;
    logic       rst_n = 1'b0;
    real        vin   = 0.0;
    logic [7:0] d;
    logic       valid;

    kunar_model #(.FCLK_KHZ(FCLK_KHZ)) dut (
        .CLK(clk), .EN(en), .RST_N(rst_n), .VIN(vin), .D(d), .VALID(valid)
    );

    // ------------------------------------------------------------------------
    // Stimulus, one input a sampling edge
    // ------------------------------------------------------------------------

    real   inputs [$];
    string path;

    task automatic read_inputs();
        int  fd, n;
        real value;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus= file");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot read %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%f\n", value);
            if (n == 1) inputs.push_back(value);
            else if (!$feof(fd)) $fatal(1, "garbled stimulus in %s", path);
        end
        $fclose(fd);
        if (inputs.size() == 0) $fatal(1, "empty stimulus %s", path);
    endtask

    // ------------------------------------------------------------------------
    // Reset, wake and conversion
    // ------------------------------------------------------------------------

    // Each input is applied on the CLK rise before the falling edge that
    // samples it, and its code is read just after the falling edge LATENCY
    // periods later.
    initial begin
        read_inputs();
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #(HALF_PERIOD / 2) en = 1'b1;
        for (int edge_index = 0; edge_index < inputs.size() + LATENCY; edge_index++) begin
            #(HALF_PERIOD) clk = 1'b1;
            if (edge_index < inputs.size()) vin = inputs[edge_index];
            #(HALF_PERIOD) clk = 1'b0;
            #1;
            if (valid && edge_index >= LATENCY)
                $display("code %0d %0d", edge_index - LATENCY, d);
        end
        $display("done %0d", inputs.size());
        $finish;
    end

endmodule
