// power-up sequence

`timescale 1ns/1ps

module logic_sequencer;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [24:0] tdc_q = 25'h1fff;
    logic [7:0]  div_state = 8'hff;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [4:0]  coarse;
    logic [8:0]  fine;
    logic [1:0]  dither;
    logic [5:0]  dcc_code;
    logic        dcc_swap, bias_en, dco_en, div_en, buf_en, lock, lol, cal_fail;
    logic [15:0] reg_rdata;

    txclock_logic dut (.clk, .rst_n, .tdc_q, .div_state, .dcc_out(1'b0), .coarse, .fine, .dither,
                       .dcc_code, .dcc_swap, .bias_en, .dco_en, .div_en, .buf_en, .lock, .lol,
                       .cal_fail, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    always #6.4 clk = !clk;

    int checks = 0;
    int cycle;
    int bias_cycle;
    int dco_cycle;
    int div_cycle;
    int buf_cycle;
    int count_cycle;
    int codes_moved;

    task automatic check(string name, int got, int want);
        checks++;
        if (got === want)
            $display("PASS %s = %0d", name, got);
        else
            $display("FAIL %s = %0d, want %0d", name, got, want);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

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
        write_register(4'd0, 16'b11_1001);
        repeat (2) @(negedge clk);
        check("enables with enable low", {bias_en, dco_en, div_en, buf_en}, 0);
        write_register(4'd0, 16'b11_1101);
        record(200);
        check_sequence("after enable");

        // run low holds the band search after the waits
        write_register(4'd0, 16'b11_1000);
        write_register(4'd0, 16'b11_1100);
        record(300);
        check("run low: enables", {bias_en, dco_en, div_en, buf_en}, 4'b1111);
        check("run low: counts", count_cycle, -1);
        write_register(4'd0, 16'b11_1101);
        repeat (2) @(negedge clk);
        check("run set: counting", dut.band_search.measuring, 1);

        // Manual mode drives the enables from the register at once
        write_register(4'd0, 16'b11_0010);
        @(negedge clk);
        check("manual, enable low", {bias_en, dco_en, div_en, buf_en}, 0);
        write_register(4'd0, 16'b11_0110);
        @(negedge clk);
        check("manual, enable high", {bias_en, dco_en, div_en, buf_en}, 4'b1111);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
