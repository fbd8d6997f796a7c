// ============================================================================
// tb_model_offset.sv   comparator offset draws of the model package
// ============================================================================

`timescale 1ns / 1ps

module tb_model_offset;
    import kunar_model_pkg::*;

    longint unsigned state;
    real first, sigma;
    int count;

    // draws as the flash takes them: stream 7, two states a draw
    initial begin
        sigma = figure("comparator_offset_sigma_v");
        if (!$value$plusargs("count=%d", count))
            $fatal(1, "count missing");
        state = seed_state(longint'(figure("seed")), 64'd7);
        for (int i = 0; i < count; i++) begin
            state = next_state(state);
            first = unit_interval(state);
            state = next_state(state);
            $display("offset = %.17e", offset_gaussian(first, unit_interval(state), sigma));
        end
        $finish;
    end

endmodule
