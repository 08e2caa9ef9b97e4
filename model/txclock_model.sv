// txclock loop model

module txclock_model (
    input  logic        ref_clk,
    input  logic        clk78,
    input  logic        rst_n,
    input  int          update,
    input  logic        modulate,
    input  real         ref_step_s,
    input  real         drift,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [4:0]  coarse,
    output logic [8:0]  fine,
    output logic [1:0]  dither,
    output logic        tdc_swap,
    output logic [5:0]  dcc_code,
    output logic        dcc_swap,
    output logic [3:0]  enables,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [24:0] tdc_q,
    output logic [7:0]  div_state,
    output logic        div_free_running,
    output real         ref_modulation_s,
    output real         dco_modulation_s,
    output real         output_s,
    output real         skew_s,
    output real         frequency,
    output real         duty_pct
);
    import model_pkg::*;

    logic bias_en;
    logic dco_en;
    logic div_en;
    logic buf_en;
    logic dcc_out;
    logic oscillating;
    real  shift_s;
    real  phase_update;
    real  phase_conversion;
    real  phase_retime;
    real  phase_nominal;
    real  dithered_s;

    assign enables = {bias_en, dco_en, div_en, buf_en};

    model_reference reference (
        .ref_clk      (ref_clk),
        .clk78        (clk78),
        .update       (update),
        .modulate     (modulate),
        .step_s       (ref_step_s),
        .shift_s      (shift_s),
        .modulation_s (ref_modulation_s)
    );

    model_dco dco (
        .clk78            (clk78),
        .update           (update),
        .enable           (dco_en && bias_en),
        .coarse           (coarse),
        .fine             (fine),
        .drift            (drift),
        .shift_s          (shift_s),
        .modulate         (modulate),
        .frequency        (frequency),
        .oscillating      (oscillating),
        .phase_update     (phase_update),
        .phase_conversion (phase_conversion),
        .phase_retime     (phase_retime),
        .phase_nominal    (phase_nominal),
        .modulation_s     (dco_modulation_s)
    );

    model_divider divider (
        .ref_clk          (ref_clk),
        .clk78            (clk78),
        .update           (update),
        .enable           (div_en && bias_en),
        .oscillating      (oscillating),
        .frequency        (frequency),
        .phase_update     (phase_update),
        .phase_conversion (phase_conversion),
        .phase_retime     (phase_retime),
        .phase_nominal    (phase_nominal),
        .skew_s           (skew_s),
        .output_s         (output_s),
        .state            (div_state),
        .free_running     (div_free_running)
    );

    model_tdc tdc (
        .ref_clk    (ref_clk),
        .clk78      (clk78),
        .skew_s     (skew_s),
        .dither     (dither),
        .swap       (tdc_swap),
        .q          (tdc_q),
        .dithered_s (dithered_s)
    );

    model_duty duty (
        .ref_clk  (ref_clk),
        .clk78    (clk78),
        .enable   (buf_en && bias_en),
        .code     (dcc_code),
        .swap     (dcc_swap),
        .decision (dcc_out),
        .duty_pct (duty_pct)
    );

    txclock_logic logic_block (
        .clk       (clk78),
        .rst_n     (rst_n),
        .tdc_q     (tdc_q),
        .div_state (div_state),
        .dcc_out   (dcc_out),
        .coarse    (coarse),
        .fine      (fine),
        .dither    (dither),
        .tdc_swap  (tdc_swap),
        .dcc_code  (dcc_code),
        .dcc_swap  (dcc_swap),
        .bias_en   (bias_en),
        .dco_en    (dco_en),
        .div_en    (div_en),
        .buf_en    (buf_en),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    // Preset the integrator of a start in lock
    // The logic loads it from the fine register on the clk78 rise that
    // starts the loop, as in the co-simulation wrapper, so the preset is
    // forced on the next clk78 fall and held until the fall before the
    // first update.
    int  lock_update;
    real lock_integrator;

    initial begin
        lock_update     = int'(model_param("lock_update", 0));
        lock_integrator = model_param("lock_integrator", 0);
    end

    always @(negedge clk78) begin
        if (lock_update >= 0 && update == lock_update)
            force logic_block.loop_filter.held_integrator = 19'($rtoi(lock_integrator * 1024.0 + 0.5));
        else if (lock_update >= 0 && update == lock_update + 1)
            release logic_block.loop_filter.held_integrator;
    end

    // Align the dither and the swap with a transistor run
    // lock_prbs is the PRBS state just before the clk78 rise of lock_update,
    // and lock_swap_first is the swap of that update's conversion. Both are
    // forced on the clk78 fall before and released on the converting
    // reference edge, so the registers step from the forced values on that
    // rise. lock_dither_first is the dither of that conversion, held over the
    // rise, because a run can start its dither one update late.
    int lock_prbs;
    int lock_swap_first;
    int lock_dither_first;

    initial begin
        lock_prbs         = int'(model_param("lock_prbs", 0));
        lock_swap_first   = int'(model_param("lock_swap_first", 0));
        lock_dither_first = int'(model_param("lock_dither_first", 0));
    end

    always @(negedge clk78) begin
        if (lock_update > 0 && update == lock_update - 1) begin
            if (lock_prbs >= 0)
                force logic_block.start_dither.prbs = 15'(lock_prbs);
            if (lock_swap_first >= 0)
                force logic_block.tdc_swap = !lock_swap_first[0];
            if (lock_dither_first >= 0)
                force logic_block.start_dither.dither = 2'(lock_dither_first);
        end else if (lock_update > 0 && update == lock_update && lock_dither_first >= 0) begin
            release logic_block.start_dither.dither;
        end
    end

    always @(posedge ref_clk) begin
        if (!clk78 && lock_update > 0 && update == lock_update - 1) begin
            if (lock_prbs >= 0)
                release logic_block.start_dither.prbs;
            if (lock_swap_first >= 0)
                release logic_block.tdc_swap;
        end
    end

    // Checks on every update after reset
    logic       locked_once = 1'b0;
    logic       was_locked = 1'b0;
    logic [4:0] locked_coarse = '0;
    int         released = 0;

    always @(negedge clk78) begin
        released = rst_n ? released + 1 : 0;
        if (released > 4) begin
            // A duty calibration that fails after lock leaves lock high
            assert (!(lock && logic_block.band_fail))
                else $error("lock with a failed band search at update %0d", update);
            assert (locked_once || !lol) else $error("lol before the first lock at update %0d", update);
            if (lock) begin
                // An integrator run into an end holds the code there until lol
                assert ((fine != 9'd0 && fine != 9'd511) || logic_block.integrator_edge)
                    else $error("fine code %0d at an end in lock, no integrator flag, at update %0d", fine, update);
                assert (!was_locked || coarse == locked_coarse)
                    else $error("band moved from %0d to %0d in lock at update %0d", locked_coarse, coarse, update);
            end
        end
        if (lock) begin
            locked_once   = 1'b1;
            locked_coarse = coarse;
        end
        was_locked = lock;
    end

    always @(posedge clk78) begin
        assert ((tdc_q & (tdc_q + 25'd1)) == '0)
            else $error("TDC word %b is no thermometer", tdc_q);
        assert (johnson_state(johnson_index(div_state)) == div_state)
            else $error("retimed state %b is no Johnson state", div_state);
    end

endmodule
