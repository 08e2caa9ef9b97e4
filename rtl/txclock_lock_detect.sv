// lock and loss-of-lock detector

module txclock_lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              enable,
    input  logic              update,
    input  logic              in_zero_count,
    input  logic signed [6:0] tdc_quarters,
    input  logic              saturated,
    input  logic signed [4:0] pull,
    input  logic        [7:0] window,
    input  logic        [5:0] threshold,
    output logic              lock,
    output logic              lol,
    output logic              lost
);

    localparam int SATURATED_LIMIT = 8;

    logic [7:0] settled;
    logic [2:0] saturated_run;
    logic [6:0] error_size;
    logic       small_error;
    logic       slipped;

    assign error_size  = tdc_quarters[6] ? 7'(-tdc_quarters) : 7'(tdc_quarters);
    assign small_error = in_zero_count && error_size <= 7'(threshold);
    assign slipped     = pull >= 5'sd2 || pull <= -5'sd2;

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
