// duty-cycle calibration

`timescale 1ns/1ps

module logic_duty;

    logic [24:0] tdc_q = 25'h1fff;
    logic [7:0]  div_state = 8'hff;
    logic        dcc_out;

    `include "logic_harness.svh"

    // Manual mode with the duty calibration and the TDC swap on, dither and relock off
    localparam logic [15:0] HOLD = 16'b101_0110;
    localparam logic [15:0] RUN  = 16'b101_0111;

    // The detector settles over 7 updates, one less than the logic waits
    localparam int SETTLING = 7;

    // Comparator on the code of SETTLING updates ago
    // The duty signal is the duty above its trimmed value, code - duty_code,
    // in LSB, and the comparator reads high when it is positive. swap
    // exchanges the inputs, which turns the sign of the signal but not of
    // the offset.
    real duty_code = 32.0;
    real offset = 0.0;
    int  stuck = -1;
    logic [5:0] delayed [SETTLING];
    real signal;

    always @(posedge clk) begin
        for (int k = SETTLING - 1; k > 0; k--)
            delayed[k] <= delayed[k - 1];
        delayed[0] <= dcc_code;
    end

    always @(negedge clk) begin
        signal = real'(delayed[SETTLING - 1]) - duty_code;
        if (stuck >= 0)
            dcc_out = 1'(stuck);
        else
            dcc_out = (dcc_swap ? -signal : signal) + offset > 0.0;
    end

    int low_result;
    int high_result;
    int hold_shortest;
    int hold_longest;
    int swap_low_changes;
    int run_cycles;

    // Lock by hand and run both searches to their end
    task automatic calibrate(input real duty, input real comparator_offset, input int stuck_at);
        int held;
        duty_code = duty;
        offset = comparator_offset;
        stuck = stuck_at;
        write_register(4'd0, HOLD);
        write_register(4'd0, RUN);
        wait (lock);
        @(negedge clk);
        held = 0;
        hold_shortest = 1000;
        hold_longest = 0;
        swap_low_changes = 0;
        run_cycles = 0;
        low_result = -1;
        high_result = -1;
        while (dut.duty_busy || run_cycles == 0) begin
            @(posedge clk);
            #1;
            run_cycles++;
            held++;
            if (run_cycles == 1)
                held = 0;
            if (dcc_code != delayed[0] && dut.duty_busy) begin
                if (!dcc_swap)
                    swap_low_changes++;
                if (dcc_code != 32) begin
                    if (held < hold_shortest)
                        hold_shortest = held;
                    if (held > hold_longest)
                        hold_longest = held;
                end
                held = 0;
            end
            if (dcc_swap && low_result < 0)
                low_result = dut.duty_first;
            if (dcc_swap && dut.duty_cal.place == 0 && dut.duty_cal.settle_count == 8)
                high_result = dut.duty_cal.kept;
            if (run_cycles > 400)
                break;
        end
        @(posedge clk);
        #1;
        reg_addr = 4'd6;
        #1;
    endtask

    task automatic expect_trim(string name, input int low, input int high, input int code);
        check({name, ": first search, swap low"}, reg_rdata[13:8], low);
        check({name, ": second search, swap high"}, high_result, high);
        check({name, ": code"}, dcc_code, code);
        check({name, ": register 6 code"}, reg_rdata[5:0], code);
        check({name, ": cal_fail"}, cal_fail, 0);
        check({name, ": swap low at the end"}, dcc_swap, 0);
        check({name, ": shortest hold of a trial code"}, hold_shortest, 9);
        check({name, ": longest hold of a trial code"}, hold_longest, 9);
        check({name, ": updates for both searches"}, run_cycles, 12 * 9 + 1);
        reg_addr = 4'd0;
        #1 check({name, ": start bit cleared"}, reg_rdata[4], 0);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check("code after reset", dcc_code, 32);

        // Offsets of both signs
        calibrate(40.3, 5.2, -1);
        expect_trim("duty 40.3, offset +5.2", 35, 45, 40);
        calibrate(40.3, -5.2, -1);
        expect_trim("duty 40.3, offset -5.2", 45, 35, 40);

        // The mean of 17 and 22 rounds up
        calibrate(20.0, 2.5, -1);
        expect_trim("duty 20.0, offset +2.5", 17, 22, 20);

        // A comparator stuck at either level, and a search pinned at the top
        calibrate(40.0, 0.0, 1);
        check("stuck at 1: first search", dut.duty_first, 0);
        check("stuck at 1: second search", high_result, 63);
        check("stuck at 1: cal_fail", cal_fail, 1);
        check("stuck at 1: code", dcc_code, 32);
        calibrate(40.0, 0.0, 0);
        check("stuck at 0: first search", dut.duty_first, 63);
        check("stuck at 0: second search", high_result, 0);
        check("stuck at 0: cal_fail", cal_fail, 1);
        check("stuck at 0: code", dcc_code, 32);
        calibrate(62.0, 3.0, -1);
        check("duty 62, offset +3: first search", dut.duty_first, 59);
        check("duty 62, offset +3: second search", high_result, 63);
        check("duty 62, offset +3: cal_fail", cal_fail, 1);
        check("duty 62, offset +3: lock kept", lock, 1);

        // A new calibration clears the flag
        calibrate(30.0, 1.0, -1);
        check("after a good calibration: cal_fail", cal_fail, 0);
        check("after a good calibration: code", dcc_code, 30);

        // A code written by hand, and a lock loss in mid-search
        write_register(4'd0, RUN & ~16'b01_0000);
        write_register(4'd6, 16'd21);
        check("code written by hand", dcc_code, 21);
        write_register(4'd0, RUN);
        wait (dut.duty_busy);
        repeat (30) @(negedge clk);
        tdc_q = 25'h1ff_ffff;
        wait (!lock);
        repeat (2) @(negedge clk);
        check("lock lost in mid-search: busy", dut.duty_busy, 0);
        check("lock lost in mid-search: code restored", dcc_code, 21);
        check("lock lost in mid-search: swap", dcc_swap, 0);
        reg_addr = 4'd0;
        #1 check("lock lost in mid-search: start bit kept", reg_rdata[4], 1);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
