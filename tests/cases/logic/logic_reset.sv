// unknown outputs after reset

`timescale 1ns/1ps

module logic_reset;

    logic [24:0] tdc_q = 'x;
    logic [7:0]  div_state = 'x;
    logic        dcc_out = 1'bx;

    // Power up with every input unknown
    `define LOGIC_START 'x
    `include "logic_harness.svh"

    // Clocks after release before every output must be known
    localparam int SETTLE = 4;
    localparam int CYCLES = 3000;

    int seed = 7;
    int unknown_outputs = 0;

    // Output bits in port order, each flagged once
    logic [46:0] outputs;
    logic [46:0] seen_unknown = '0;
    string names [47];

    assign outputs = {coarse, fine, dither, tdc_swap, dcc_code, dcc_swap, bias_en, dco_en, div_en, buf_en,
                      lock, lol, cal_fail, reg_rdata};

    task automatic name_bits(inout int place, input string name, input int width);
        for (int k = width - 1; k >= 0; k--) begin
            if (width > 1)
                names[place] = $sformatf("%s[%0d]", name, k);
            else
                names[place] = name;
            place--;
        end
    endtask

    task automatic drive_random();
        tdc_q     = 25'($urandom(seed));
        div_state = 8'($urandom(seed));
        dcc_out   = 1'($urandom(seed));
        reg_addr  = 4'($urandom(seed));
        reg_wdata = 16'($urandom(seed));
        reg_we    = ($urandom(seed) % 16) == 0;
    endtask

    task automatic look(input int cycle);
        for (int k = 0; k < 47; k++) begin
            if ($isunknown(outputs[k]) && !seen_unknown[k]) begin
                seen_unknown[k] = 1'b1;
                unknown_outputs++;
                $display("unknown %s = %b at cycle %0d after release", names[k], outputs[k], cycle);
            end
        end
    endtask

    initial begin
        int place;
        place = 46;
        name_bits(place, "coarse", 5);
        name_bits(place, "fine", 9);
        name_bits(place, "dither", 2);
        name_bits(place, "tdc_swap", 1);
        name_bits(place, "dcc_code", 6);
        name_bits(place, "dcc_swap", 1);
        name_bits(place, "bias_en", 1);
        name_bits(place, "dco_en", 1);
        name_bits(place, "div_en", 1);
        name_bits(place, "buf_en", 1);
        name_bits(place, "lock", 1);
        name_bits(place, "lol", 1);
        name_bits(place, "cal_fail", 1);
        name_bits(place, "reg_rdata", 16);

        // Power up with every input unknown, then reset
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);

        // Drive known random inputs and release
        drive_random();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 1; cycle <= CYCLES; cycle++) begin
            @(negedge clk);
            if (cycle >= SETTLE)
                look(cycle);
            drive_random();
        end

        checks++;
        if (unknown_outputs == 0)
            $display("PASS every output known from cycle %0d to %0d", SETTLE, CYCLES);
        else
            $display("FAIL %0d output bits unknown after release", unknown_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
