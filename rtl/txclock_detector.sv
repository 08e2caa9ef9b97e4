// composite phase detector

module txclock_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               update,
    input  logic        [24:0] tdc_word,
    input  logic        [7:0]  johnson_state,
    output logic signed [5:0]  tdc_error,
    output logic               in_zero_count,
    output logic signed [4:0]  pull,
    output logic signed [7:0]  phase_next,
    output logic        [3:0]  state_index
);

    // Fold one reference cycle back from this many counts
    localparam int FOLD_LIMIT = 104;

    logic        [3:0]  last_index;
    logic signed [7:0]  phase;
    logic signed [7:0]  phase_base;
    logic        [4:0]  tdc_ones;
    logic        [3:0]  state_ones;
    logic        [3:0]  index;
    logic        [3:0]  index_offset;
    logic        [3:0]  pull_step;
    logic signed [7:0]  pull_base;
    logic signed [7:0]  pull_raw;
    logic               pull_fits;

    // Count ones so that a bubble moves the code by one step at most
    assign tdc_ones  = 5'($countones(tdc_word));
    assign tdc_error = 6'(signed'({1'b0, tdc_ones, 1'b0}) - 7'sd25);

    // Decode the Johnson state
    // The top bit picks the half and the count of ones the place in it, so
    // an illegal state maps to the legal index in that half with the same
    // count of ones.
    assign state_ones  = 4'($countones(johnson_state));
    assign index       = johnson_state[7] ? 4'd0 - state_ones : state_ones;
    assign state_index = index;

    // Unwrap the advance since the last update
    // The advance wraps into -8..7, so it is the step (index + 8 - last)
    // mod 16, less 8. Every term but the index comes from registers.
    assign index_offset = 4'd8 - last_index;
    assign pull_step    = index_offset + index;

    // Fold by a whole reference cycle (16 counts) near the limit.
    // This is a cycle slip: it keeps the sign of the pull and keeps the
    // phase congruent with the sampled index. It is decided on the stored
    // phase so that it adds no delay after the advance.
    always_comb begin
        if (phase >= 8'(FOLD_LIMIT))
            phase_base = phase - 8'sd16;
        else if (phase <= -8'(FOLD_LIMIT))
            phase_base = phase + 8'sd16;
        else
            phase_base = phase;
    end

    // Take the pull from its registered base less the step
    assign pull_base  = 8'sd8 - phase_base;
    assign pull_raw   = pull_base - signed'({4'b0, pull_step});
    assign phase_next = -pull_raw;

    // Count the pull toward the zero count
    // It saturates at the 5-bit range (-16 to 15 counts). At the default
    // gains that pull already moves the fine code by more than its range.
    assign pull_fits     = pull_raw[7:4] == '0 || pull_raw[7:4] == '1;
    assign pull          = pull_fits ? pull_raw[4:0] : {pull_raw[7], {4{!pull_raw[7]}}};
    assign in_zero_count = pull_raw == 0;

    // Track the divider phase
    // Out of the loop the phase restarts from the lock point, so that the
    // first update takes the sampled index as the whole phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_index <= 4'd8;
            phase      <= '0;
        end else if (!enable) begin
            last_index <= 4'd8;
            phase      <= '0;
        end else if (update) begin
            last_index <= index;
            phase      <= phase_next;
        end
    end

endmodule
