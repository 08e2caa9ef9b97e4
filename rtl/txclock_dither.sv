// TDC start-edge dither

module txclock_dither (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [1:0] dither
);

    logic [14:0] prbs;

    // Step a PRBS15 (x^15 + x^14 + 1) on every clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prbs <= 15'h7fff;
        else
            prbs <= {prbs[13:0], prbs[14] ^ prbs[13]};
    end

    // Take two bits eight places apart
    // Neighbouring bits would repeat each other one clock later, so
    // consecutive dither values would be correlated.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dither <= '0;
        else
            dither <= enable ? {prbs[8], prbs[0]} : 2'b00;
    end

endmodule
