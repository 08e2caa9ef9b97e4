// PI loop filter with sigma-delta

module txclock_loop_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic       [8:0]  load_code,
    input  logic              update,
    input  logic              in_zero_count,
    input  logic signed [6:0] tdc_quarters,
    input  logic signed [4:0] pull,
    input  logic       [7:0]  count_gain,
    input  logic       [3:0]  alpha_quarters,
    input  logic       [3:0]  beta_shift,
    output logic       [8:0]  fine,
    output logic       [18:0] integrator
);

    // Fixed point: 9 integer and 10 fractional bits of a fine LSB
    // Errors are in quarter steps, so the dither adds in without rounding.
    // alpha/4 LSB a step is alpha * error * 2^6 and 2^-shift LSB a step is
    // error * 2^(8 - shift), both in 2^-10 LSB. Shifts above 8 round the
    // integral step toward minus infinity. The proportional term of the
    // count path is formed in whole steps, because it never carries the
    // dither.
    localparam int ERROR_OFFSET = 25;

    logic signed [15:0] count_error;
    logic signed [15:0] error;
    logic signed [25:0] integral_step;
    logic signed [25:0] held_step;
    logic        [18:0] held_integrator;
    logic signed [25:0] integrator_sum;
    logic        [9:0]  modulator;

    logic        [11:0] alpha_gain;
    logic signed [25:0] offset_term;
    logic signed [25:0] modulator_base;
    logic signed [25:0] count_offset;
    logic signed [25:0] tdc_sum;
    logic signed [25:0] count_sum;
    logic        [8:0]  tdc_fine;
    logic        [9:0]  tdc_modulator;
    logic        [8:0]  count_fine;
    logic        [9:0]  count_modulator;

    // Form the composite error
    // Outside the zero count the error is 12.5 steps plus the count gain
    // for every count of pull, with the sign of the pull.
    assign count_error = 16'(signed'({1'b0, count_gain})) * 16'(pull) * 16'sd4
                       + (pull[4] ? -16'(2 * ERROR_OFFSET) : 16'(2 * ERROR_OFFSET));
    assign error       = in_zero_count ? 16'(tdc_quarters) : count_error;

    // Hold the integral step for one clock
    // The integrator is the held value plus the held step, so the step is
    // added from registers while the next error is formed.
    assign integral_step  = (26'(error) <<< 8) >>> beta_shift;
    assign integrator_sum = signed'({7'b0, held_integrator}) + held_step;

    assign integrator = integrator_sum[25]       ? '0 :
                        |integrator_sum[24:19] ? '1 : integrator_sum[18:0];

    // Add the proportional term for both detectors
    // Both sums are formed and the detector is chosen last. alpha times
    // the count gain and the offset come from registers, so only one
    // product waits for the pull.
    assign alpha_gain     = 12'(alpha_quarters) * 12'(count_gain);
    assign offset_term    = 26'(ERROR_OFFSET * 128) * signed'({1'b0, alpha_quarters});
    assign modulator_base = signed'({7'b0, integrator}) + signed'({16'b0, modulator});
    assign count_offset   = pull[4] ? -offset_term : offset_term;

    assign tdc_sum   = modulator_base + signed'({1'b0, alpha_quarters, 6'b0}) * tdc_quarters;
    assign count_sum = modulator_base + count_offset + signed'({1'b0, alpha_gain, 8'b0}) * pull;

    // Clamp the code and quantise the fraction
    // The sum holds y plus the modulator state, so its integer part is the
    // code with the sigma-delta carry. The state is kept at either end.
    function automatic logic [18:0] quantise(input logic signed [25:0] sum,
                                             input logic [9:0] state);
        if (sum[25])
            return {9'd0, state};
        else if (|sum[24:19])
            return {9'd511, state};
        else
            return sum[18:0];
    endfunction

    assign {tdc_fine, tdc_modulator}     = quantise(tdc_sum, modulator);
    assign {count_fine, count_modulator} = quantise(count_sum, modulator);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_integrator <= '0;
            held_step       <= '0;
            modulator       <= '0;
            fine            <= 9'd256;
        end else if (load) begin
            held_integrator <= {load_code, 10'b0};
            held_step       <= '0;
            modulator       <= '0;
            fine            <= load_code;
        end else if (update) begin
            held_integrator <= integrator;
            held_step       <= integral_step;
            if (in_zero_count)
                {fine, modulator} <= {tdc_fine, tdc_modulator};
            else
                {fine, modulator} <= {count_fine, count_modulator};
        end
    end

endmodule
