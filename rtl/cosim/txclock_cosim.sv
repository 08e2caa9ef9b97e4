// txclock logic for ngspice d_cosim

`timescale 1ps/1ps

// The inputs take two vectors because the Icarus shim of d_cosim carries at
// most 32 bits a port. d_cosim joins them into one input list in this order.
module txclock_cosim (
    input  logic [26:0] in_tdc,
    input  logic [8:0]  in_state,
    output logic [30:0] out_codes
);

    `include "txclock_preset.svh"

    logic        clk78;
    logic        external_reset_n;
    logic [24:0] tdc_q;
    logic [7:0]  div_state;
    logic        dcc_out;

    logic        private_clock = 1'b0;
    logic        preset_reset_n = 1'b0;
    logic        handover = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;

    logic        logic_clock;
    logic [27:0] logic_codes;
    logic [1:0]  logic_dither;
    logic        logic_swap;

    real         traced_tdc;
    real         traced_error;
    real         traced_y;
    int          traced_phase;
    int          traced_dither;
    int          traced_swap;
    int          traced_prbs;

    // Unpack the inputs
    assign {clk78, external_reset_n, tdc_q} = in_tdc;
    assign {div_state, dcc_out}             = in_state;

    assign logic_clock = handover ? clk78 : private_clock;

    txclock_logic dut (
        .clk       (logic_clock),
        .rst_n     (preset_reset_n && external_reset_n),
        .tdc_q     (tdc_q),
        .div_state (div_state),
        .dcc_out   (dcc_out),
        .coarse    (logic_codes[27:23]),
        .fine      (logic_codes[22:14]),
        .dither    (logic_dither),
        .tdc_swap  (logic_swap),
        .dcc_code  (logic_codes[13:8]),
        .dcc_swap  (logic_codes[7]),
        .bias_en   (logic_codes[6]),
        .dco_en    (logic_codes[5]),
        .div_en    (logic_codes[4]),
        .buf_en    (logic_codes[3]),
        .lock      (logic_codes[2]),
        .lol       (logic_codes[1]),
        .cal_fail  (logic_codes[0]),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    // Pack the outputs against the preset
    // d_cosim starts every output at zero, so the netlist inverts each bit
    // that is 1 in the preset and the preset itself reads as all zeros here.
    // Until the handover the preset is shown whatever the logic does.
    assign out_codes = handover ? ({logic_codes, logic_swap, logic_dither} ^ PRESET_CODES) : '0;

    task automatic tick();
        #50 private_clock = 1'b1;
        #50 private_clock = 1'b0;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        tick();
        reg_we    = 1'b0;
    endtask

    // Preset on the private clock
    // The writes finish before the handover, so the loop sees clk78 alone
    // and its first update uses the first TDC word sampled after it. The
    // control word sets manual mode with relock and duty calibration off,
    // because a duty search would move the DAC code under the loop. The
    // first write clears the dither and swap, and the second sets them from
    // the preset, so the first conversion is taken with dither 0 and
    // unswapped and the dither and swap run from the second.
    initial begin
        tick();
        tick();
        preset_reset_n = 1'b1;
        tick();
        tick();
        tick();

        write_register(4'd4, PRESET_GAINS);
        write_register(4'd2, 16'(PRESET_COARSE));
        write_register(4'd3, 16'(PRESET_FINE));
        write_register(4'd0, PRESET_CONTROL_FIRST);
        write_register(4'd0, PRESET_CONTROL);

        // Load the integrator directly when it differs from the code
        if (PRESET_SET_INTEGRATOR) begin
            force dut.loop_filter.held_integrator = PRESET_INTEGRATOR;
            #1 release dut.loop_filter.held_integrator;
        end

        // Load the PRBS with a state from lock
        force dut.start_dither.prbs = PRESET_PRBS;
        #1 release dut.start_dither.prbs;

        if ($time > PRESET_HANDOVER_PS)
            $display("txclock_cosim: error: preset ran until %0t ps, past the handover at %0d ps",
                     $time, PRESET_HANDOVER_PS);
        else
            #(PRESET_HANDOVER_PS - $time);

        wait (clk78 == 1'b0);
        handover = 1'b1;

        if (logic_codes !== PRESET_CODES[30:3])
            $display("txclock_cosim: error: outputs %b at the handover, preset %b",
                     logic_codes, PRESET_CODES[30:3]);
        if (logic_dither !== PRESET_DITHER || logic_swap !== PRESET_SWAP)
            $display("txclock_cosim: error: dither %0d swap %0d at the handover, planned %0d and %0d",
                     logic_dither, logic_swap, PRESET_DITHER, PRESET_SWAP);
        $display("txclock_cosim: handover at %0t ps, coarse %0d fine %0d integrator %0.4f dither %0d swap %0d prbs %0d",
                 $time, dut.coarse, dut.fine, real'(dut.integrator) / 1024.0, logic_dither,
                 logic_swap, dut.start_dither.prbs);
    end

    // Trace every update
    // y is the filter's sum before the clamp, less the sigma-delta state, so
    // it is I + alpha * e with its fractional bits. It is read at the edge,
    // before the registers take the update, and the new code 1 ps later.
    // The dither and swap are those of the update's own conversion, and the
    // PRBS state is the one before this edge steps it.
    always @(posedge logic_clock) begin
        if (PRESET_TRACE && handover && dut.loop_update) begin
            traced_tdc   = real'(dut.tdc_error) / 2.0;
            traced_error = real'(dut.loop_filter.error) / 4.0;
            traced_phase = int'(dut.phase_next);
            traced_dither = int'(dut.dither_sample);
            traced_swap  = int'(dut.swap_sample);
            traced_prbs  = int'(dut.start_dither.prbs);
            if (dut.in_zero_count)
                traced_y = real'(dut.loop_filter.tdc_sum - signed'({16'b0, dut.loop_filter.modulator})) / 1024.0;
            else
                traced_y = real'(dut.loop_filter.count_sum - signed'({16'b0, dut.loop_filter.modulator})) / 1024.0;
            #1;
            $display("txclock_cosim: update %0t ps tdc %0.1f error %0.2f phase %0d fine %0d integrator %0.4f y %0.4f dither %0d swap %0d prbs %0d",
                     $time - 1, traced_tdc, traced_error, traced_phase, dut.fine,
                     real'(dut.integrator) / 1024.0, traced_y, traced_dither, traced_swap,
                     traced_prbs);
        end
    end

endmodule
