"""Model against the transistors on a reference phase step"""

import copy
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import step  # noqa: E402
from model.loop import model_error_pct, read_step_csv, step_response, loop_at  # noqa: E402
from model.plant import F_REF, T_REF  # noqa: E402
from model.report import load_params  # noqa: E402

TYPICAL = os.path.join(ROOT, "tests", "cases", "model", "typical.json")
STEP_S = 20e-12


def first_order(step_s=STEP_S, cycles=30, gain=0.2):
    """A first-order loop takes the same fraction of the error back every cycle."""
    return step_s * (1.0 - gain) ** np.arange(cycles)


def write_step_csv(path, errors_s):
    with open(path, "w") as handle:
        handle.write("cycle,time_ns,error_ps\n")
        for cycle, error in enumerate(errors_s):
            handle.write(f"{cycle},{100 + 8 * cycle:.6f},{error * 1e12:.4f}\n")


@pytest.fixture(scope="module")
def typical():
    return load_params(TYPICAL)[1]


def test_known_first_order_step_reads_back_exactly(tmp_path):
    response = first_order()
    path = tmp_path / "step.csv"
    write_step_csv(path, response)
    measured = read_step_csv(path)
    print(f"step: first-order step read back within {np.max(np.abs(measured - response)) * 1e12:.4f} ps")
    assert model_error_pct(response, measured, STEP_S) == pytest.approx(0.0, abs=0.01)
    assert measured[5] == pytest.approx(STEP_S * 0.8 ** 5, abs=1e-16)


@pytest.mark.parametrize("label, transform, expected", [
    ("swapped sign", lambda r: -r, 200.0),
    ("factor of 2", lambda r: 2.0 * r, 100.0),
    ("step of 10 ps", lambda r: 0.5 * r, 50.0),
])
def test_wrong_responses_give_their_known_error(tmp_path, label, transform, expected):
    model = first_order()
    path = tmp_path / "step.csv"
    write_step_csv(path, transform(model))
    error = model_error_pct(model, read_step_csv(path), STEP_S)
    print(f"step: {label} gives {error:.2f} %")
    assert error == pytest.approx(expected, abs=0.01)


def test_plant_step_starts_at_the_step_and_follows_the_linear_loop(typical):
    predicted = step.predict_step(typical, 24.3, STEP_S, 30)
    _, vctrl = step.lock_point(typical, 24.3)
    linear = step_response(loop_at(typical, 24.3), STEP_S, 30)
    difference = np.max(np.abs(predicted - linear))
    print(f"step: plant against the linear loop within {difference * 1e12:.2f} ps, first cycle {predicted[0] * 1e12:.2f} ps")
    assert predicted[0] == pytest.approx(STEP_S, abs=0.3e-12)
    assert np.all(np.diff(predicted[:8]) < 0)
    # The Gm's tanh limit makes the plant a little slower than the linear loop at 20 ps.
    assert difference < 0.1 * STEP_S


def test_plant_step_scales_with_the_step(typical):
    small = step.predict_step(typical, 24.3, 5e-12, 30)
    large = step.predict_step(typical, 24.3, 10e-12, 30)
    assert np.max(np.abs(2 * small - large)) < 0.05 * 10e-12


def test_start_off_the_channel_voltage_adds_a_drift(typical):
    _, vctrl = step.lock_point(typical, 24.3)
    locked = step.predict_step(typical, 24.3, STEP_S, 30, vctrl=vctrl, vlock=vctrl)
    drifting = step.predict_step(typical, 24.3, STEP_S, 30, vctrl=vctrl + 2e-3, vlock=vctrl)
    plain = step.predict_step(typical, 24.3, STEP_S, 30)
    print(f"step: 2 mV above the channel voltage moves the response by up to "
          f"{np.max(np.abs(drifting - locked)) * 1e12:.1f} ps")
    assert np.max(np.abs(locked - plain)) < 0.5e-12
    assert np.max(np.abs(drifting - locked)) > 2e-12


def test_settling_time_is_bounded_and_printed(typical, capsys):
    settling = step.settling_time_s(typical, 24.3)
    assert 100e-9 < settling < 2e-6
    assert step.main(["settle", TYPICAL]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("settle_ns = ")
    assert float(printed.split("=")[1]) == pytest.approx(max(1.5 * settling, 400e-9) * 1e9, abs=1)


def test_compare_prints_one_figure(tmp_path, capsys):
    path = tmp_path / "step.csv"
    write_step_csv(path, first_order())
    assert step.main(["compare", TYPICAL, str(path)]) == 0
    printed = capsys.readouterr().out.strip().splitlines()
    assert len(printed) == 1 and printed[0].startswith("model_error_pct = ")


@pytest.mark.parametrize("text", [
    "",
    "cycle,time_ns,error_ps\n",
    "cycle,time,error\n0,100,20\n",
    "cycle,time_ns,error_ps\n0,100,20\n2,108,19\n",
    "cycle,time_ns,error_ps\n0,100,twenty\n",
    "cycle,time_ns,error_ps\n0,100,nan\n",
    "cycle,time_ns,error_ps\n0,100\n",
])
def test_garbled_step_file_fails_without_a_figure(tmp_path, capsys, text):
    path = tmp_path / "step.csv"
    path.write_text(text)
    assert step.main(["compare", TYPICAL, str(path)]) == 1
    captured = capsys.readouterr()
    assert "model_error_pct" not in captured.out
    assert captured.err.startswith("step: ")


def test_missing_or_garbled_parameters_fail(tmp_path, capsys):
    path = tmp_path / "step.csv"
    write_step_csv(path, first_order())
    garbled = tmp_path / "params.json"
    garbled.write_text('{"plant": ')
    for params in (str(tmp_path / "none.json"), str(garbled)):
        assert step.main(["compare", params, str(path)]) == 1
        assert step.main(["settle", params]) == 1
    assert "=" not in capsys.readouterr().out
    assert step.main(["compare", TYPICAL, str(tmp_path / "none.csv")]) == 1


def plant_course(params, band, observed_count, state, step_s, cycles=30):
    """The locked plant moved by a known state at its first observed edge, with the step after them."""
    start = step.PlantRun(params, band, 24.3)
    for _ in range(step.WARM_CYCLES - observed_count):
        start.edge()
    total = observed_count + cycles
    locked = copy.deepcopy(start)
    quiet = np.array([locked.edge() for _ in range(total)])
    moved = copy.deepcopy(start)
    moved.plant.ring_phase += state[0] * 24.3 * F_REF
    moved.plant.filter.v2 += state[1]
    moved.plant.filter.v1 += state[2]
    errors = np.empty(total)
    for k in range(total):
        if k == observed_count:
            moved.plant.ref_phase_s = step_s
        errors[k] = moved.edge()
    return errors - quiet + np.mean(quiet)


@pytest.fixture(scope="module")
def known_state(typical):
    params, band = step.operating_plant(typical, 24.3)
    truth = (6e-12, 4e-3, 1e-3)
    course = plant_course(params, band, 10, truth, STEP_S)
    predicted, fitted, rms = step.estimate_state(params, band, 24.3, course[:10], STEP_S, 30)
    return truth, course, predicted, fitted, rms


def test_state_estimate_recovers_a_known_state(known_state):
    truth, course, predicted, fitted, rms = known_state
    error = model_error_pct(predicted, course[10:], STEP_S)
    print(f"step: state fitted to {fitted[0] * 1e12:.2f} ps, {fitted[1] * 1e3:.2f} mV, {fitted[2] * 1e3:.2f} mV, "
          f"prediction within {error:.3f} % of the step")
    assert fitted[0] == pytest.approx(truth[0], abs=0.2e-12)
    assert fitted[1] == pytest.approx(truth[1], abs=0.2e-3)
    assert fitted[2] == pytest.approx(truth[2], abs=0.5e-3)
    assert rms < 0.05e-12
    assert error < 1.0


def test_state_estimate_tells_a_wrong_response(known_state):
    _, course, predicted, _, _ = known_state
    after = course[10:] - np.mean(course[:10])
    model = predicted - np.mean(course[:10])
    assert model_error_pct(model, -after, STEP_S) > 150.0
    assert model_error_pct(model, 2.0 * after, STEP_S) > 50.0


@pytest.mark.parametrize("observed", [[5e-12] * 3, [5e-12] * 6 + [math.nan] + [5e-12] * 3, []])
def test_state_estimate_refuses_short_or_garbled_edges(typical, observed):
    params, band = step.operating_plant(typical, 24.3)
    with pytest.raises(ValueError):
        step.estimate_state(params, band, 24.3, observed, STEP_S, 30)


def write_run(path, errors_s, vddd=1.2, dt=10e-12):
    """wrdata file whose sampling edges trail a ring at 25 times f_ref by the given phase errors."""
    period = T_REF / 25
    count = len(errors_s)
    time = np.arange(0.0, (count + 1) * T_REF, dt)
    instants = (np.arange(count) + 0.5) * T_REF + np.asarray(errors_s)
    corners, levels = [0.0], [vddd]
    for instant in instants:
        corners += [instant - 10e-12, instant + 10e-12, instant + 1e-9, instant + 1.02e-9]
        levels += [vddd, 0.0, 0.0, vddd]
    sclk = np.interp(time, corners, levels)
    vring = 0.3 * np.sin(2 * math.pi * time / period)
    columns = [sclk, vring, np.zeros_like(time), np.full_like(time, 0.8), np.zeros_like(time), np.zeros_like(time),
               np.zeros_like(time)]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]), fmt="%.9e")


def test_state_compare_checks_the_step_file_against_the_run(tmp_path, capsys):
    before = 5e-12 + 1e-12 * np.sin(np.arange(13))
    after = 5e-12 + STEP_S * 0.8 ** np.arange(30)
    run = tmp_path / "inlock.dat"
    write_run(run, np.concatenate([before, after]))
    level = np.mean(before[3:])
    good, shifted = tmp_path / "step.csv", tmp_path / "shifted.csv"
    write_step_csv(good, after - level)
    write_step_csv(shifted, after - level + 1e-12)
    common = ["--run", str(run), "--vctrl", "1.0", "--state", "--lead", "13", "--before", "10"]
    assert step.main(["compare", TYPICAL, str(good)] + common) == 0
    printed = capsys.readouterr()
    assert printed.out.startswith("model_error_pct = ") and "only the state is fitted" in printed.err
    assert step.main(["compare", TYPICAL, str(shifted)] + common) == 1
    assert step.main(["compare", TYPICAL, str(good), "--state", "--vctrl", "1.0"]) == 1
    assert step.main(["compare", TYPICAL, str(good)] + common[:-2] + ["--before", "14"]) == 1
    assert "model_error_pct" not in capsys.readouterr().out


# time to meet the lock test

def test_lock_time_of_a_held_error_is_its_length():
    errors = np.where(np.arange(200) < 25, 20e-12, 0.0)
    assert step.time_to_lock(errors) == pytest.approx(25 * T_REF)
    assert step.time_to_lock(np.zeros(200)) == 0.0


@pytest.mark.parametrize("early_ps, late_ps", [(30.0, 15.0), (15.0, 30.0)])
def test_lock_time_takes_the_last_failing_window(early_ps, late_ps):
    # The later error sets the time whichever of the two is larger
    k = np.arange(200)
    errors = np.where(k < 10, early_ps * 1e-12, 0.0) + np.where((k >= 40) & (k < 45), late_ps * 1e-12, 0.0)
    assert step.time_to_lock(errors) == pytest.approx(45 * T_REF)


def ramp_then_flat(cycles=200, until=30, slope=0.5e-12):
    """0.5 ps a cycle is 62.5 ppm, inside the 10 ps band over ten edges but over 50 ppm."""
    k = np.arange(cycles)
    return slope * np.minimum(k, until - 1)


def test_lock_time_counts_the_frequency_error():
    # Windows from edge 22 on drift 3.5 ps over nine periods (48.6 ppm), edge 21's drifts 4 ps (55.6 ppm)
    errors = ramp_then_flat()
    assert step.time_to_lock(errors) == pytest.approx(22 * T_REF)
    assert step.time_to_lock(-errors) == pytest.approx(22 * T_REF)
    assert step.time_to_lock(errors, ppm=100.0) == 0.0


def test_lock_time_takes_the_residue_pattern_out_of_the_frequency():
    # A 4 ps sawtooth of ten edges moves the sampling edges by 55.6 ppm a window, not the ring
    pattern = 4e-12 * (np.arange(200) % 10) / 9
    errors = ramp_then_flat() + pattern
    with pytest.raises(ValueError):
        step.time_to_lock(errors)
    assert step.time_to_lock(errors, pattern) == pytest.approx(22 * T_REF)


@pytest.mark.parametrize("errors, pattern", [
    (np.zeros(5), None),
    (np.concatenate([np.zeros(50), [math.nan], np.zeros(50)]), None),
    (np.zeros(100), np.zeros(90)),
    (np.where(np.arange(100) > 95, 20e-12, 0.0), None),
])
def test_lock_time_refuses_short_garbled_or_unsettled_errors(errors, pattern):
    with pytest.raises(ValueError):
        step.time_to_lock(errors, pattern)


def test_start_errors_reach_the_plant_with_their_signs(typical):
    period = 1 / (24.3 * F_REF)
    drift = {}
    for ppm in (300.0, -300.0):
        errors, quiet = step.start_errors(typical, 24.3, 0.0, ppm)
        drift[ppm] = (errors[1] - quiet[1]) - (errors[0] - quiet[0])
    phase, quiet = step.start_errors(typical, 24.3, 0.2, 0.0)
    print(f"step: first cycle drifts {drift[300.0] * 1e12:.2f} and {drift[-300.0] * 1e12:.2f} ps, "
          f"phase start {(phase[0] - quiet[0]) * 1e12:.2f} ps")
    assert drift[300.0] == pytest.approx(300e-6 * T_REF, rel=0.2)
    assert drift[-300.0] == pytest.approx(-300e-6 * T_REF, rel=0.2)
    assert phase[0] - quiet[0] == pytest.approx(0.2 * period, abs=1e-12)


def test_settle_command_takes_both_start_errors(typical, capsys):
    times = {}
    for error, ppm in ((0.2, 300.0), (0.2, -300.0), (0.0, 300.0), (0.0, 0.0)):
        times[(error, ppm)] = step.settling_time_s(typical, 24.3, error, ppm)
    print(f"step: lock times {', '.join(f'{key}: {value * 1e9:.0f} ns' for key, value in times.items())}")
    assert times[(0.0, 0.0)] == 0.0
    assert times[(0.0, 300.0)] > 100e-9
    assert times[(0.2, 300.0)] != times[(0.2, -300.0)]
    assert step.main(["settle", TYPICAL, "--error", "0.2", "--ppm", "300"]) == 0
    printed = float(capsys.readouterr().out.split("=")[1])
    assert printed == pytest.approx(max(1.5 * times[(0.2, 300.0)], 400e-9) * 1e9, abs=1)
    assert step.main(["settle", TYPICAL, "--error", "0", "--ppm", "0"]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == 400
    with pytest.raises(SystemExit):
        step.main(["settle", TYPICAL, "--ppm", "three hundred"])
