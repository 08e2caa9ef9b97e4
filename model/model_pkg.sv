// loop model parameters and noise

package model_pkg;

    import "DPI-C" function real model_param(input string name, input int index);

    localparam real F_REF    = 156.25e6;
    localparam real T_REF    = 1.0 / F_REF;
    localparam real T_UPDATE = 2.0 * T_REF;
    localparam real F_TARGET = 32.0 * F_REF;
    localparam real TWO_PI   = 6.283185307179586;

    // Step a xorshift64* generator
    function automatic longint unsigned next_random(input longint unsigned state);
        longint unsigned x = state;
        x ^= x >> 12;
        x ^= x << 25;
        x ^= x >> 27;
        return x;
    endfunction

    function automatic real uniform_of(input longint unsigned state);
        longint unsigned scrambled = state * 64'h2545F4914F6CDD1D;
        return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Seed a generator so that seed 0 still gives a nonzero state
    function automatic longint unsigned seed_random(input longint unsigned seed);
        return next_random(seed * 64'h9E3779B97F4A7C15 + 64'hD1B54A32D192ED03);
    endfunction

    function automatic int johnson_index(input logic [7:0] state);
        int ones = $countones(state);
        return state[7] ? (16 - ones) % 16 : ones;
    endfunction

    function automatic logic [7:0] johnson_state(input int index);
        if (index <= 8)
            return 8'((9'd1 << index) - 9'd1);
        return 8'(8'hFF << (index - 8));
    endfunction

    // Wrap a real into [-half, half)
    function automatic real wrap(input real value, input real period);
        real shifted = value + period / 2.0;
        return shifted - period * $floor(shifted / period) - period / 2.0;
    endfunction

endpackage
