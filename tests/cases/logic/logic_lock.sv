// lock, loss of lock and the dither add-back

`timescale 1ns/1ps

module logic_lock;

    logic [24:0] tdc_q = '0;
    logic [7:0]  div_state = '0;
    logic        dcc_out = 1'b0;

    `include "logic_harness.svh"

    // Manual mode, dither, relock and duty calibration off
    localparam logic [15:0] HOLD = 16'b00_0110;
    localparam logic [15:0] RUN  = 16'b00_0111;

    function automatic logic [7:0] johnson(int index);
        return index < 8 ? ~(8'hff << index) : 8'hff << (index - 8);
    endfunction

    function automatic logic [24:0] word(int ones);
        return ~(25'h1ff_ffff << ones);
    endfunction

    // Present one sample a clock
    // After the clock that samples it, lock and lol show the updates of
    // every earlier sample.
    task automatic present(input logic [24:0] tdc, input logic [7:0] state, input int times = 1);
        repeat (times) begin
            tdc_q     = tdc;
            div_state = state;
            @(posedge clk);
            @(negedge clk);
        end
    endtask

    task automatic release_loop(input logic [15:0] control);
        write_register(4'd0, HOLD);
        tdc_q     = word(13);
        div_state = johnson(8);
        write_register(4'd0, control);
    endtask

    int history [$];
    int mismatches;
    int values_seen;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // 64 updates within 1.5 steps
        release_loop(RUN);
        present(word(14), johnson(8), 64);
        check("lock after 63 updates at 1.5 steps", lock, 0);
        present(word(14), johnson(8));
        check("lock after 64 updates at 1.5 steps", lock, 1);
        check("status reads lock", reg_rdata[0], 1'b1);

        // 2.5 steps restarts the count
        release_loop(RUN);
        present(word(13), johnson(8), 40);
        present(word(15), johnson(8));
        present(word(11), johnson(8), 64);
        check("lock 63 updates after a 2.5-step error", lock, 0);
        present(word(11), johnson(8));
        check("lock 64 updates after a 2.5-step error", lock, 1);

        // Saturated words and slips before lock raise no lol
        release_loop(RUN);
        present(word(25), johnson(8), 20);
        present(word(0), johnson(11));
        present(word(0), johnson(14), 20);
        check("lol before lock", lol, 0);
        check("lock with slips", lock, 0);

        // 8 saturated words after lock
        release_loop(RUN);
        present(word(13), johnson(8), 65);
        present(word(25), johnson(8), 7);
        present(word(13), johnson(8));
        present(word(0), johnson(8), 8);
        check("lol after 7 saturated words and a good one", lol, 0);
        check("lock held", lock, 1);
        present(word(0), johnson(8));
        check("lol after 8 saturated words", lol, 1);
        check("lock dropped by lol", lock, 0);
        check("status reads lol", reg_rdata[1], 1'b1);
        present(word(13), johnson(8), 65);
        check("lol cleared by the next lock", lol, 0);
        check("lock again", lock, 1);

        // A slip of one count holds lock, two counts raise lol
        release_loop(RUN);
        present(word(13), johnson(8), 65);
        present(word(13), johnson(9));
        present(word(13), johnson(9));
        check("lol one count out", lol, 0);
        present(word(13), johnson(10));
        present(word(13), johnson(10));
        check("lol two counts out", lol, 1);

        // Window of 10 updates, threshold of 2 quarter steps
        write_register(4'd5, {2'b0, 6'd2, 8'd10});
        release_loop(RUN);
        present(word(14), johnson(8), 80);
        check("no lock at 1.5 steps against 0.5", lock, 0);
        present(word(12), johnson(8), 10);
        check("lock after 9 updates of a 10 window", lock, 0);
        present(word(12), johnson(8));
        check("lock after 10 updates of a 10 window", lock, 1);
        write_register(4'd5, {2'b0, 6'd6, 8'd64});

        // The dither returns in register 7 with the word it converted with
        release_loop(RUN | 16'b10_0000);
        reg_addr = 4'd7;
        mismatches = 0;
        values_seen = 0;
        for (int update = 0; update < 64; update++) begin
            history.push_back(dither);
            tdc_q = word(13);
            @(posedge clk);
            @(negedge clk);
            if (update >= 2 && $signed(reg_rdata) != 2 + history[update - 1])
                mismatches++;
            values_seen |= 1 << dither;
        end
        check("register 7 less the sampled dither, mismatches", mismatches, 0);
        check("dither values seen, one bit each", values_seen, 4'b1111);
        write_register(4'd0, RUN);
        present(word(13), johnson(8), 3);
        check("dither off", dither, 0);
        reg_addr = 4'd7;
        #1 check("register 7 with the dither off", $signed(reg_rdata), 2);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
