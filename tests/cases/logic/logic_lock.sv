// lock, loss of lock and the dither add-back

`timescale 1ns/1ps

module logic_lock;

    logic [24:0] tdc_q = '0;
    logic [7:0]  div_state = '0;
    logic        dcc_out = 1'b0;

    `include "logic_harness.svh"

    // Manual mode with the TDC swap on, dither, relock and duty calibration off
    localparam logic [15:0] HOLD = 16'b100_0110;
    localparam logic [15:0] RUN  = 16'b100_0111;
    localparam logic [15:0] SWAP = 16'b100_0000;

    function automatic logic [7:0] johnson(int index);
        return index < 8 ? ~(8'hff << index) : 8'hff << (index - 8);
    endfunction

    function automatic logic [24:0] word(int ones);
        return ~(25'h1ff_ffff << ones);
    endfunction

    // Mirror a word about zero, as a swapped conversion of the same error reads it
    function automatic logic [24:0] mirror(logic [24:0] tdc);
        return word(25 - $countones(tdc));
    endfunction

    // Present one sample a clock
    // After the clock that samples it, lock and lol show the updates of
    // every earlier sample. The word is mirrored when the swap is high,
    // because tdc_swap already holds the value that this sample is read with.
    task automatic present(input logic [24:0] tdc, input logic [7:0] state, input int times = 1);
        repeat (times) begin
            tdc_q     = tdc_swap ? mirror(tdc) : tdc;
            div_state = state;
            @(posedge clk);
            @(negedge clk);
        end
    endtask

    // Present words as read, whatever the swap
    task automatic present_read(input logic [24:0] unswapped, input logic [24:0] swapped, input int times);
        repeat (times) begin
            tdc_q     = tdc_swap ? swapped : unswapped;
            div_state = johnson(8);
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
    int swap_history [$];
    int mismatches;
    int values_seen;
    int swaps_seen;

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

        // Two errors of 2.5 steps restart the count, one is averaged with its neighbour
        release_loop(RUN);
        present(word(13), johnson(8), 40);
        present(word(15), johnson(8), 2);
        present(word(11), johnson(8), 64);
        check("lock 63 updates after two 2.5-step errors", lock, 0);
        present(word(11), johnson(8));
        check("lock 64 updates after two 2.5-step errors", lock, 1);
        release_loop(RUN);
        present(word(13), johnson(8), 40);
        present(word(15), johnson(8));
        present(word(13), johnson(8), 24);
        check("lock 64 updates after one 2.5-step error", lock, 1);

        // A TDC offset of 2 steps at +0.5 step of phase reads -1.5 and +2.5 steps
        // The first word in the zero count is judged alone, and with the swap
        // phase at the release it can be the 2.5-step one, so one more update.
        release_loop(RUN);
        present_read(word(11), word(10), 66);
        check("lock through a 2-step TDC offset with the swap", lock, 1);
        release_loop(RUN & ~SWAP);
        for (int update = 0; update < 80; update++)
            present(update % 2 ? word(10) : word(11), johnson(8));
        check("no lock on -1.5 and -2.5 steps without the swap", lock, 0);

        // A swap that never reaches the TDC reads the same word in both states
        // The decoded errors then alternate in sign and their mean is zero at
        // any phase, so only the limit on each word keeps lock low.
        release_loop(RUN);
        present_read(word(16), word(16), 80);
        check("no lock on +3.5 steps read in both swap states", lock, 0);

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
        // The first good error is averaged with the last saturated one
        present(word(13), johnson(8), 66);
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
        // The first small word is paired with the last 1.5-step one, which lies
        // past twice the threshold, so the count starts one update later.
        present(word(12), johnson(8), 11);
        check("lock after 10 updates of a 10 window", lock, 0);
        present(word(12), johnson(8));
        check("lock after 11 updates of a 10 window", lock, 1);
        write_register(4'd5, {2'b0, 6'd6, 8'd64});

        // The dither and the swap return in register 7 with the word they converted with
        // A swapped conversion of +0.5 step reads -0.5 step less the dither,
        // and its decoded error is the negated sum.
        release_loop(RUN | 16'b10_0000);
        reg_addr = 4'd7;
        mismatches = 0;
        values_seen = 0;
        swaps_seen = 0;
        for (int update = 0; update < 64; update++) begin
            history.push_back(dither);
            swap_history.push_back(tdc_swap);
            tdc_q = tdc_swap ? word(12) : word(13);
            @(posedge clk);
            @(negedge clk);
            if (update >= 2 && $signed(reg_rdata) != (swap_history[update - 1] ? 2 - history[update - 1]
                                                                               : 2 + history[update - 1]))
                mismatches++;
            values_seen |= 1 << dither;
            swaps_seen |= 1 << tdc_swap;
        end
        check("register 7 against the sampled dither and swap, mismatches", mismatches, 0);
        check("dither values seen, one bit each", values_seen, 4'b1111);
        check("swap values seen, one bit each", swaps_seen, 2'b11);
        write_register(4'd0, RUN);
        present(word(13), johnson(8), 3);
        check("dither off", dither, 0);
        reg_addr = 4'd7;
        #1 check("register 7 with the dither off", $signed(reg_rdata), 2);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
