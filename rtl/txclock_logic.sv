// txclock loop logic

module txclock_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [24:0] tdc_q,
    input  logic [7:0]  div_state,
    input  logic        dcc_out,
    output logic [4:0]  coarse,
    output logic [8:0]  fine,
    output logic [1:0]  dither,
    output logic        tdc_swap,
    output logic [5:0]  dcc_code,
    output logic        dcc_swap,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_en,
    output logic        buf_en,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    localparam logic [4:0] COARSE_MID = 5'd16;
    localparam logic [8:0] FINE_MID   = 9'd256;

    // Integrator flag within this many LSB of either end
    localparam int FINE_MARGIN = 16;

    logic [1:0]  reset_sync;
    logic        reset_n;

    // Control register
    logic        run;
    logic        manual;
    logic        enable;
    logic        auto_relock;
    logic        dcc_start;
    logic        dither_on;
    logic        swap_on;

    logic [4:0]  coarse_reg;
    logic [8:0]  fine_reg;
    logic [3:0]  alpha_quarters;
    logic [3:0]  beta_shift;
    logic [7:0]  count_gain;
    logic [7:0]  lock_window;
    logic [5:0]  lock_threshold;

    logic [24:0] tdc_sample;
    logic [7:0]  state_sample;
    logic [1:0]  dither_sample;
    logic        swap_sample;
    logic        dcc_sample;
    logic        sample_valid;

    logic        sequence_bias;
    logic        sequence_blocks;
    logic        sequence_ready;

    logic [4:0]  band_coarse;
    logic        band_enable;
    logic        band_done;
    logic        band_fail;
    logic        relock;

    logic        loop_active;
    logic        loop_update;

    logic signed [5:0]  tdc_error;
    logic signed [6:0]  word_quarters;
    logic signed [6:0]  tdc_quarters;
    logic               tdc_saturated;
    logic               in_zero_count;
    logic signed [4:0]  pull;
    logic signed [7:0]  phase_next;
    logic        [3:0]  state_index;
    logic signed [6:0]  last_tdc_error;
    logic [18:0] integrator;
    logic        integrator_edge;

    logic        lock_lost;
    logic        duty_start;
    logic        duty_busy;
    logic        duty_done;
    logic        duty_fail;
    logic [5:0]  duty_first;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Write registers
    // The duty calibration clears its start bit when it ends. A write in
    // the same clock wins.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run            <= 1'b1;
            manual         <= 1'b0;
            enable         <= 1'b1;
            auto_relock    <= 1'b1;
            dcc_start      <= 1'b1;
            dither_on      <= 1'b1;
            swap_on        <= 1'b0;
            coarse_reg     <= COARSE_MID;
            fine_reg       <= FINE_MID;
            alpha_quarters <= 4'd3;
            beta_shift     <= 4'd8;
            count_gain     <= 8'd48;
            lock_window    <= 8'd64;
            lock_threshold <= 6'd6;
        end else begin
            if (duty_done)
                dcc_start <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    4'd0: {swap_on, dither_on, dcc_start, auto_relock, enable, manual, run} <= reg_wdata[6:0];
                    4'd2: coarse_reg <= reg_wdata[4:0];
                    4'd3: fine_reg <= reg_wdata[8:0];
                    4'd4: {count_gain, beta_shift, alpha_quarters} <= reg_wdata;
                    4'd5: {lock_threshold, lock_window} <= reg_wdata[13:0];
                    default: ;
                endcase
            end
        end
    end

    // Read registers
    always_comb begin
        case (reg_addr)
            4'd0:    reg_rdata = {9'b0, swap_on, dither_on, dcc_start, auto_relock, enable, manual, run};
            4'd1:    reg_rdata = {7'b0, sequence_ready, duty_busy, loop_active, integrator_edge,
                                  duty_fail, band_fail, cal_fail, lol, lock};
            4'd2:    reg_rdata = {11'b0, coarse};
            4'd3:    reg_rdata = {7'b0, fine};
            4'd4:    reg_rdata = {count_gain, beta_shift, alpha_quarters};
            4'd5:    reg_rdata = {2'b0, lock_threshold, lock_window};
            4'd6:    reg_rdata = {2'b0, duty_first, 1'b0, dcc_swap, dcc_code};
            4'd7:    reg_rdata = 16'(last_tdc_error);
            default: reg_rdata = '0;
        endcase
    end

    // Sample the TDC word, the retimed state and the comparator
    // The TDC converted 3.2 ns before this edge. The update computed from
    // this sample is registered at the next edge, so a code takes effect
    // 1.25 updates after its TDC sample. The dither sampled here is the
    // value that the TDC converted with, and so is the swap.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tdc_sample    <= '0;
            state_sample  <= '0;
            dither_sample <= '0;
            swap_sample   <= 1'b0;
            dcc_sample    <= 1'b0;
            sample_valid  <= 1'b0;
        end else begin
            tdc_sample    <= tdc_q;
            state_sample  <= div_state;
            dither_sample <= dither;
            swap_sample   <= tdc_swap;
            dcc_sample    <= dcc_out;
            sample_valid  <= loop_active;
        end
    end

    // Power up the blocks in turn
    txclock_sequencer sequencer (
        .clk        (clk),
        .rst_n      (reset_n),
        .enable     (enable && !manual),
        .bias_en    (sequence_bias),
        .blocks_en  (sequence_blocks),
        .ready      (sequence_ready)
    );

    // Search the coarse band
    assign band_enable = !manual && run && sequence_ready;
    assign relock      = lock_lost && auto_relock;

    txclock_band_search band_search (
        .clk         (clk),
        .rst_n       (reset_n),
        .enable      (band_enable),
        .restart     (relock),
        .state_index (state_index),
        .coarse      (band_coarse),
        .done        (band_done),
        .fail        (band_fail)
    );

    // Run the loop from the accepted band, or at once in manual mode
    assign loop_active = manual ? run : band_enable && band_done;
    assign loop_update = loop_active && sample_valid;

    txclock_detector detector (
        .clk             (clk),
        .rst_n           (reset_n),
        .enable          (loop_active),
        .update          (loop_update),
        .tdc_word        (tdc_sample),
        .johnson_state   (state_sample),
        .tdc_error       (tdc_error),
        .in_zero_count   (in_zero_count),
        .pull            (pull),
        .phase_next      (phase_next),
        .state_index     (state_index)
    );

    // Add the dither back in quarter steps
    // The dither delays the start edge, so the word reads low by the
    // dither and the sum is the phase error. A swapped conversion delays
    // the divider edge instead and reads the negated error, so its sum is
    // negated too. The TDC's own offset then enters with opposite signs on
    // alternate updates and averages out of the loop.
    assign word_quarters = {tdc_error, 1'b0} + {5'b0, dither_sample};
    assign tdc_quarters  = swap_sample ? -word_quarters : word_quarters;
    assign tdc_saturated = tdc_error == 6'sd25 || tdc_error == -6'sd25;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            last_tdc_error <= '0;
        else if (loop_update)
            last_tdc_error <= tdc_quarters;
    end

    // Hold the preset code until the loop is released
    // The integrator is loaded from this code on every cycle before the
    // release, so it starts from the code that the DCO runs on.
    txclock_loop_filter loop_filter (
        .clk             (clk),
        .rst_n           (reset_n),
        .load            (!loop_active),
        .load_code       (manual ? fine_reg : FINE_MID),
        .update          (loop_update),
        .in_zero_count   (in_zero_count),
        .tdc_quarters    (tdc_quarters),
        .pull            (pull),
        .count_gain      (count_gain),
        .alpha_quarters  (alpha_quarters),
        .beta_shift      (beta_shift),
        .fine            (fine),
        .integrator      (integrator)
    );

    // Flag an integrator near either end
    // The band stays where it is, because a band change would break lock.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            integrator_edge <= 1'b0;
        else
            integrator_edge <= loop_active && (integrator[18:10] < 9'(FINE_MARGIN)
                                               || integrator[18:10] > 9'(511 - FINE_MARGIN));
    end

    txclock_dither start_dither (
        .clk     (clk),
        .rst_n   (reset_n),
        .enable  (dither_on),
        .dither  (dither)
    );

    // Swap the TDC inputs on every update
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            tdc_swap <= 1'b0;
        else
            tdc_swap <= swap_on && !tdc_swap;
    end

    txclock_lock_detect lock_detect (
        .clk            (clk),
        .rst_n          (reset_n),
        .clear          (!run),
        .enable         (loop_active),
        .update         (loop_update),
        .in_zero_count  (in_zero_count),
        .tdc_quarters   (tdc_quarters),
        .pair           (swap_on),
        .saturated      (tdc_saturated),
        .pull           (pull),
        .window         (lock_window),
        .threshold      (lock_threshold),
        .lock           (lock),
        .lol            (lol),
        .lost           (lock_lost)
    );

    // Trim the duty cycle once locked
    assign duty_start = dcc_start && lock;

    txclock_duty_cal duty_cal (
        .clk           (clk),
        .rst_n         (reset_n),
        .start         (duty_start),
        .decision      (dcc_sample),
        .write         (reg_we && reg_addr == 4'd6),
        .write_code    (reg_wdata[5:0]),
        .code          (dcc_code),
        .swap          (dcc_swap),
        .busy          (duty_busy),
        .done          (duty_done),
        .fail          (duty_fail),
        .first_result  (duty_first)
    );

    assign cal_fail = band_fail || duty_fail;

    // Drive the coarse code and the enables
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            coarse  <= COARSE_MID;
            bias_en <= 1'b0;
            dco_en  <= 1'b0;
            div_en  <= 1'b0;
            buf_en  <= 1'b0;
        end else begin
            coarse  <= manual ? coarse_reg : band_coarse;
            bias_en <= manual ? enable : sequence_bias;
            dco_en  <= manual ? enable : sequence_blocks;
            div_en  <= manual ? enable : sequence_blocks;
            buf_en  <= manual ? enable : sequence_blocks;
        end
    end

endmodule
