// duty path: DAC, detector and comparator

module model_duty (
    input  logic       ref_clk,
    input  logic       clk78,
    input  logic       enable,
    input  logic [5:0] code,
    input  logic       swap,
    output logic       decision,
    output real        duty_pct
);
    import model_pkg::*;

    localparam int CODE_ZERO = 32;

    real error_pct;
    real lsb_pct;
    real offset_pct;
    real settling;
    real detected_pct;
    int  stuck;

    initial begin
        error_pct    = model_param("duty_error_pct", 0);
        lsb_pct      = model_param("dac_lsb_pct", 0);
        offset_pct   = model_param("comparator_offset_pct", 0);
        settling     = 1.0 - $exp(-T_UPDATE / (model_param("detector_tau_ns", 0) * 1e-9));
        stuck        = int'(model_param("comparator_stuck", 0));
        detected_pct = 0.0;
        duty_pct     = 50.0;
        decision     = 1'b0;
    end

    // Settle the detector and decide once an update
    // The offset sits behind the swap, so the two polarities see it with
    // opposite signs against the duty error.
    always @(posedge ref_clk) begin
        if (!clk78) begin
            duty_pct = 50.0 + error_pct + lsb_pct * real'(int'(code) - CODE_ZERO);
            if (enable)
                detected_pct += (duty_pct - 50.0 - detected_pct) * settling;
            else
                detected_pct = 0.0;
            // Hold a stuck comparator at its level
            if (stuck == 0 || stuck == 1)
                decision <= 1'(stuck);
            else
                decision <= (swap ? -detected_pct : detected_pct) + offset_pct > 0.0;
        end
    end

endmodule
