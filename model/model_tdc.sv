// vernier TDC quantizer

module model_tdc (
    input  logic        ref_clk,
    input  logic        clk78,
    input  real         skew_s,
    input  logic [1:0]  dither,
    input  logic        swap,
    output logic [24:0] q,
    output real         dithered_s
);
    import model_pkg::*;

    real thresholds [25];
    real dither_step;
    real offset;
    real common_delay;

    // Shift every threshold by the TDC's own offset
    // The swap comes ahead of the arbiters, so a swapped conversion reads
    // this offset with the other sign against the skew.
    initial begin
        offset = model_param("tdc_offset_ps", 0) * 1e-12;
        for (int k = 0; k < 25; k++)
            thresholds[k] = model_param("tdc_threshold_ps", k) * 1e-12 + offset;
        for (int k = 1; k < 25; k++)
            assert (thresholds[k] > thresholds[k - 1])
                else $fatal(1, "TDC thresholds must rise, %0d and %0d do not", k - 1, k);
        dither_step  = model_param("dither_step_ps", 0) * 1e-12;
        common_delay = model_param("tdc_common_delay_ps", 0) * 1e-12;
        q            = '0;
        dithered_s   = 0.0;
    end

    // Convert the skew less the start-edge dither
    // Arbiter k reads 1 when the divider trails the reference by more than
    // its threshold, so the word is a thermometer that saturates at both ends.
    // A swapped conversion puts the divider edge on the start path, so it
    // reads the negated skew, and the dither delays the divider edge. The
    // common delay sits ahead of the swap and turns with the skew, while the
    // thresholds hold the core's own offset, which does not.
    always @(posedge ref_clk) begin
        if (!clk78) begin
            dithered_s = (swap ? common_delay - skew_s : skew_s - common_delay)
                         - real'(dither) * dither_step;
            for (int k = 0; k < 25; k++)
                q[k] <= dithered_s > thresholds[k];
        end
    end

endmodule
