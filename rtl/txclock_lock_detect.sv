// lock and loss-of-lock detector

module txclock_lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              enable,
    input  logic              update,
    input  logic              in_zero_count,
    input  logic signed [6:0] tdc_quarters,
    input  logic              pair,
    input  logic              saturated,
    input  logic signed [4:0] pull,
    input  logic        [7:0] window,
    input  logic        [5:0] threshold,
    output logic              lock,
    output logic              lol,
    output logic              lost
);

    localparam int SATURATED_LIMIT = 8;

    logic [7:0]        settled;
    logic [2:0]        saturated_run;
    logic signed [6:0] last_quarters;
    logic              last_in_zero;
    logic signed [7:0] error_sum;
    logic [7:0]        error_size;
    logic [6:0]        word_size;
    logic [6:0]        last_size;
    logic              small_words;
    logic              small_error;
    logic              slipped;

    // Judge the mean of two successive errors while the TDC swap runs
    // A TDC offset reads with alternate signs then, so single words can sit
    // past the threshold in a loop that has settled on zero. The first
    // error in the zero count, and every error without the swap, is judged
    // alone (the sum is then twice that error).
    assign error_sum   = pair && last_in_zero ? 8'(tdc_quarters) + 8'(last_quarters) : 8'(tdc_quarters) <<< 1;
    assign error_size  = error_sum[7] ? 8'(-error_sum) : 8'(error_sum);

    // Hold each word of a pair within twice the threshold
    // A swap that never reaches the TDC leaves words of alternate sign whose
    // mean is near zero at any phase, so the mean alone would lock an open
    // loop. Twice the threshold leaves room for a TDC offset of one threshold.
    assign word_size   = tdc_quarters[6] ? 7'(-tdc_quarters) : 7'(tdc_quarters);
    assign last_size   = last_quarters[6] ? 7'(-last_quarters) : 7'(last_quarters);
    assign small_words = word_size <= {threshold, 1'b0}
                         && (!(pair && last_in_zero) || last_size <= {threshold, 1'b0});
    assign small_error = in_zero_count && small_words && error_size <= {1'b0, threshold, 1'b0};
    assign slipped     = pull >= 5'sd2 || pull <= -5'sd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_quarters <= '0;
            last_in_zero  <= 1'b0;
        end else if (!enable) begin
            last_quarters <= '0;
            last_in_zero  <= 1'b0;
        end else if (update) begin
            last_quarters <= tdc_quarters;
            last_in_zero  <= in_zero_count;
        end
    end

    // Count settled updates before lock, slips and saturated words after
    // A saturated word before lock is a pull of the right sign, so lol is
    // armed only by lock. lol holds until the next lock or a clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock          <= 1'b0;
            lol           <= 1'b0;
            lost          <= 1'b0;
            settled       <= '0;
            saturated_run <= '0;
        end else begin
            lost <= 1'b0;
            if (clear) begin
                lock          <= 1'b0;
                lol           <= 1'b0;
                settled       <= '0;
                saturated_run <= '0;
            end else if (!enable) begin
                lock          <= 1'b0;
                settled       <= '0;
                saturated_run <= '0;
            end else if (update && !lock) begin
                if (!small_error) begin
                    settled <= '0;
                end else if (9'(settled) + 9'd1 >= 9'(window)) begin
                    lock    <= 1'b1;
                    lol     <= 1'b0;
                    settled <= '0;
                end else begin
                    settled <= settled + 8'd1;
                end
            end else if (update) begin
                if (slipped || (saturated && saturated_run == 3'(SATURATED_LIMIT - 1))) begin
                    lock          <= 1'b0;
                    lol           <= 1'b1;
                    lost          <= 1'b1;
                    saturated_run <= '0;
                end else begin
                    saturated_run <= saturated ? saturated_run + 3'd1 : '0;
                end
            end
        end
    end

endmodule
