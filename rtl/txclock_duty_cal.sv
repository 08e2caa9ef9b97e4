// duty-cycle calibration

module txclock_duty_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    input  logic       write,
    input  logic [5:0] write_code,
    output logic [5:0] code,
    output logic       swap,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [5:0] first_result
);

    // Detector settling a bit, in updates
    localparam int SETTLE = 8;

    localparam logic [5:0] ZERO = 6'd32;
    localparam logic [5:0] TOP  = 6'd63;

    logic [2:0] place;
    logic [5:0] result;
    logic [5:0] kept;
    logic [3:0] settle_count;
    logic [5:0] held_code;
    logic [6:0] pair_sum;
    logic       pinned;

    // Keep the trial bit while the comparator reads the duty as low
    // A higher code widens clk_out_p high, and the comparator reads high
    // when the duty is high. With swap high its inputs are exchanged, so its
    // decision inverts. Each search then stops at the duty plus or minus the
    // offset.
    assign kept     = decision ^ swap ? result : code;
    assign pair_sum = 7'(first_result) + 7'(kept) + 7'd1;
    assign pinned   = first_result == 0 || first_result == TOP || kept == 0 || kept == TOP;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code         <= ZERO;
            swap         <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            first_result <= '0;
            place        <= '0;
            result       <= '0;
            settle_count <= '0;
            held_code    <= ZERO;
        end else begin
            done <= 1'b0;

            // Start both searches, or take a code from the register
            if (!busy) begin
                if (start && !done) begin
                    busy         <= 1'b1;
                    fail         <= 1'b0;
                    swap         <= 1'b0;
                    place        <= 3'd5;
                    result       <= '0;
                    code         <= ZERO;
                    settle_count <= '0;
                    held_code    <= code;
                end else if (write) begin
                    code <= write_code;
                end

            // Restore the code when the start falls during a search
            end else if (!start) begin
                busy <= 1'b0;
                swap <= 1'b0;
                code <= held_code;

            end else if (settle_count != 4'(SETTLE)) begin
                settle_count <= settle_count + 4'd1;

            // Decide one bit
            end else begin
                settle_count <= '0;
                if (place != 0) begin
                    place  <= place - 3'd1;
                    result <= kept;
                    code   <= kept | (6'd1 << (place - 3'd1));
                end else if (!swap) begin
                    first_result <= kept;
                    swap         <= 1'b1;
                    place        <= 3'd5;
                    result       <= '0;
                    code         <= ZERO;
                end else begin
                    // A pinned search leaves zero trim
                    busy <= 1'b0;
                    swap <= 1'b0;
                    done <= 1'b1;
                    fail <= pinned;
                    code <= pinned ? ZERO : pair_sum[6:1];
                end
            end
        end
    end

endmodule
