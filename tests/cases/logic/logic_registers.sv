// register port

`timescale 1ns/1ps

module logic_registers;

    logic [24:0] tdc_q = 25'h1fff;
    logic [7:0]  div_state = 8'hff;
    logic        dcc_out = 1'b0;

    `define LOGIC_VALUE "0x%04h"
    `include "logic_harness.svh"

    task automatic read(string name, input logic [3:0] address, input logic [15:0] want);
        @(negedge clk);
        reg_addr = address;
        #1 check(name, reg_rdata, want);
    endtask

    // Count the changes of the TDC swap over some clocks
    task automatic count_swaps(string name, input int clocks, input int want);
        int changes = 0;
        logic last;
        repeat (clocks) begin
            last = tdc_swap;
            @(negedge clk);
            changes += int'(tdc_swap != last);
        end
        check(name, changes, want);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // Values after reset
        read("control after reset", 4'd0, 16'h003d);
        read("coarse after reset", 4'd2, 16'd16);
        read("fine after reset", 4'd3, 16'd256);
        read("gains after reset", 4'd4, {8'd48, 4'd8, 4'd3});
        read("lock detect after reset", 4'd5, {2'b0, 6'd6, 8'd64});
        read("duty code after reset", 4'd6, 16'd32);
        read("TDC error after reset", 4'd7, 16'd0);
        for (int address = 8; address < 16; address++)
            read($sformatf("unmapped %0d", address), 4'(address), 16'd0);
        // The swap is held low from reset until its bit is set
        count_swaps("swap changes in 8 clocks after reset", 8, 0);

        // Manual codes reach the outputs before the release
        write_register(4'd0, 16'b00_0110);
        write_register(4'd2, 16'hffe5);
        write_register(4'd3, 16'hfe2b);
        @(negedge clk);
        read("manual coarse", 4'd2, 16'd5);
        read("manual fine", 4'd3, 16'h002b);
        check("coarse output", coarse, 5);
        check("fine output", fine, 9'h02b);
        read("status in manual mode, no lock", 4'd1, 16'b0);

        // Every writable field, and the bits above it read zero
        write_register(4'd0, 16'hffff);
        read("control, every bit written", 4'd0, 16'h007f);
        write_register(4'd0, 16'b00_0110);
        read("control, manual and enable", 4'd0, 16'h0006);
        count_swaps("swap changes in 8 clocks with its bit clear", 8, 0);
        check("swap with its bit clear", tdc_swap, 0);
        write_register(4'd4, 16'ha5c1);
        read("gains", 4'd4, 16'ha5c1);
        write_register(4'd5, 16'hffff);
        read("lock detect, every bit written", 4'd5, 16'h3fff);
        write_register(4'd5, 16'h0a20);
        read("lock detect", 4'd5, 16'h0a20);
        write_register(4'd6, 16'hffeb);
        read("duty code by hand", 4'd6, 16'h002b);
        check("duty code output", dcc_code, 6'h2b);

        // Read-only words ignore writes
        write_register(4'd1, 16'hffff);
        read("status after a write", 4'd1, 16'b0);
        // The loop ran on 13 ones (+0.5 step) while every control bit was set.
        // The swap toggles on every update then, and the last one was swapped,
        // so it reads -0.5 step.
        read("TDC error before a write", 4'd7, -16'sd2);
        write_register(4'd7, 16'h1234);
        read("TDC error after a write", 4'd7, -16'sd2);
        write_register(4'd9, 16'h1234);
        read("unmapped 9 after a write", 4'd9, 16'd0);

        // Status of a running loop, then one near the bottom of the fine range
        write_register(4'd0, 16'b00_0111);
        @(negedge clk);
        read("status while the loop runs", 4'd1, 16'h0040);
        write_register(4'd0, 16'b00_0110);
        write_register(4'd3, 16'd15);
        write_register(4'd0, 16'b00_0111);
        @(negedge clk);
        read("status with the integrator at 15", 4'd1, 16'h0060);

        // The dither moves only with its bit set
        check("dither with its bit clear", dither, 0);
        write_register(4'd0, 16'b10_0111);
        @(negedge clk);
        read("control with the dither on", 4'd0, 16'h0027);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
