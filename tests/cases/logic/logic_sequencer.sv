// power-up sequence

`timescale 1ns/1ps

module logic_sequencer;

    logic [24:0] tdc_q = 25'h1fff;
    logic [7:0]  div_state = 8'hff;
    logic        dcc_out = 1'b0;

    `include "logic_harness.svh"

    int cycle;
    int bias_cycle;
    int dco_cycle;
    int div_cycle;
    int buf_cycle;
    int count_cycle;
    int codes_moved;

    // Record the clock of every first rise up to the first count
    task automatic record(input int limit);
        bias_cycle = -1;
        dco_cycle = -1;
        div_cycle = -1;
        buf_cycle = -1;
        count_cycle = -1;
        codes_moved = 0;
        for (cycle = 0; cycle < limit; cycle++) begin
            @(posedge clk);
            #1;
            if (bias_en && bias_cycle < 0)
                bias_cycle = cycle;
            if (dco_en && dco_cycle < 0)
                dco_cycle = cycle;
            if (div_en && div_cycle < 0)
                div_cycle = cycle;
            if (buf_en && buf_cycle < 0)
                buf_cycle = cycle;
            if (dut.band_search.measuring && count_cycle < 0)
                count_cycle = cycle;
            if (count_cycle < 0 && (coarse != 16 || fine != 256))
                codes_moved++;
        end
    endtask

    task automatic check_sequence(string name);
        check({name, ": dco_en after bias_en, cycles"}, dco_cycle - bias_cycle, 78);
        check({name, ": div_en with dco_en"}, div_cycle - dco_cycle, 0);
        check({name, ": buf_en with dco_en"}, buf_cycle - dco_cycle, 0);
        check({name, ": first count after dco_en, cycles"}, count_cycle - dco_cycle, 39);
        check({name, ": codes moved before the first count"}, codes_moved, 0);
    endtask

    initial begin
        // Everything off in reset
        repeat (3) @(negedge clk);
        check("enables in reset", {bias_en, dco_en, div_en, buf_en}, 0);
        check("coarse in reset", coarse, 16);
        check("fine in reset", fine, 256);

        // From reset release
        rst_n = 1'b1;
        record(200);
        check("bias_en after release, cycles", bias_cycle, 3);
        check_sequence("from reset");

        // enable low turns every block off, and high starts over
        write_register(4'd0, 16'b111_1001);
        repeat (2) @(negedge clk);
        check("enables with enable low", {bias_en, dco_en, div_en, buf_en}, 0);
        write_register(4'd0, 16'b111_1101);
        record(200);
        check_sequence("after enable");

        // run low holds the band search after the waits
        write_register(4'd0, 16'b111_1000);
        write_register(4'd0, 16'b111_1100);
        record(300);
        check("run low: enables", {bias_en, dco_en, div_en, buf_en}, 4'b1111);
        check("run low: counts", count_cycle, -1);
        write_register(4'd0, 16'b111_1101);
        repeat (2) @(negedge clk);
        check("run set: counting", dut.band_search.measuring, 1);

        // Manual mode drives the enables from the register at once
        write_register(4'd0, 16'b111_0010);
        @(negedge clk);
        check("manual, enable low", {bias_en, dco_en, div_en, buf_en}, 0);
        write_register(4'd0, 16'b111_0110);
        @(negedge clk);
        check("manual, enable high", {bias_en, dco_en, div_en, buf_en}, 4'b1111);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
