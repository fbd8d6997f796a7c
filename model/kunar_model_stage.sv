// ============================================================================
// kunar_model_stage.sv   1.5-bit MDAC stage with sub-ADC
// ============================================================================

`timescale 1ns / 1ps

module kunar_model_stage
    import kunar_model_pkg::*;
#(
    parameter int STAGE = 1
) (
    input  logic       LATCH,
    input  logic       EN,
    input  real        VIN,
    output real        VOUT,
    output logic [1:0] S
);

    real vref, input_gain, dac_gain, cubic, offset, noise, swing;
    real high_offset, low_offset, high_shift, low_shift, sampling_cubic;
    longint unsigned state;
    real first, second;

    // ------------------------------------------------------------------------
    // Figures and drawn offsets
    // ------------------------------------------------------------------------

    initial begin
        vref       = figure("vref_v");
        input_gain = figure(stage_name(STAGE, "input_gain"));
        dac_gain   = figure(stage_name(STAGE, "dac_gain"));
        cubic      = figure(stage_name(STAGE, "cubic_per_v2"));
        offset     = figure(stage_name(STAGE, "offset_v"));
        noise      = figure(stage_name(STAGE, "noise_v"));
        swing      = figure(stage_name(STAGE, "swing_v"));

        // each comparator's own offset, then the threshold shift that
        // exercises the redundancy
        state       = seed_state(longint'(figure("seed")), 64'(STAGE));
        state       = next_state(state);
        first       = unit_interval(state);
        state       = next_state(state);
        high_offset = offset_gaussian(first, unit_interval(state), figure("comparator_offset_sigma_v"));
        state       = next_state(state);
        first       = unit_interval(state);
        state       = next_state(state);
        low_offset  = offset_gaussian(first, unit_interval(state), figure("comparator_offset_sigma_v"));
        state       = next_state(state);
        high_shift  = offset_within(unit_interval(state), figure("threshold_shift_v"));
        state       = next_state(state);
        low_shift   = offset_within(unit_interval(state), figure("threshold_shift_v"));

        // Vs = Vin + a3 Vin^3 puts a third harmonic of hd3 dBc at amplitude A
        sampling_cubic = 0.0;
        if (STAGE == 1)
            sampling_cubic = -4.0 * 10.0 ** (figure("stage1_sampling_hd3_dbc") / 20.0)
                             / figure("stage1_sampling_hd3_amplitude_v") ** 2;
    end

    // ------------------------------------------------------------------------
    // Decision and residue at the end of the sampling phase
    // ------------------------------------------------------------------------

    real sampled, residue;
    logic high, low;
    int digit;

    always @(posedge LATCH or negedge EN) begin
        if (!EN) begin
            S    <= 2'b00;
            VOUT <= 0.0;
        end else begin
            // noise draws
            state   = next_state(state);
            first   = unit_interval(state);
            state   = next_state(state);
            second  = unit_interval(state);
            sampled = VIN + sampling_cubic * VIN ** 3;
            high    = sampled > vref / 4.0 + high_shift + high_offset;
            low     = sampled > -vref / 4.0 + low_shift + low_offset;
            digit   = int'(high) + int'(low) - 1;
            residue = 2.0 * sampled - digit * vref;
            S    <= {high, low};
            VOUT <= saturate(input_gain * sampled - dac_gain * digit * vref
                             + cubic * residue ** 3 + offset + noise * gaussian(first, second), swing);
        end
    end

endmodule
