"""Loop model in Verilator: lock, transfer and checks"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_run  # noqa: E402

TT = os.path.join(ROOT, "model", "params", "tt.json")


@pytest.fixture
def parameters():
    return model_run.load_parameters(TT)


def centred_case(parameters, **extra):
    case = {"updates": 4000, "release": model_run.RELEASE_UPDATE,
            "band_shift_hz": -model_run.nominal_residual(parameters),
            "write": [model_run.CONTROL_UPDATE, model_run.CONTROL_ADDRESS, model_run.CONTROL_NO_DUTY]}
    case.update(extra)
    return case


def test_model_locks_at_32_times_the_reference(binary, parameters, tmp_path):
    case = centred_case(parameters, stop_after_lock=512, trace_from=0)
    summary, trace = model_run.run_case(parameters, case, tmp_path, "lock", trace=True)
    print(f"lock after {summary['lock_time_us']:.2f} us, coarse {summary['final_coarse']:.0f}")
    assert 2 < summary["lock_time_us"] < 20
    assert summary["lol_updates"] == 0 and summary["cal_fail_update"] < 0

    # the last 512 updates average 5.000 GHz and sit in the middle of the TDC
    tail = slice(-512, None)
    frequency = trace["freq_hz"][tail].mean()
    error = trace["ones"][tail].mean() - 12.5
    print(f"in lock: {frequency / 1e9:.6f} GHz, mean TDC error {error:+.2f} steps")
    assert frequency == pytest.approx(5e9, abs=0.1e6)
    assert abs(error) < 1.5
    assert summary["final_coarse"] == 16


def test_model_sets_cal_fail_without_a_band(binary, parameters, tmp_path):
    # lowest band 80 MHz above 5 GHz, beyond the fine half-span
    case = centred_case(parameters, band_shift_hz=5e9 + 80e6 - parameters["band_hz"][0])
    summary, _ = model_run.run_case(parameters, case, tmp_path, "no_band")
    print(f"cal_fail at update {summary['cal_fail_update']:.0f}, lock at {summary['first_lock_update']:.0f}")
    assert summary["cal_fail_update"] > 0
    assert summary["first_lock_update"] < 0


def test_model_transfer_is_low_pass_from_the_reference(binary, parameters, tmp_path):
    offsets, reference, dco = model_run.closed_loop_transfer(
        parameters, [0.1e6, 8e6], tmp_path, amplitude_ps=4 * parameters["tdc_step_ps"][0])
    print("reference " + ", ".join(f"{abs(h):.3f}" for h in reference)
          + "; DCO " + ", ".join(f"{abs(h):.3f}" for h in dco))
    assert 0.85 < abs(reference[0]) < 1.2 and abs(reference[1]) < 0.25
    assert abs(dco[0]) < 0.25 and 0.8 < abs(dco[1]) < 1.25


def test_model_bandwidth_follows_the_fine_gain(binary, parameters, tmp_path):
    offsets = [model_run.coherent(f) for f in model_run.OFFSETS_HZ]
    amplitude = 4 * parameters["tdc_step_ps"][0]
    doubled = dict(parameters, fine_bit_hz=[2 * g for g in parameters["fine_bit_hz"]])
    figures = []
    for label, table in [("as measured", parameters), ("doubled", doubled)]:
        transfer = model_run.sweep_transfer(table, tmp_path, offsets, amplitude, label.split()[0], 2)
        figures.append(model_run.bandwidth_and_peaking(offsets, np.abs(transfer))[0])
        print(f"fine gain {label}: {figures[-1] / 1e6:.3f} MHz")
    assert 1.5 < figures[1] / figures[0] < 2.5


def test_model_outputs_do_not_follow_the_initial_state(binary, parameters, tmp_path):
    assert model_run.reset_check(parameters, tmp_path) == 0


def test_model_fails_on_a_missing_or_garbled_parameter(binary, parameters, tmp_path):
    short = {name: values for name, values in parameters.items() if name != "dither_step_ps"}
    with pytest.raises(model_run.ModelError, match="dither_step_ps"):
        model_run.run_case(short, centred_case(parameters), tmp_path, "short")
    no_offset = {name: values for name, values in parameters.items() if name != "tdc_offset_ps"}
    with pytest.raises(model_run.ModelError, match="missing parameter tdc_offset_ps"):
        model_run.run_case(no_offset, centred_case(parameters), tmp_path, "no_offset")
    falling = dict(parameters, tdc_threshold_ps=parameters["tdc_threshold_ps"][::-1])
    with pytest.raises(model_run.ModelError, match="thresholds"):
        model_run.run_case(falling, centred_case(parameters), tmp_path, "falling")
    with pytest.raises(model_run.ModelError, match="not a number"):
        model_run.run_case(parameters, centred_case(parameters, ref_mod_ps="one"), tmp_path, "word")


def test_model_duty_calibration_trims_to_50(binary, parameters, tmp_path):
    duty, failed = model_run.duty_case(parameters, tmp_path)
    print(f"duty {duty:.3f} %, cal_fail {failed}")
    assert not failed
    assert abs(duty - 50) <= 1.5
