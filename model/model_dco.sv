// DCO phase accumulator

module model_dco (
    input  logic       clk78,
    input  int         update,
    input  logic       enable,
    input  logic [4:0] coarse,
    input  logic [8:0] fine,
    input  real        drift,
    input  real        shift_s,
    input  logic       modulate,
    output real        frequency,
    output logic       oscillating,
    output real        phase_update,
    output real        phase_conversion,
    output real        phase_retime,
    output real        phase_nominal,
    output real        modulation_s
);
    import model_pkg::*;

    localparam int FINE_MID = 256;

    real             bands [32];
    real             drift_bands [32];
    real             fine_gains [9];
    real             band_shift;
    real             start_delay;
    real             retime_delay;
    real             noise_cycles;
    real             mod_amplitude;
    real             mod_frequency;
    real             t_on;
    real             phase;
    logic            starting;
    logic            running;
    longint unsigned state;

    initial begin
        for (int k = 0; k < 32; k++) begin
            bands[k]       = model_param("band_hz", k);
            drift_bands[k] = model_param("drift_band_hz", k);
        end
        for (int k = 0; k < 9; k++)
            fine_gains[k] = model_param("fine_bit_hz", k);
        band_shift    = model_param("band_shift_hz", 0);
        start_delay   = model_param("dco_start_ns", 0) * 1e-9;
        retime_delay  = model_param("retime_delay_ps", 0) * 1e-12;
        noise_cycles  = model_param("dco_noise_ps", 0) * 1e-12 * F_TARGET;
        mod_amplitude = model_param("dco_mod_ps", 0) * 1e-12;
        mod_frequency = model_param("dco_mod_hz", 0);
        state         = seed_random(longint'(model_param("dco_seed", 0)));
        phase         = 0.0;
        t_on          = 0.0;
        starting      = 1'b0;
        running       = 1'b0;
        oscillating   = 1'b0;
        frequency     = 0.0;
        modulation_s  = 0.0;
    end

    // Sum the band, moved toward the drift table, and the fine bits
    function automatic real code_frequency(input logic [4:0] band, input logic [8:0] code);
        real f = bands[band] + drift * (drift_bands[band] - bands[band]) + band_shift;
        for (int k = 0; k < 9; k++)
            f += fine_gains[k] * (real'(code[k]) - real'(FINE_MID[k]));
        return f;
    endfunction

    // Phase at time t inside this update, in DCO cycles
    function automatic real phase_at(input real t, input real t_update);
        real t_from = (t_on > t_update) ? t_on : t_update;
        if (!(starting || running) || t <= t_from)
            return phase;
        return phase + frequency * (t - t_from);
    endfunction

    // Advance over the update that began at the last clk78 rise
    // Codes and enables change only on that rise, so the frequency is
    // constant until the next one and every phase the TDC and the retime
    // read this update can be taken here, on the clk78 fall.
    always @(negedge clk78) begin
        real t_update;
        real t_next;
        real t_conversion;
        real injected;
        real u1;
        real u2;

        t_update     = real'(update) * T_UPDATE;
        t_next       = t_update + T_UPDATE;
        t_conversion = t_update + 0.75 * T_UPDATE;

        if (!enable) begin
            starting = 1'b0;
            running  = 1'b0;
        end else if (!starting && !running) begin
            starting = 1'b1;
            t_on     = t_update + start_delay;
        end
        if (starting && t_on <= t_update) begin
            starting = 1'b0;
            running  = 1'b1;
        end

        oscillating = running || (starting && t_on <= t_conversion);
        frequency   = code_frequency(coarse, fine);
        assert (frequency > 0.0) else $error("DCO frequency %g Hz at coarse %0d fine %0d", frequency, coarse, fine);

        // Shift the phase by the injected modulation, as a delay
        modulation_s = modulate ? mod_amplitude * $sin(TWO_PI * mod_frequency * t_conversion)
                                : 0.0;
        injected = modulation_s * F_TARGET;

        phase_update     = phase;
        phase_conversion = phase_at(t_conversion + shift_s, t_update) - injected;
        phase_retime     = phase_at(t_conversion + shift_s + retime_delay, t_update) - injected;
        phase_nominal    = phase_at(t_conversion, t_update) - injected;

        // Add the white frequency noise as a random walk of the phase
        state = next_random(state);
        u1 = uniform_of(state);
        state = next_random(state);
        u2 = uniform_of(state);
        phase = phase_at(t_next, t_update);
        if (running || (starting && t_on < t_next)) begin
            phase += noise_cycles * $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
        end
    end

endmodule
