// divide-by-2, Johnson divide-by-16 and retime

module model_divider (
    input  logic       ref_clk,
    input  logic       clk78,
    input  int         update,
    input  logic       enable,
    input  logic       oscillating,
    input  real        frequency,
    input  real        phase_update,
    input  real        phase_conversion,
    input  real        phase_retime,
    input  real        phase_nominal,
    output real        skew_s,
    output real        output_s,
    output logic [7:0] state,
    output logic       free_running
);
    import model_pkg::*;

    // The retime reads this Johnson index when the divider edge meets the reference edge
    localparam real LOCK_INDEX = 8.0;

    // A skew far past the TDC range, for a divider that gives no edge
    localparam real NO_EDGE_S = 1e-6;

    real  start_counts;
    real  held_counts;
    real  origin;
    logic dividing;
    real  free_s;
    real  free_hz;
    real  free_from;
    real  retime_s;
    int   anchor_update;
    real  anchor_skew;

    initial begin
        start_counts = model_param("start_phase_counts", 0);
        held_counts  = start_counts;
        origin       = 0.0;
        dividing     = 1'b0;
        free_s       = model_param("div_free_ns", 0) * 1e-9;
        free_hz      = model_param("div_free_hz", 0);
        retime_s     = model_param("retime_delay_ps", 0) * 1e-12;
        free_from    = 0.0;
        free_running = 1'b0;
        skew_s       = NO_EDGE_S;
        output_s     = 0.0;
        state        = johnson_state(int'($floor(start_counts - 16.0 * $floor(start_counts / 16.0))));

        anchor_update = int'(model_param("lock_update", 0));
        anchor_skew   = model_param("lock_skew_ps", 0) * 1e-12;
    end

    // Count one state every second DCO cycle from the enable
    function automatic real counts(input real dco_phase);
        if (!dividing)
            return held_counts;
        return held_counts + (dco_phase - origin) / 2.0;
    endfunction

    // Count at div2's own rate while it free-runs
    function automatic real free_counts(input real t);
        return held_counts + (t - free_from) * free_hz / 2.0;
    endfunction

    // Convert on the reference edge at which clk78 is low
    always @(posedge ref_clk) begin
        if (!clk78) begin
            real t_update;
            real t_conversion;
            real at_conversion;
            real at_retime;
            real index;

            t_update     = real'(update) * T_UPDATE;
            t_conversion = t_update + 0.75 * T_UPDATE;

            // Let div2 free-run for a while after its enable
            // Until the DCO swing is full, div2 oscillates on its own and the
            // Johnson counter steps through legal states at the wrong rate.
            if (enable && !dividing) begin
                dividing     = 1'b1;
                origin       = phase_update;
                free_running = free_s > 0.0 && free_hz > 0.0;
                free_from    = t_update;
            end else if (!enable && dividing) begin
                held_counts  = free_running ? free_counts(t_update) : counts(phase_update);
                dividing     = 1'b0;
                free_running = 1'b0;
            end
            if (free_running && t_update >= free_from + free_s) begin
                held_counts  = free_counts(t_update);
                origin       = phase_update;
                free_running = 1'b0;
            end

            // Place the divider edge of a start in lock at its skew
            if (update == anchor_update) begin
                if (!(dividing && oscillating && !free_running && frequency > 0.0))
                    $fatal(1, "the divider is not dividing at the start in lock, update %0d", update);
                held_counts = LOCK_INDEX - anchor_skew * frequency / 2.0;
                origin      = phase_conversion;
            end

            if (free_running) begin
                at_conversion = free_counts(t_conversion);
                at_retime     = free_counts(t_conversion + retime_s);
            end else begin
                at_conversion = counts(phase_conversion);
                at_retime     = counts(phase_retime);
            end

            // Time the divider edge against the reference edge
            // A positive skew is a late divider. The nearest edge is taken,
            // because the TDC range is far inside half a divider period.
            if (free_running)
                skew_s = -wrap(at_conversion - LOCK_INDEX, 16.0) * 2.0 / free_hz;
            else if (dividing && oscillating && frequency > 0.0)
                skew_s = -wrap(at_conversion - LOCK_INDEX, 16.0) * 2.0 / frequency;
            else
                skew_s = NO_EDGE_S;

            output_s = -(counts(phase_nominal) - 32.0 * real'(update)) * 2.0 / F_TARGET;

            index = at_retime - 16.0 * $floor(at_retime / 16.0);
            state = johnson_state(int'($floor(index)) % 16);
        end
    end

endmodule
