// behavioural DCO, divider and TDC for the logic testbenches

`timescale 1ns/1ps

module logic_plant (
    input  logic        clk,
    input  logic [4:0]  coarse,
    input  logic [8:0]  fine,
    input  logic [1:0]  dither,
    input  logic        swap,
    input  logic        running,
    output logic [24:0] tdc_q,
    output logic [7:0]  div_state
);

    localparam real TARGET_HZ = 5.0e9;
    localparam real UPDATE_NS = 12.8;
    localparam real COUNT_PS  = 400.0;

    // Band table at fine mid-scale, fine LSB and TDC step
    real band_hz [32];
    real fine_hz = 250.0e3;
    real step_ps = 8.0;

    // Divider phase at the reference edge, in 2.5 GHz counts
    // The lock point is count 8, where the TDC reads zero and the state
    // sampled half a count later is index 8.
    real phase = 8.0;
    real offset;
    real error_steps;
    int  index;
    int  ones;

    task automatic set_bands(input real bottom_hz, input real spacing_hz);
        for (int code = 0; code < 32; code++)
            band_hz[code] = bottom_hz + spacing_hz * code;
    endtask

    function automatic logic [7:0] johnson(input int place);
        return place < 8 ? ~(8'hff << place) : 8'hff << (place - 8);
    endfunction

    function automatic real frequency();
        return band_hz[coarse] + fine_hz * (real'(fine) - 256.0);
    endfunction

    // Convert once an update, between the clock edges
    // The word and the state are read at the next rising edge, and the
    // start edge is delayed by the dither in quarter steps. A swapped
    // conversion reads the negated phase error, still less the dither.
    always @(negedge clk) begin
        if (running)
            phase = phase + (frequency() - TARGET_HZ) * UPDATE_NS * 1.0e-9 / 2.0;
        phase = phase - 16.0 * $floor(phase / 16.0);
        index = int'($floor(phase + 0.5)) % 16;
        offset = phase - 8.0;
        error_steps = (swap ? offset : -offset) * COUNT_PS / step_ps - real'(dither) / 4.0;
        ones = int'($floor(error_steps)) + 13;
        if (ones < 0)
            ones = 0;
        if (ones > 25)
            ones = 25;
        tdc_q = ~(25'h1ff_ffff << ones);
        div_state = johnson(index);
    end

endmodule
