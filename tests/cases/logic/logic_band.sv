// band search, lock and relock from reset

`timescale 1ns/1ps

module logic_band;

    logic [24:0] tdc_q;
    logic [7:0]  div_state;
    logic        dcc_out;

    `include "logic_harness.svh"

    logic_plant plant (.clk, .coarse, .fine, .dither, .swap(tdc_swap), .running(dco_en && div_en), .tdc_q,
                       .div_state);

    // Comparator on a duty that code 33 trims, reading high when the duty is high
    assign dcc_out = dcc_swap ? dcc_code < 6'd33 : dcc_code > 6'd33;

    // 20 us from reset release
    localparam int LOCK_LIMIT = 1562;

    int lock_cycle;
    int fail_cycle;
    int lol_before_lock;
    int lol_seen;
    int worst_lock;

    task automatic set_plant(input real bottom_hz, input real spacing_hz, input real fine_hz,
                             input real step_ps);
        rst_n = 1'b0;
        plant.set_bands(bottom_hz, spacing_hz);
        plant.fine_hz = fine_hz;
        plant.step_ps = step_ps;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Start from reset and run until lock, cal_fail or the limit
    task automatic start(input real bottom_hz, input real spacing_hz, input real fine_hz,
                         input real step_ps, input real phase);
        plant.phase = phase;
        set_plant(bottom_hz, spacing_hz, fine_hz, step_ps);
        lock_cycle = -1;
        fail_cycle = -1;
        lol_before_lock = 0;
        for (int cycle = 0; cycle < LOCK_LIMIT && lock_cycle < 0 && fail_cycle < 0; cycle++) begin
            @(negedge clk);
            if (lol)
                lol_before_lock++;
            if (lock)
                lock_cycle = cycle;
            if (cal_fail)
                fail_cycle = cycle;
        end
    endtask

    // Release the loop by hand at band 16 and fine mid-scale
    // The sequencer and a band search take about 360 updates of the 20 us,
    // which this start leaves out of its limit.
    task automatic start_manual(input real bottom_hz, input real spacing_hz, input real fine_hz,
                                input real step_ps, input real phase);
        set_plant(bottom_hz, spacing_hz, fine_hz, step_ps);
        repeat (3) @(negedge clk);
        write_register(4'd0, 16'b110_0110);
        plant.phase = phase;
        write_register(4'd0, 16'b110_0111);
        lock_cycle = -1;
        lol_before_lock = 0;
        for (int cycle = 0; cycle < LOCK_LIMIT - 360 && lock_cycle < 0; cycle++) begin
            @(negedge clk);
            if (lol)
                lol_before_lock++;
            if (lock)
                lock_cycle = cycle;
        end
    endtask

    // Hold on for more updates and count those out of lock
    task automatic hold(input int updates, output int out_of_lock);
        out_of_lock = 0;
        repeat (updates) begin
            @(negedge clk);
            if (lol || !lock)
                out_of_lock++;
        end
    endtask

    // Watch for lol, a band search restart and the next lock
    task automatic watch_relock(output int relocked, output int restarted);
        lol_seen = 0;
        relocked = 0;
        restarted = 0;
        for (int cycle = 0; cycle < LOCK_LIMIT && !(lol_seen && lock); cycle++) begin
            @(negedge clk);
            if (lol)
                lol_seen = 1;
            if (!dut.band_done)
                restarted = 1;
        end
        relocked = lock;
    endtask

    task automatic expect_lock(string name, input int band);
        int lost;
        check({name, ": cal_fail"}, cal_fail, 0);
        check({name, ": band"}, coarse, band);
        check_range({name, ": lock within 20 us, cycles"}, lock_cycle, 0, LOCK_LIMIT - 1);
        check({name, ": lol before lock"}, lol_before_lock, 0);
        hold(200, lost);
        check({name, ": updates out of lock after it"}, lost, 0);
    endtask

    task automatic expect_fail(string name, input int band);
        check({name, ": cal_fail"}, cal_fail, 1);
        check({name, ": band"}, coarse, band);
        repeat (300) @(negedge clk);
        check({name, ": lock after cal_fail"}, lock, 0);
        check({name, ": cal_fail held"}, cal_fail, 1);
    endtask

    int lost;
    int relocked;
    int restarted;
    real spacing;
    real fine_lsb;
    real step;

    initial begin
        if (!$test$plusargs("pullin")) begin
            // Nearest band above 5 GHz, 0.8 count fast
            start(4.62e9, 24.0e6, 250.0e3, 8.0, 3.0);
            expect_lock("tt table", 16);
            check("duty code after lock", dcc_code, 33);
            check("duty calibration, no cal_fail", cal_fail, 0);

            // 5 GHz a third of the way up a 28 MHz gap, then two thirds
            start(5.0e9 - 16 * 28.0e6 - 9.8e6, 28.0e6, 215.0e3, 11.6, 12.0);
            expect_lock("slow gap, lower band nearer", 16);
            start(5.0e9 - 16 * 28.0e6 - 18.2e6, 28.0e6, 215.0e3, 11.6, 12.0);
            expect_lock("slow gap, upper band nearer", 17);

            // Table wholly below 5 GHz, then wholly above
            start(4.2e9, 24.0e6, 250.0e3, 8.0, 8.0);
            expect_fail("table below 5 GHz", 31);
            start(5.05e9, 24.0e6, 250.0e3, 8.0, 8.0);
            expect_fail("table above 5 GHz", 0);

            // An end band within 4 counts is kept
            start(5.0e9 - 31 * 24.0e6 - 10.0e6, 24.0e6, 250.0e3, 8.0, 4.0);
            expect_lock("top band 2 counts slow", 31);
            start(5.0e9 + 12.0e6, 24.0e6, 250.0e3, 8.0, 4.0);
            expect_lock("bottom band 2.5 counts fast", 0);

            // An inner band beyond 4 counts fails on its second measurement
            start(5.0e9 - 15 * 63.0e6 - 28.0e6, 63.0e6, 250.0e3, 8.0, 8.0);
            expect_fail("63 MHz bands, nearest 5.7 counts slow", 15);

            // A slip of 3 counts after lock restarts the band search
            start(4.62e9, 24.0e6, 250.0e3, 8.0, 3.0);
            hold(20, lost);
            plant.phase = plant.phase + 3.0;
            watch_relock(relocked, restarted);
            check("relock: lol rose", lol_seen, 1);
            check("relock: band search restarted", restarted, 1);
            check("relock: lock again", relocked, 1);
            check("relock: lol cleared by the lock", lol, 0);
            check("relock: band", coarse, 16);

            // Without auto-relock the band is kept and the loop pulls back
            start(4.62e9, 24.0e6, 250.0e3, 8.0, 3.0);
            write_register(4'd0, 16'b111_0101);
            hold(20, lost);
            plant.phase = plant.phase + 3.0;
            watch_relock(relocked, restarted);
            check("no relock: lol rose", lol_seen, 1);
            check("no relock: band search restarted", restarted, 0);
            check("no relock: lock again", relocked, 1);
            check("no relock: band", coarse, 16);
        end else begin
            // Sweep the band offset over one band and the start phase over
            // 8 counts each way, at the corner parameters
            worst_lock = 0;
            for (int corner = 0; corner < 3; corner++) begin
                spacing  = corner == 0 ? 24.0e6 : corner == 1 ? 28.0e6 : 21.0e6;
                fine_lsb = corner == 0 ? 250.0e3 : corner == 1 ? 215.0e3 : 275.0e3;
                step     = corner == 0 ? 8.0 : corner == 1 ? 11.6 : 5.6;
                for (int offset = -2; offset <= 2; offset++) begin
                    for (int start_phase = -8; start_phase < 8; start_phase += 4) begin
                        start(5.0e9 - 16 * spacing + offset * spacing / 4.0, spacing, fine_lsb,
                              step, 8.3 + start_phase);
                        hold(64, lost);
                        check($sformatf("corner %0d band offset %0d/4 phase %0d: locked, no lol, cycles %0d",
                                        corner, offset, start_phase, lock_cycle),
                              int'(lock_cycle >= 0 && lol_before_lock == 0 && lost == 0
                                   && !cal_fail), 1);
                        if (lock_cycle > worst_lock)
                            worst_lock = lock_cycle;
                    end
                end

                // Start the loop by hand half a band and a count off
                for (int side = -1; side <= 1; side += 2) begin
                    for (int start_phase = -8; start_phase < 8; start_phase += 8) begin
                        start_manual(5.0e9 - 16 * spacing + side * (spacing / 2.0 + 4.9e6),
                                     spacing, fine_lsb, step, 8.3 + start_phase);
                        hold(64, lost);
                        check($sformatf("corner %0d residual %0d half band and a count, phase %0d: locked, no lol, cycles %0d",
                                        corner, side, start_phase, lock_cycle),
                              int'(lock_cycle >= 0 && lol_before_lock == 0 && lost == 0), 1);
                    end
                end
            end
            $display("worst lock %0d updates from reset release", worst_lock);
        end

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
