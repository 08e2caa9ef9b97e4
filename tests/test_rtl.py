"""Loop logic: compile, read and known answers."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH_DIR = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))

import cosim  # noqa: E402

LOGIC_BENCH = r"""
`timescale 1ns/1ps

module logic_known_answers;

    logic [24:0] tdc_q = '0;
    logic [7:0]  div_state = '0;
    logic        dcc_out = 1'b0;
    logic        swapped;

    `include "logic_harness.svh"

    function automatic logic [7:0] johnson(int index);
        for (int k = 0; k < 8; k++)
            johnson[k] = index > k && index <= k + 8;
    endfunction

    function automatic logic [24:0] word(int ones);
        word = '0;
        for (int k = 0; k < ones; k++)
            word[k] = 1'b1;
    endfunction

    // Release the loop from code 300 with the given inputs in place
    task automatic release_loop(input logic [24:0] tdc, input logic [7:0] state);
        write_register(4'd0, 16'b110);
        write_register(4'd3, 16'd300);
        tdc_q     = tdc;
        div_state = state;
        write_register(4'd0, 16'b111);
    endtask

    // Present one sample and stop after its sampling edge
    task automatic present(input logic [24:0] tdc, input logic [7:0] state);
        tdc_q     = tdc;
        div_state = state;
        @(posedge clk);
        @(negedge clk);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        check("enables in reset", {bias_en, dco_en, div_en, buf_en}, 4'b0000);
        check("fine in reset", fine, 256);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check("no unknown output", int'((^{coarse, fine, dcc_code, dcc_swap, bias_en, dco_en,
              div_en, buf_en, lock, lol, cal_fail}) === 1'bx), 0);
        check("dcc code", dcc_code, 32);

        // TDC decode through register 7
        release_loop(word(25), johnson(8));
        present(word(25), johnson(8));
        @(negedge clk);
        reg_addr = 4'd7;
        #1 check("all ones, quarter steps", $signed(reg_rdata), 50);
        present(word(0), johnson(8));
        @(negedge clk);
        #1 check("all zeros, quarter steps", $signed(reg_rdata), -50);
        present(word(13), johnson(8));
        @(negedge clk);
        #1 check("13 ones, quarter steps", $signed(reg_rdata), 2);
        present(word(14) & ~25'b1_0000_0000_0000, johnson(8));
        @(negedge clk);
        #1 check("13 ones with a bubble, quarter steps", $signed(reg_rdata), 2);

        // With the swap on, a word read while swapped decodes negated
        // Each pass takes three clocks, so the second one meets the other swap.
        write_register(4'd0, 16'b100_0110);
        write_register(4'd0, 16'b100_0111);
        reg_addr = 4'd7;
        repeat (2) begin
            swapped = tdc_swap;
            present(word(15), johnson(8));
            @(negedge clk);
            #1 check($sformatf("15 ones with swap %0d, quarter steps", swapped), $signed(reg_rdata),
                     swapped ? -10 : 10);
            @(negedge clk);
        end

        // First update and its latency
        write_register(4'd0, 16'b110);
        release_loop(word(15), johnson(8));
        check("fine before the first sample", fine, 300);
        present(word(15), johnson(8));
        check("tdc error of 15 ones, quarter steps", dut.loop_filter.error, 10);
        check("fine at the sampling edge", fine, 300);
        @(posedge clk);
        #1 check_range("fine one update later", fine, 301, 302);

        // Count detector
        write_register(4'd0, 16'b110);
        release_loop(word(25), johnson(8));
        present(word(25), johnson(8));
        check("phase at the lock point", dut.phase_next, 0);
        present(word(25), johnson(9));
        check("phase after +1 count", dut.phase_next, 1);
        check("error at +1 count, quarter steps", dut.loop_filter.error, -242);
        @(posedge clk);
        #1 check_range("fine falls at +1 count", fine, 0, 299);
        @(negedge clk);
        present(word(25), johnson(10));
        check("phase after a second count", dut.phase_next, 2);
        check("error at +2 counts, quarter steps", dut.loop_filter.error, -434);
        present(word(25), johnson(10));
        check("phase held", dut.phase_next, 2);

        write_register(4'd0, 16'b110);
        release_loop(word(0), johnson(8));
        present(word(0), johnson(8));
        present(word(0), johnson(7));
        check("phase after -1 count", dut.phase_next, -1);
        check("error at -1 count, quarter steps", dut.loop_filter.error, 242);

        // Large pulls and gains
        present(word(0), johnson(0));
        check("phase after a further -7 counts", dut.phase_next, -8);
        check("error at -8 counts, quarter steps", dut.loop_filter.error, 50 + 4 * 48 * 8);
        write_register(4'd4, {8'd255, 4'd8, 4'd15});
        write_register(4'd0, 16'b110);
        release_loop(word(25), johnson(8));
        present(word(25), johnson(8));
        present(word(25), johnson(15));
        present(word(25), johnson(6));
        check("phase after two advances of +7", dut.phase_next, 14);
        check("error at +14 counts, quarter steps", dut.loop_filter.error, -(50 + 4 * 255 * 14));
        present(word(25), johnson(13));
        check("phase after three advances of +7", dut.phase_next, 21);
        check("error saturated at 16 counts, quarter steps", dut.loop_filter.error, -(50 + 4 * 255 * 16));
        @(posedge clk);
        #1 check("fine at the bottom", fine, 0);
        write_register(4'd4, {8'd100, 4'd8, 4'd3});
        write_register(4'd0, 16'b110);
        release_loop(word(25), johnson(8));
        present(word(25), johnson(8));
        present(word(25), johnson(9));
        @(posedge clk);
        #1 check_range("fine at +1 count with alpha times K of 300", fine, 214, 217);
        write_register(4'd4, {8'd48, 4'd8, 4'd3});

        // Wrap of the index from 15 to 0
        write_register(4'd0, 16'b110);
        release_loop(word(0), johnson(15));
        present(word(0), johnson(15));
        check("phase at index 15", dut.phase_next, 7);
        present(word(0), johnson(0));
        check("phase after the wrap", dut.phase_next, 8);

        // Every legal index and one illegal state
        for (int index = 0; index < 16; index++) begin
            write_register(4'd0, 16'b110);
            release_loop(word(13), johnson(index));
            present(word(13), johnson(index));
            check($sformatf("phase of index %0d", index), dut.phase_next, index - 8);
        end
        write_register(4'd0, 16'b110);
        release_loop(word(13), 8'b0000_0101);
        present(word(13), 8'b0000_0101);
        check("phase of illegal state 00000101", dut.phase_next, -6);

        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
"""

FILTER_BENCH = r"""
`timescale 1ns/1ps

module filter_known_answers;

    logic              clk = 1'b0;
    logic              load = 1'b1;
    logic              update = 1'b0;
    logic signed [6:0] tdc_quarters = '0;
    logic [8:0]        fine;
    logic [18:0]       integrator;

    txclock_loop_filter dut (.clk, .rst_n(1'b1), .load, .load_code(9'd300), .update,
                             .in_zero_count(1'b1), .tdc_quarters, .pull(5'sd0),
                             .count_gain(8'd48), .alpha_quarters(4'd3), .beta_shift(4'd8),
                             .fine, .integrator);

    always #6.4 clk = !clk;

    int checks = 0;
    int expected;

    // Every decoded word plus every dither value, in quarter steps
    initial begin
        for (int quarters = -50; quarters <= 53; quarters++) begin
            load = 1'b1;
            update = 1'b0;
            repeat (2) @(posedge clk);
            #1 load = 1'b0;
            update = 1'b1;
            tdc_quarters = 7'(quarters);
            @(posedge clk);
            #1 update = 1'b0;
            checks++;
            expected = (300 * 1024 + 192 * quarters) >>> 10;
            if (fine == expected && (quarters <= 0 || fine >= 300) && (quarters >= 0 || fine < 300))
                $display("PASS e=%0d quarter steps: fine %0d", quarters, fine);
            else
                $display("FAIL e=%0d quarter steps: fine %0d, want %0d", quarters, fine, expected);

            // beta = 2^-8 LSB a step is one 2^-10 LSB a quarter step
            checks++;
            if (integrator == 300 * 1024 + quarters)
                $display("PASS e=%0d quarter steps: integrator %0d", quarters, integrator);
            else
                $display("FAIL e=%0d quarter steps: integrator %0d, want %0d", quarters, integrator,
                         300 * 1024 + quarters);
            if (quarters == 12 || quarters == -12) begin
                checks++;
                if (quarters > 0 ? (fine == 302 || fine == 303) : (fine == 297 || fine == 298))
                    $display("PASS e=%0d steps: fine %0d", quarters / 4, fine);
                else
                    $display("FAIL e=%0d steps: fine %0d", quarters / 4, fine);
            end
        end
        $display("DONE %0d checks", checks);
        $finish;
    end

endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run(command, cwd):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result, result.stdout + result.stderr


def run_bench(tmp_path, name, text, expected_checks):
    bench = tmp_path / f"{name}.sv"
    bench.write_text(text)
    model = tmp_path / f"{name}.vvp"
    result, log = run([tool("iverilog"), "-g2012", "-I", BENCH_DIR, "-s", name, "-o", model, bench, *RTL],
                      tmp_path)
    assert result.returncode == 0, log
    result, log = run([tool("vvp"), "-n", model], tmp_path)
    print(log)
    assert result.returncode == 0, log
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    passes = [line for line in log.splitlines() if line.startswith("PASS")]
    assert not failures, "\n".join(failures)
    done = re.search(r"^DONE (\d+) checks$", log, re.MULTILINE)
    assert done, "the bench did not finish"
    assert int(done.group(1)) == len(passes) == expected_checks


def test_rtl_compiles_in_icarus(tmp_path):
    assert RTL, "no RTL found"
    result, log = run([tool("iverilog"), "-g2012", "-Wall", "-o", tmp_path / "logic.vvp", *RTL], tmp_path)
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log


def test_rtl_reads_in_yosys(tmp_path):
    script = ("read_slang " + " ".join(str(path) for path in RTL) + " --top txclock_logic; "
              "hierarchy -check -top txclock_logic; proc; check -assert")
    result, log = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert result.returncode == 0, log


def test_logic_known_answers(tmp_path):
    run_bench(tmp_path, "logic_known_answers", LOGIC_BENCH, 50)


def test_filter_first_update(tmp_path):
    run_bench(tmp_path, "filter_known_answers", FILTER_BENCH, 210)


def test_cosim_build_and_hookup(tmp_path):
    tool("iverilog")
    model = cosim.build(tmp_path / "model", coarse=17, fine=300)
    assert Path(model).is_file()
    text = cosim.netlist(model, "x_", vdd=1.2)
    outputs = re.search(r"^alogic \[[^\]]*\] \[([^\]]*)\]", text, re.MULTILINE).group(1).split()
    inverted = [name.removeprefix("~logic_d_") for name in outputs if name.startswith("~")]
    assert inverted == ["coarse4", "coarse0", "fine8", "fine5", "fine3", "fine2", "dcc_code5",
                        "bias_en", "dco_en", "div_en", "buf_en"]
    assert "rise_delay=1e-12" in text and "t_rise=3e-11" in text and "delay=1e-10" in text


def test_cosim_rejects_bad_input(tmp_path):
    with pytest.raises(ValueError):
        cosim.build(tmp_path / "model", coarse=32, fine=300)
    with pytest.raises(ValueError):
        cosim.build(tmp_path / "model", coarse=3, fine=300, rst_ns=0.5)
    with pytest.raises(ValueError):
        cosim.netlist(tmp_path / "missing.vvp", "x_")
    model = cosim.build(tmp_path / "Upper", coarse=3, fine=300)
    with pytest.raises(ValueError):
        cosim.netlist(model, "x_")
    model = cosim.build(tmp_path / "lower", coarse=3, fine=300)
    with pytest.raises(ValueError):
        cosim.netlist(model, {"clk78": "c"})


def test_cosim_log_check():
    good = "txclock_cosim: handover at 1500 ps, coarse 17 fine 300 integrator 300.0000\n"
    cosim.check_log(good)
    with pytest.raises(ValueError):
        cosim.check_log("")
    with pytest.raises(ValueError):
        cosim.check_log("/tmp/x/txclock.vvp: Unable to open input file.\n" + good)
    with pytest.raises(ValueError):
        cosim.check_log(good + "txclock_cosim: error: outputs 0 at the handover, preset 1\n")


def test_cosim_outputs_from_time_zero(tmp_path):
    tool("ngspice")
    model = cosim.build(tmp_path / "model", coarse=17, fine=300, rst_ns=1.5)
    assert model == model.lower(), "pytest gave a path that ngspice would lowercase"
    code = " + ".join(f"{2 ** k}*v(fine{k})" for k in range(9))
    deck = "\n".join([
        "* cosim start",
        ".param vdd=1.2",
        "vclk clk78 0 pulse(0 {vdd} 5n 30p 30p 6.37n 12.8n)",
        *[f"vq{k} q{k} 0 {{vdd}}" for k in range(25)],
        *[f"vs{k} rstate{k} 0 {{vdd}}" for k in range(8)],
        "vdcc dcc_out 0 0",
        cosim.netlist(model, "", vdd="vdd"),
        f"bcode code 0 v=({code})/1.2",
        ".control",
        "tran 10p 40n",
        "meas tran dco_en_min min v(dco_en) from=0 to=40n",
        "meas tran code_min min v(code) from=0 to=17n",
        "meas tran code_max max v(code) from=0 to=17n",
        "meas tran code_end find v(code) at=39n",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "start.sp").write_text(deck)
    result, log = run([tool("ngspice"), "-b", "start.sp"], tmp_path)
    print(log)
    assert result.returncode == 0, log
    cosim.check_log(log)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    assert float(figures["dco_en_min"]) > 1.1
    assert float(figures["code_min"]) == pytest.approx(300, abs=0.01)
    assert float(figures["code_max"]) == pytest.approx(300, abs=0.01)
    # All 25 ones read as +12.5 steps, so the code rises after the first update
    assert float(figures["code_end"]) > 300.5


@pytest.mark.parametrize("ones,first", [(14, 1.5), (11, -1.5)])
def test_cosim_traces_the_filter_output(tmp_path, ones, first):
    tool("ngspice")
    model = cosim.build(tmp_path / "model", coarse=17, fine=262, integ=261.625, rst_ns=1.5,
                        trace=True)
    deck = "\n".join([
        "* cosim trace",
        ".param vdd=1.2",
        "vclk clk78 0 pulse(0 {vdd} 5n 30p 30p 6.37n 12.8n)",
        *[f"vq{k} q{k} 0 {{vdd*{int(k < ones)}}}" for k in range(25)],
        *[f"vs{k} rstate{k} 0 {{vdd}}" for k in range(8)],
        "vdcc dcc_out 0 0",
        cosim.netlist(model, "", vdd="vdd"),
        ".control",
        "tran 10p 45n",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "trace.sp").write_text(deck)
    result, log = run([tool("ngspice"), "-b", "trace.sp"], tmp_path)
    print(log)
    assert result.returncode == 0, log
    cosim.check_log(log)
    traced = re.findall(r"txclock_cosim: update (\d+) ps tdc (\S+) .* y (\S+)", log)
    assert len(traced) >= 2

    # y = I + 3/4 e at the first update, and the integral step e / 256 joins it at the second
    assert [float(tdc) for _, tdc, _ in traced[:2]] == [first, first]
    assert float(traced[0][2]) == pytest.approx(261.625 + 0.75 * first, abs=1e-4)
    assert float(traced[1][2]) == pytest.approx(261.625 + first / 256 + 0.75 * first, abs=1e-4)


def test_cosim_dither_start_from_prbs():
    # PRBS15 from all ones, 1000 clocks to lock
    state = 0x7FFF
    for _ in range(1000):
        state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
    assert cosim.preset_start() == (0, 0, state)
    assert cosim.prbs_after(3, 0x7FFF) == 0x7FF8
    assert cosim.prbs_step(0x7FFF) == 0x7FFE
    assert cosim.prbs_step(0x4000) == 0x0001
    assert cosim.dither_value(0x0101) == 3 and cosim.dither_value(0x0100) == 2


@pytest.mark.parametrize("ones,word,swap", [(14, 1.5, False), (11, -1.5, False), (14, 1.5, True)])
def test_cosim_traces_the_dither(tmp_path, ones, word, swap):
    tool("ngspice")
    model = cosim.build(tmp_path / "model", coarse=17, fine=262, integ=261.625, rst_ns=1.5,
                        trace=True, dither=True, swap=swap)
    _, _, handover_prbs = cosim.preset_start()
    deck = "\n".join([
        "* cosim dither trace",
        ".param vdd=1.2",
        "vclk clk78 0 pulse(0 {vdd} 5n 30p 30p 6.37n 12.8n)",
        *[f"vq{k} q{k} 0 {{vdd*{int(k < ones)}}}" for k in range(25)],
        *[f"vs{k} rstate{k} 0 {{vdd}}" for k in range(8)],
        "vdcc dcc_out 0 0",
        cosim.netlist(model, "", vdd="vdd"),
        ".control",
        "tran 10p 240n",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "trace.sp").write_text(deck)
    result, log = run([tool("ngspice"), "-b", "trace.sp"], tmp_path)
    print(log)
    assert result.returncode == 0, log
    cosim.check_log(log)
    assert f"dither 0 swap 0 prbs {handover_prbs}" in log

    # the first conversion is undithered and unswapped, and the PRBS steps once an update
    traced = re.findall(r"txclock_cosim: update \d+ ps tdc (\S+) error (\S+) .* dither (\d) "
                        r"swap (\d) prbs (\d+)", log)
    assert len(traced) >= 10
    dithers = [int(update[2]) for update in traced]
    swaps = [int(update[3]) for update in traced]
    states = [int(update[4]) for update in traced]
    assert (dithers[0], swaps[0]) == (0, 0)
    assert states[0] == cosim.prbs_step(handover_prbs)
    assert all(after == cosim.prbs_step(before) for before, after in zip(states, states[1:]))

    # the dither registered at one update's edge is converted and read two updates later
    assert dithers[1] == cosim.dither_value(handover_prbs)
    assert dithers[2:] == [cosim.dither_value(state) for state in states[:-2]]
    assert len(set(dithers)) > 1
    assert swaps == ([index % 2 for index in range(len(swaps))] if swap else [0] * len(swaps))

    # every error is the word with its dither added back, negated when swapped
    for tdc, error, dither, swapped, _ in traced:
        assert float(tdc) == word
        assert float(error) == pytest.approx((-1 if swapped == "1" else 1) * (word + int(dither) / 4))
