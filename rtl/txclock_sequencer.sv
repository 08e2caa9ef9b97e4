// power-up sequencer

module txclock_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic blocks_en,
    output logic ready
);

    // 1 us of bias settling, then 0.5 us for the DCO swing and the divider
    localparam int BIAS_WAIT  = 78;
    localparam int START_WAIT = 39;

    logic [6:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            blocks_en <= 1'b0;
            ready     <= 1'b0;
            count     <= '0;
        end else if (!enable) begin
            bias_en   <= 1'b0;
            blocks_en <= 1'b0;
            ready     <= 1'b0;
            count     <= '0;
        end else if (!bias_en) begin
            bias_en <= 1'b1;
            count   <= '0;
        end else if (!blocks_en) begin
            if (count == 7'(BIAS_WAIT - 1)) begin
                blocks_en <= 1'b1;
                count     <= '0;
            end else begin
                count <= count + 7'd1;
            end
        end else if (!ready) begin
            if (count == 7'(START_WAIT - 1))
                ready <= 1'b1;
            else
                count <= count + 7'd1;
        end
    end

endmodule
