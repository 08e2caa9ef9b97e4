// reference edge timing

module model_reference (
    input  logic ref_clk,
    input  logic clk78,
    input  int   update,
    input  logic modulate,
    input  real  step_s,
    output real  shift_s,
    output real  modulation_s
);
    import model_pkg::*;

    real             noise_rms;
    real             amplitude;
    real             frequency;
    longint unsigned state;

    initial begin
        noise_rms    = model_param("ref_noise_ps", 0) * 1e-12;
        amplitude    = model_param("ref_mod_ps", 0) * 1e-12;
        frequency    = model_param("ref_mod_hz", 0);
        state        = seed_random(longint'(model_param("ref_seed", 0)));
        shift_s      = 0.0;
        modulation_s = 0.0;
    end

    // Place the converting edge of this update
    // It is computed on the reference edge half an update earlier, at which
    // clk78 is high and the TDC does not convert.
    always @(posedge ref_clk) begin
        if (clk78) begin
            real t_nominal;
            real u1;
            real u2;
            real gaussian;

            t_nominal = (real'(update) + 0.75) * T_UPDATE;
            modulation_s = modulate ? amplitude * $sin(TWO_PI * frequency * t_nominal)
                                    : 0.0;

            state = next_random(state);
            u1 = uniform_of(state);
            state = next_random(state);
            u2 = uniform_of(state);
            gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);

            shift_s = modulation_s + step_s + noise_rms * gaussian;
        end
    end

endmodule
