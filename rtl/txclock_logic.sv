// txclock loop logic

module txclock_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [24:0] tdc_q,
    input  logic [7:0]  div_state,
    input  logic        dcc_out,
    output logic [4:0]  coarse,
    output logic [8:0]  fine,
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

    logic [1:0]  reset_sync;
    logic        reset_n;

    logic        run;
    logic        manual;
    logic        enable;
    logic [4:0]  coarse_reg;
    logic [8:0]  fine_reg;
    logic [3:0]  alpha_quarters;
    logic [3:0]  beta_shift;
    logic [7:0]  count_gain;

    logic [24:0] tdc_sample;
    logic [7:0]  state_sample;
    logic        sample_valid;

    logic signed [5:0]  tdc_error;
    logic               in_zero_count;
    logic signed [4:0]  pull;
    logic signed [7:0]  phase_next;
    logic signed [5:0]  last_tdc_error;
    logic [18:0] integrator;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Write registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run            <= 1'b0;
            manual         <= 1'b0;
            enable         <= 1'b1;
            coarse_reg     <= COARSE_MID;
            fine_reg       <= FINE_MID;
            alpha_quarters <= 4'd3;
            beta_shift     <= 4'd8;
            count_gain     <= 8'd48;
        end else if (reg_we) begin
            case (reg_addr)
                4'd0: {enable, manual, run} <= reg_wdata[2:0];
                4'd2: coarse_reg <= reg_wdata[4:0];
                4'd3: fine_reg <= reg_wdata[8:0];
                4'd4: {count_gain, beta_shift, alpha_quarters} <= reg_wdata;
                default: ;
            endcase
        end
    end

    // Read registers
    always_comb begin
        case (reg_addr)
            4'd0:    reg_rdata = {13'b0, enable, manual, run};
            4'd1:    reg_rdata = {13'b0, cal_fail, lol, lock};
            4'd2:    reg_rdata = {11'b0, coarse_reg};
            4'd3:    reg_rdata = {7'b0, fine_reg};
            4'd4:    reg_rdata = {count_gain, beta_shift, alpha_quarters};
            4'd6:    reg_rdata = {9'b0, dcc_swap, dcc_code};
            4'd7:    reg_rdata = 16'(last_tdc_error);
            default: reg_rdata = '0;
        endcase
    end

    // Sample the TDC word and the retimed state
    // The TDC converted 3.2 ns before this edge. The update computed from
    // this sample is registered at the next edge, so a code takes effect
    // 1.25 updates after its TDC sample.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tdc_sample   <= '0;
            state_sample <= '0;
            sample_valid <= 1'b0;
        end else begin
            tdc_sample   <= tdc_q;
            state_sample <= div_state;
            sample_valid <= run;
        end
    end

    txclock_detector detector (
        .clk             (clk),
        .rst_n           (reset_n),
        .enable          (run),
        .update          (run && sample_valid),
        .tdc_word        (tdc_sample),
        .johnson_state   (state_sample),
        .tdc_error       (tdc_error),
        .in_zero_count   (in_zero_count),
        .pull            (pull),
        .phase_next      (phase_next)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            last_tdc_error <= '0;
        else if (run && sample_valid)
            last_tdc_error <= tdc_error;
    end

    // Hold the manual code until the loop is released
    // The integrator is loaded from this code on every cycle before the
    // release, so it starts from the code that the DCO runs on.
    txclock_loop_filter loop_filter (
        .clk             (clk),
        .rst_n           (reset_n),
        .load            (!run),
        .load_code       (manual ? fine_reg : FINE_MID),
        .update          (run && sample_valid),
        .in_zero_count   (in_zero_count),
        .tdc_error       (tdc_error),
        .pull            (pull),
        .count_gain      (count_gain),
        .alpha_quarters  (alpha_quarters),
        .beta_shift      (beta_shift),
        .fine            (fine),
        .integrator      (integrator)
    );

    // Drive the coarse code and the enables
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            coarse <= COARSE_MID;
        else
            coarse <= manual ? coarse_reg : COARSE_MID;
    end

    assign bias_en = enable;
    assign dco_en  = enable;
    assign div_en  = enable;
    assign buf_en  = enable;

    // Sequencer, band search, lock detection and duty calibration come next
    assign lock     = 1'b0;
    assign lol      = 1'b0;
    assign cal_fail = 1'b0;
    assign dcc_code = 6'd32;
    assign dcc_swap = 1'b0;

endmodule
