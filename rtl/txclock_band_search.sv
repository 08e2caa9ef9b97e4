// coarse band search

module txclock_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [3:0]  state_index,
    output logic [4:0]  coarse,
    output logic        done,
    output logic        fail
);

    // Skip the updates that straddle a code change, then count 32
    // The new code reaches the DCO one clock after it is set here, and the
    // sampled state lags the divider by one more update, so the third
    // advance after a change is the first clean one. Four leave a margin.
    localparam int SKIP  = 4;
    localparam int SPAN  = 32;
    localparam int LIMIT = 4;

    localparam logic [4:0] MID = 5'd16;
    localparam logic [4:0] TOP = 5'd31;

    typedef enum logic [2:0] {
        IDLE,
        TRIAL,
        BOTTOM,
        CHOOSE,
        VERIFY,
        DONE,
        FAIL
    } search_state_t;

    search_state_t      state;
    logic [5:0]         count;
    logic [3:0]         last_index;
    logic signed [9:0]  sum;
    logic signed [3:0]  advance;
    logic signed [9:0]  measured;
    logic               measuring;
    logic               measure_end;

    logic [2:0]         place;
    logic [4:0]         result;
    logic [4:0]         kept;
    logic               keep;
    logic               low_valid;
    logic               high_valid;
    logic signed [9:0]  low_error;
    logic signed [9:0]  high_error;

    logic               use_high;
    logic [4:0]         chosen;
    logic signed [9:0]  chosen_error;

    function automatic logic [9:0] magnitude(input logic signed [9:0] value);
        return value[9] ? 10'(-value) : 10'(value);
    endfunction

    function automatic logic beyond_limit(input logic signed [9:0] value);
        return magnitude(value) > 10'(LIMIT);
    endfunction

    // Unwrap the state advance
    // 32 states an update at 5.000 GHz, so the advance modulo 16 is the
    // frequency error and a positive one means the DCO is fast.
    assign advance     = signed'(state_index - last_index);
    assign measured    = sum + 10'(advance);
    assign measuring   = state == TRIAL || state == BOTTOM || state == VERIFY;
    assign measure_end = count == 6'(SKIP + SPAN - 1);

    // Keep the bit while the band is slow
    assign keep = measured < 0;
    assign kept = keep ? coarse : result;

    // Pick the side of the final bracket with the smaller error
    assign use_high     = high_valid && (!low_valid || magnitude(high_error) < magnitude(low_error));
    assign chosen       = use_high ? result + 5'd1 : result;
    assign chosen_error = use_high ? high_error : low_error;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            coarse     <= MID;
            count      <= '0;
            last_index <= '0;
            sum        <= '0;
            place      <= '0;
            result     <= '0;
            low_valid  <= 1'b0;
            high_valid <= 1'b0;
            low_error  <= '0;
            high_error <= '0;
        end else if (!enable || restart) begin
            state  <= IDLE;
            coarse <= MID;
            count  <= '0;
            sum    <= '0;
        end else begin
            // Measure the band in use
            if (measuring) begin
                last_index <= state_index;
                count      <= measure_end ? '0 : count + 6'd1;
                sum        <= measure_end || count < 6'(SKIP) ? '0 : measured;
            end

            case (state)
                IDLE: begin
                    state      <= TRIAL;
                    coarse     <= MID;
                    place      <= 3'd4;
                    result     <= '0;
                    low_valid  <= 1'b0;
                    high_valid <= 1'b0;
                end

                // Decide one bit of the binary search
                TRIAL: if (measure_end) begin
                    if (keep) begin
                        low_error <= measured;
                        low_valid <= 1'b1;
                    end else begin
                        high_error <= measured;
                        high_valid <= 1'b1;
                    end
                    result <= kept;
                    if (place != 0) begin
                        place  <= place - 3'd1;
                        coarse <= kept | (5'd1 << (place - 3'd1));
                    end else if (kept == 0) begin
                        state  <= BOTTOM;
                        coarse <= '0;
                    end else begin
                        state <= CHOOSE;
                    end
                end

                // Measure code 0, which the search never tries
                BOTTOM: if (measure_end) begin
                    low_error <= measured;
                    low_valid <= 1'b1;
                    state     <= CHOOSE;
                end

                // A search that ends at either end beyond the limit fails
                // at once. Any other band is measured again first.
                CHOOSE: begin
                    coarse <= chosen;
                    if (beyond_limit(chosen_error) && (chosen == 0 || chosen == TOP))
                        state <= FAIL;
                    else
                        state <= VERIFY;
                end

                VERIFY: if (measure_end) begin
                    if (beyond_limit(measured))
                        state <= FAIL;
                    else
                        state <= DONE;
                end

                default: ;
            endcase
        end
    end

    assign done = state == DONE;
    assign fail = state == FAIL;

endmodule
