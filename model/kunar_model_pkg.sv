// ============================================================================
// kunar_model_pkg.sv   figures, seeded noise and saturation of the model
// ============================================================================

`timescale 1ns / 1ps

package kunar_model_pkg;

    // ------------------------------------------------------------------------
    // Figures from plusargs
    // ------------------------------------------------------------------------

    function automatic real figure(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "figure %s missing", name);
        return value;
    endfunction

    function automatic string stage_name(input int stage, input string quantity);
        return $sformatf("stage%0d_%s", stage, quantity);
    endfunction

    // ------------------------------------------------------------------------
    // Seeded generator: splitmix64 seeding, xorshift64* stream
    // ------------------------------------------------------------------------

    function automatic longint unsigned seed_state(input longint unsigned seed,
                                                   input longint unsigned stream);
        longint unsigned z;
        z = seed * 64'd1000003 + stream + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (z == 0) ? 64'h1 : z;
    endfunction

    function automatic longint unsigned next_state(input longint unsigned state);
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        return state ^ (state >> 27);
    endfunction

    function automatic real unit_interval(input longint unsigned state);
        return real'((state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
    endfunction

    // Use uniform only on a state that one process owns. Verilator 5 can make
    // a state passed as inout from two processes a local that restarts from
    // zero at every call, so the model steps its states with next_state in
    // plain assignments (doc/failures/model-noise-localized.rst).
    function automatic real uniform(inout longint unsigned state);
        state = next_state(state);
        return unit_interval(state);
    endfunction

    // Box-Muller from two uniform draws; 1 - first keeps the logarithm away from zero
    function automatic real gaussian(input real first, input real second);
        return $sqrt(-2.0 * $ln(1.0 - first)) * $cos(2.0 * 3.14159265358979323846 * second);
    endfunction

    function automatic real offset_within(input real draw, input real bound);
        return bound * (2.0 * draw - 1.0);
    endfunction

    // Gaussian comparator offset of the given sigma from two uniform draws
    function automatic real offset_gaussian(input real first, input real second, input real sigma);
        return sigma * gaussian(first, second);
    endfunction

    // ------------------------------------------------------------------------
    // OTA swing
    // ------------------------------------------------------------------------

    function automatic real saturate(input real value, input real swing);
        if (value > swing)  return swing;
        if (value < -swing) return -swing;
        return value;
    endfunction

endpackage
