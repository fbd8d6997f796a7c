// ============================================================================
// kunar_model_flash.sv   2-bit flash after stage 6
// ============================================================================

`timescale 1ns / 1ps

module kunar_model_flash
    import kunar_model_pkg::*;
(
    input  logic       LATCH,
    input  logic       EN,
    input  real        VIN,
    output logic [2:0] F
);

    real vref;
    real threshold_offset [0:2];
    longint unsigned state;
    real first;

    initial begin
        vref  = figure("vref_v");
        state = seed_state(longint'(figure("seed")), 64'd7);
        for (int i = 0; i < 3; i++) begin
            state               = next_state(state);
            first               = unit_interval(state);
            state               = next_state(state);
            threshold_offset[i] = offset_gaussian(first, unit_interval(state),
                                                  figure("comparator_offset_sigma_v"));
        end
    end

    always @(posedge LATCH or negedge EN) begin
        if (!EN) F <= 3'b000;
        else     F <= {VIN >  vref / 2.0 + threshold_offset[2],
                       VIN >  0.0        + threshold_offset[1],
                       VIN > -vref / 2.0 + threshold_offset[0]};
    end

endmodule
