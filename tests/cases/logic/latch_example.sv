// deliberate latch for the synthesis check

module latch_example (
    input  logic       enable,
    input  logic [3:0] data,
    output logic [3:0] held
);

    // held keeps its value while enable is low, which infers a latch
    always @* begin
        if (enable)
            held = data;
    end

endmodule
