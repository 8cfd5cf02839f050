# Loop measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loopmeasure"
SCRIPT = ROOT / "model" / "loopmeasure.py"
sys.path.insert(0, str(ROOT / "model"))

import loopmeasure as lm  # noqa: E402

F_REF = 125e6
RATIO = 24.3
F_RING = RATIO * F_REF
PS = 1e-12


def uneven_grid(t_end, f, seed):
    # Draw steps between 0.3 and 1 of T/50, as trap does with a maximum step
    rng = np.random.default_rng(seed)
    step = 1.0 / (50 * f)
    steps = step * rng.uniform(0.3, 1.0, size=int(t_end / step * 2) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def edge_wave(t, falls, high_time, vdd, edge=40 * PS):
    # Build a CMOS clock that rises high_time before each given instant and falls at it
    knots = [0.0]
    levels = [0.0]
    for fall in falls:
        rise = fall - high_time
        if rise > knots[-1] + edge:
            knots += [rise - edge / 2, rise + edge / 2]
            levels += [0.0, vdd]
        knots += [fall - edge / 2, fall + edge / 2]
        levels += [vdd, 0.0]
    return np.interp(t, knots, levels)


def locked_waves(t, errors, phase=0.1e-9, offset=2.0e-9, f_ring=F_RING):
    # Place each sampling instant on a ring crossing, the way the DTC does, then add its error
    crossings = phase + np.arange(int(t[-1] * f_ring) + 2) / f_ring
    starts = offset + np.arange(len(errors)) / F_REF
    nearest = crossings[np.searchsorted(crossings, starts)]
    instants = nearest + np.asarray(errors)
    sclk = edge_wave(t, instants, 3e-9, 1.2)
    vring = 0.3 * np.sin(2 * np.pi * f_ring * (t - phase))
    return sclk, vring, instants


def write_wrdata(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


# crossings

def test_crossing_of_delayed_sine():
    f = 3.1e9
    delay = 37.3 * PS
    t = uneven_grid(5e-9, f, 1)
    v = 0.25 * np.sin(2 * np.pi * f * (t - delay))
    rises = lm.crossings(t, v, 0.0, "rise")
    falls = lm.crossings(t, v, 0.0, "fall")
    periods = np.arange(len(rises))
    print(f"rise error {np.max(np.abs(rises - delay - periods / f)) / PS:.4f} ps")
    assert np.max(np.abs(rises - delay - periods / f)) < 0.1 * PS
    assert np.max(np.abs(falls - delay - (periods[:len(falls)] + 0.5) / f)) < 0.1 * PS


def test_crossing_hysteresis_ignores_glitch():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    v = np.array([-1.0, -0.2, 0.01, -0.01, 0.5, 1.0, -1.0, 1.0])
    assert np.allclose(lm.crossings(t, v, 0.0, "rise"), [1.952381, 3.019608, 6.5], atol=1e-6)
    assert np.allclose(lm.crossings(t, v, 0.0, "rise", hysteresis=0.1), [1.952381, 6.5], atol=1e-6)


def test_crossing_rejects_bad_edge():
    with pytest.raises(ValueError):
        lm.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# phase_errors and static_error

@pytest.mark.parametrize("error_ps", [7.0, -7.0, 14.0])
def test_phase_error_sign_and_size(error_ps):
    t = uneven_grid(100e-9, F_RING, 2)
    errors = np.full(10, error_ps * PS)
    sclk, vring, instants = locked_waves(t, errors)
    found_instants, found = lm.phase_errors(t, sclk, vring, 1.2)
    print(f"error {error_ps} ps measured {np.mean(found) / PS:.4f} ps")
    assert len(found) == 10
    assert np.max(np.abs(found_instants - instants)) < 0.1 * PS
    assert np.max(np.abs(found - error_ps * PS)) < 0.1 * PS


def test_phase_error_uses_falling_edge_of_sclk():
    t = uneven_grid(60e-9, F_RING, 3)
    sclk, vring, _ = locked_waves(t, np.zeros(6))
    _, found = lm.phase_errors(t, sclk, vring, 1.2)
    _, rising = lm.phase_errors(t, 1.2 - sclk, vring, 1.2)
    assert np.max(np.abs(found)) < 0.1 * PS
    assert np.min(np.abs(rising)) > 5 * PS


def test_static_error_is_signed_mean():
    assert lm.static_error(np.array([1.0, 2.0, 6.0]) * PS) == pytest.approx(3.0 * PS)
    assert lm.static_error(np.array([-1.0, -2.0, -6.0]) * PS) == pytest.approx(-3.0 * PS)
    with pytest.raises(ValueError):
        lm.static_error([])


# mean_frequency and locked

@pytest.mark.parametrize("f", [2.5e9, 3.5e9])
def test_mean_frequency(f):
    t = uneven_grid(60e-9, f, 4)
    v = 0.2 * np.sin(2 * np.pi * f * t + 0.3)
    measured = lm.mean_frequency(t, v, 10e-9, 50e-9)
    print(f"{f / 1e9} GHz measured {(measured / f - 1) * 1e6:.3f} ppm off")
    assert abs(measured / f - 1) < 1e-6


def test_locked_signal_with_wander():
    t = uneven_grid(280e-9, F_RING, 5)
    wander = 1.5 * PS * np.sin(2 * np.pi * np.arange(34) / 11)
    sclk, vring, _ = locked_waves(t, 4 * PS + wander)
    instants, errors = lm.phase_errors(t, sclk, vring, 1.2)
    window = errors[(instants >= 10e-9) & (instants < 266e-9)]
    f_mean = lm.mean_frequency(t, vring, 10e-9, 266e-9)
    assert len(window) == 32
    assert np.ptp(window) == pytest.approx(3 * PS, abs=0.3 * PS)
    assert lm.locked(window, f_mean, F_RING) == 1


def test_unlocked_signal_with_large_wander():
    t = uneven_grid(280e-9, F_RING, 6)
    wander = 7.5 * PS * np.sin(2 * np.pi * np.arange(34) / 11)
    sclk, vring, _ = locked_waves(t, wander)
    instants, errors = lm.phase_errors(t, sclk, vring, 1.2)
    window = errors[(instants >= 10e-9) & (instants < 266e-9)]
    assert lm.locked(window, lm.mean_frequency(t, vring, 10e-9, 266e-9), F_RING) == 0


def test_lock_limits():
    steady = np.full(32, 4 * PS)
    assert lm.locked(steady, F_RING * (1 + 30e-6), F_RING) == 1
    assert lm.locked(steady, F_RING * (1 + 100e-6), F_RING) == 0
    assert lm.locked(steady, F_RING * (1 - 100e-6), F_RING) == 0
    assert lm.locked(steady + np.linspace(0, 9, 32) * PS, F_RING, F_RING) == 1
    assert lm.locked(steady + np.linspace(0, 15, 32) * PS, F_RING, F_RING) == 0
    assert lm.locked(steady + np.linspace(15, 0, 32) * PS, F_RING, F_RING) == 0


def test_ring_off_frequency_reads_unlocked():
    t = uneven_grid(280e-9, F_RING, 7)
    f = F_RING * (1 + 100e-6)
    vring = 0.3 * np.sin(2 * np.pi * f * t)
    assert lm.locked(np.zeros(32), lm.mean_frequency(t, vring, 10e-9, 266e-9), F_RING) == 0


# ref_spur_dbc

SPUR_T0 = 10e-9
SPUR_T1 = SPUR_T0 + 32 / F_REF


@pytest.fixture(scope="module")
def spur_grid():
    return uneven_grid(SPUR_T1 + 5e-9, F_RING, 8)


@pytest.mark.parametrize("ratio", [20.0, 24.3, 27.77])
def test_spur_of_phase_modulated_carrier(ratio):
    f = ratio * F_REF
    t = uneven_grid(SPUR_T1 + 5e-9, f, 8)
    beta = 0.02
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    vout = 0.24 * np.sin(2 * np.pi * f * t + beta * np.sin(2 * np.pi * F_REF * t))
    measured = lm.ref_spur_dbc(t, vout, SPUR_T0, SPUR_T1)
    print(f"spur expected {expected:.2f} dBc measured {measured:.2f} dBc")
    assert measured == pytest.approx(expected, abs=1.0)


def test_spur_floor_of_clean_carrier(spur_grid):
    t = spur_grid
    vout = 0.24 * np.tanh(2.5 * np.sin(2 * np.pi * F_RING * t))
    measured = lm.ref_spur_dbc(t, vout, SPUR_T0, SPUR_T1)
    print(f"floor {measured:.1f} dBc")
    assert measured < -60


@pytest.mark.parametrize("upper_dbc, lower_dbc", [(-34.0, -50.0), (-50.0, -34.0)])
def test_spur_takes_larger_sideband(spur_grid, upper_dbc, lower_dbc):
    t = spur_grid
    carrier = 0.24 * np.sin(2 * np.pi * F_RING * t)
    upper = 0.24 * 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (F_RING + F_REF) * t + 1.0)
    lower = 0.24 * 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (F_RING - F_REF) * t + 2.0)
    measured = lm.ref_spur_dbc(t, carrier + upper + lower, SPUR_T0, SPUR_T1)
    assert measured == pytest.approx(-34.0, abs=1.0)


def test_spur_ignores_nearby_fractional_spurs(spur_grid):
    t = spur_grid
    vout = 0.24 * np.sin(2 * np.pi * F_RING * t)
    vout += 0.24 * 10 ** (-50 / 20) * np.sin(2 * np.pi * (F_RING + F_REF) * t)
    for offset in (-137.5e6, -112.5e6, 112.5e6, 137.5e6):
        vout += 0.24 * 10 ** (-40 / 20) * np.sin(2 * np.pi * (F_RING + offset) * t)
    measured = lm.ref_spur_dbc(t, vout, SPUR_T0, SPUR_T1)
    print(f"spur with fractional neighbours {measured:.2f} dBc")
    assert measured == pytest.approx(-50.0, abs=1.0)


def test_spur_needs_enough_cycles(spur_grid):
    vout = np.sin(2 * np.pi * F_RING * spur_grid)
    with pytest.raises(ValueError):
        lm.ref_spur_dbc(spur_grid, vout, SPUR_T0, SPUR_T0 + 4 / F_REF)


# power_mw

def test_power_of_pulsed_current():
    fine = np.arange(1000) * 1 * PS
    coarse = 1e-9 + np.arange(140) * 50 * PS
    period = np.concatenate((fine, coarse))
    t = np.concatenate([period + cycle * 8e-9 for cycle in range(5)] + [[40e-9]])
    pulse = np.where(np.mod(np.round(t / PS), 8000) < 1000, 20e-3, 0.0)
    i_vdda = 10e-3 + pulse
    i_vddd = np.full_like(t, 5e-3)
    measured = lm.power_mw(t, i_vdda, i_vddd, 2.5, 1.2, 8e-9, 40e-9)
    expected = 2.5 * 12.5 + 1.2 * 5.0
    print(f"power expected {expected:.3f} mW measured {measured:.3f} mW")
    assert measured == pytest.approx(expected, rel=0.01)
    swapped = lm.power_mw(t, i_vddd, i_vdda, 2.5, 1.2, 8e-9, 40e-9)
    assert abs(swapped / expected - 1) > 0.2


def test_power_clips_window_ends():
    t = np.array([0.0, 1.0, 3.0, 7.0, 10.0]) * 1e-9
    ramp = t / 10e-9 * 20e-3
    measured = lm.power_mw(t, ramp, np.zeros_like(t), 2.5, 1.2, 2e-9, 6e-9)
    assert measured == pytest.approx(2.5 * 8.0, rel=1e-9)


# out_swing_mvppd

def test_swing_of_sine():
    t = uneven_grid(40e-9, F_RING, 9)
    vout = 0.25 * np.sin(2 * np.pi * F_RING * t)
    measured = lm.out_swing_mvppd(t, vout, 5e-9, 35e-9)
    print(f"swing measured {measured:.2f} mVppd")
    assert measured == pytest.approx(500.0, rel=0.002)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_swing_is_mean_of_cycles(first, second):
    t = uneven_grid(40e-9, F_RING, 10)
    amplitude = np.where(t < 20e-9 + 0.1 / F_RING, first, second)
    vout = amplitude * np.sin(2 * np.pi * F_RING * t)
    edges = lm.crossings(t, vout, 0.0, "rise")
    measured = lm.out_swing_mvppd(t, vout, edges[2] - 1 * PS, edges[-3] + 1 * PS)
    starts = edges[2:-3]
    before = np.count_nonzero(starts < 20e-9)
    expected = 2e3 * (first * before + second * (len(starts) - before)) / len(starts)
    assert measured == pytest.approx(expected, rel=0.003)


def test_swing_ignores_one_glitch():
    t = uneven_grid(40e-9, F_RING, 11)
    vout = 0.25 * np.sin(2 * np.pi * F_RING * t)
    vout[np.argmin(np.abs(t - 20e-9))] += 0.5
    measured = lm.out_swing_mvppd(t, vout, 5e-9, 35e-9)
    assert measured == pytest.approx(500.0, rel=0.01)


# step_response

def test_step_response_is_referred_to_before():
    before = np.array([5.0, 5.2, 4.8]) * PS
    after = np.array([25.0, 15.0, 10.0]) * PS
    assert np.allclose(lm.step_response(before, after), np.array([20.0, 10.0, 5.0]) * PS)
    with pytest.raises(ValueError):
        lm.step_response([], after)


# read_wrdata

def test_read_good_file():
    waves = lm.read_wrdata(CASES / "good.txt", lm.VECTORS)
    assert np.allclose(waves["t"], [0.0, 5e-12, 7e-12, 13e-12])
    assert np.allclose(waves["sclk"], [1.2, 1.2, 0.6, 0.0])
    assert np.allclose(waves["i_vdda"], [15e-3, 16e-3, 17e-3, 16e-3])
    assert np.allclose(waves["i_vddd"], [4e-3, 4e-3, 4.1e-3, 4e-3])


def test_read_merges_equal_time_stamps(tmp_path):
    lines = (CASES / "good.txt").read_text().splitlines()
    path = tmp_path / "repeat.txt"
    path.write_text("\n".join(lines[:2] + [lines[1]] + lines[2:]) + "\n")
    assert len(lm.read_wrdata(path, lm.VECTORS)["t"]) == 4


BAD_FILES = ["missing.txt", "empty.txt", "wrong_columns.txt", "text.txt", "nan.txt", "falling_time.txt",
             "unequal_time.txt", "truncated.txt"]


@pytest.mark.parametrize("name", BAD_FILES)
def test_read_rejects_bad_file(name):
    with pytest.raises(ValueError) as caught:
        lm.read_wrdata(CASES / name, lm.VECTORS)
    print(f"{name}: {caught.value}")


def test_read_rejects_one_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text((CASES / "good.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        lm.read_wrdata(path, lm.VECTORS)


# Command line

def cli_args(path, *extra):
    return [str(path), "--vdda", "2.5", "--vddd", "1.2", "--ratio", str(RATIO), "--settle-ns", "20",
            "--cycles", "32", *extra]


@pytest.fixture(scope="module")
def bench_file(tmp_path_factory):
    # Lock with the ring 6 ps late, then step the reference by 20 ps before cycle 35
    t = uneven_grid(360e-9, F_RING, 12)
    cycle = np.arange(44)
    settled = -6 * PS + 0.5 * PS * np.sin(cycle)
    errors = settled + np.where(cycle >= 35, 20 * PS * np.exp(-(cycle - 35) / 8.0), 0.0)
    sclk, vring, _ = locked_waves(t, errors, offset=2.5e-9)
    vout = 0.24 * np.sin(2 * np.pi * F_RING * t + 0.004 * np.sin(2 * np.pi * F_REF * t))
    vctrl = np.full_like(t, 0.9)
    i_vdda = np.full_like(t, 16e-3)
    i_vddd = np.full_like(t, 3e-3)
    path = tmp_path_factory.mktemp("bench") / "loop.txt"
    write_wrdata(path, t, [sclk, vring, vout, vctrl, i_vdda, i_vddd])
    return path


def test_cli_prints_figures(bench_file, capsys):
    assert lm.main(cli_args(bench_file)) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["locked", "static_error_ps", "ref_spur_dbc", "power_mw", "out_swing_mvppd",
                     "phase_offset_ps", "vctrl_v"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    print(figures)
    assert figures["locked"] == 1
    assert figures["static_error_ps"] == pytest.approx(6.0, abs=0.2)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * np.log10(jv(1, 0.004) / jv(0, 0.004)), abs=1.0)
    assert figures["power_mw"] == pytest.approx(2.5 * 16 + 1.2 * 3, rel=1e-6)
    assert figures["out_swing_mvppd"] == pytest.approx(480.0, rel=0.002)
    assert figures["phase_offset_ps"] == pytest.approx(-6.0, abs=0.2)
    assert figures["vctrl_v"] == pytest.approx(0.9, abs=1e-6)


def test_cli_writes_step_response(bench_file, tmp_path, capsys):
    out = tmp_path / "step.csv"
    step_ns = 2.5 + 35 * 8 - 1.0
    assert lm.main(cli_args(bench_file, "--step-ns", str(step_ns), "--step-cycles", "8",
                            "--step-out", str(out))) == 0
    rows = np.loadtxt(out, delimiter=",", skiprows=1)
    assert out.read_text().startswith("cycle,time_ns,error_ps\n")
    assert len(rows) == 8
    settled = 0.5 * (np.sin(np.arange(35, 43)) - np.mean(np.sin(np.arange(3, 35))))
    expected = 20 * np.exp(-np.arange(8) / 8.0) + settled
    assert np.allclose(rows[:, 2], expected, atol=0.1)


def test_step_half_a_period_after_ref_starts_at_stepped_edge(bench_file, tmp_path, capsys):
    # Sample 1.07 ns after REF, as at slow, and step REF 1 ns or half a period after edge 34
    ref = 2.5 + 34 * 8 - 1.07
    rows = {}
    for name, step_ns in (("early", ref + 1.0), ("half", ref + 4.0)):
        out = tmp_path / f"step_{name}.csv"
        assert lm.main(cli_args(bench_file, "--step-ns", str(step_ns), "--step-cycles", "8",
                                "--step-out", str(out))) == 0
        rows[name] = np.loadtxt(out, delimiter=",", skiprows=1)
    print(f"first row {rows['early'][0, 2]:.2f} ps with the early step, {rows['half'][0, 2]:.2f} ps at half a period")
    assert abs(rows["early"][0, 2]) < 2.0
    assert rows["half"][0, 2] == pytest.approx(20.0, abs=1.0)
    assert rows["half"][0, 1] == pytest.approx(2.5 + 35 * 8, abs=0.1)


def test_cli_step_past_end_fails(bench_file, tmp_path, capsys):
    out = tmp_path / "step.csv"
    assert lm.main(cli_args(bench_file, "--step-ns", "300", "--step-out", str(out))) != 0
    captured = capsys.readouterr()
    assert captured.out == ""


def test_cli_window_past_end_fails(bench_file, capsys):
    assert lm.main(cli_args(bench_file)[:-4] + ["--settle-ns", "200", "--cycles", "32"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


@pytest.mark.parametrize("name", ["missing.txt", "wrong_columns.txt", "text.txt", "falling_time.txt"])
def test_cli_rejects_bad_file(name, capsys):
    assert lm.main(cli_args(CASES / name)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_script_exit_status():
    run = subprocess.run([sys.executable, str(SCRIPT), *cli_args(CASES / "text.txt")],
                         capture_output=True, text=True)
    print(run.stderr.strip())
    assert run.returncode == 1
    assert run.stdout == ""


# runs started in lock

def _pulses(t, starts, width, vdd, edge=20 * PS):
    knots = [0.0]
    levels = [0.0]
    for start in starts:
        knots += [start, start + edge, start + width, start + width + edge]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(t, knots, levels)


@pytest.mark.parametrize("counts", [[24, 24, 25, 24, 24, 25, 24, 24, 25, 24], [25, 24, 24, 25, 24, 24, 25, 24, 24, 24]])
def test_divider_counts_known_sequence(counts):
    t = uneven_grid(100e-9, F_RING, 11)
    vring = 0.3 * np.sin(2 * np.pi * F_RING * (t - 0.1e-9))
    div = _pulses(t, 0.1e-9 + (2 + np.cumsum([0] + counts)) / F_RING + 0.25 / F_RING, 1.0e-9, 1.2)
    measured = lm.divider_counts(t, div, vring, 1.2)
    assert list(measured) == counts


@pytest.mark.parametrize("shift", [15 * PS, -15 * PS])
def test_divider_counts_with_lag_near_a_ring_period(shift):
    # The swallow cycles' edges come 15 ps later (or earlier) than the others, across a ring crossing.
    counts = [24, 24, 25, 24, 24, 25, 24, 24, 25, 24]
    moved = [0.0] + [shift if count == 25 else 0.0 for count in counts]
    t = uneven_grid(100e-9, F_RING, 11)
    vring = 0.3 * np.sin(2 * np.pi * F_RING * (t - 0.1e-9))
    # the pulse crosses half the rail 10 ps after its start
    starts = 0.1e-9 + (2 + np.cumsum([0] + counts)) / F_RING + 1.0 / F_RING - shift / 2 - 10 * PS + np.array(moved)
    div = _pulses(t, starts, 1.0e-9, 1.2)
    assert list(lm.divider_counts(t, div, vring, 1.2)) == counts


def test_divider_counts_keep_a_slipped_cycle():
    # One edge a whole ring period late reads as 25 and then 23 in place of 24 and 24.
    counts = [24, 24, 25, 24, 24, 25, 24, 24, 25, 24]
    starts = 0.1e-9 + (2 + np.cumsum([0] + counts)) / F_RING + 0.25 / F_RING
    starts[4] += 1 / F_RING
    t = uneven_grid(100e-9, F_RING, 11)
    vring = 0.3 * np.sin(2 * np.pi * F_RING * (t - 0.1e-9))
    div = _pulses(t, starts, 1.0e-9, 1.2)
    measured = list(lm.divider_counts(t, div, vring, 1.2))
    assert measured == [24, 24, 25, 25, 23, 25, 24, 24, 25, 24]
    assert lm.counts_ok(measured, 24, 24.3) == 0


def test_counts_ok_accepts_fractional_pattern():
    assert lm.counts_ok([24, 24, 25, 24, 24, 25, 24, 24, 25, 24], 24, 24.3) == 1


@pytest.mark.parametrize("counts", [[48] * 10, [12] * 10, [23, 24, 25, 24, 24, 25, 24, 24, 25, 24], [25] * 10, [24] * 10])
def test_counts_ok_rejects_wrong_counts(counts):
    # A factor of 2, a count outside N_int and N_int + 1, or a sum off the ratio
    assert lm.counts_ok(counts, 24, 24.3) == 0


def test_counts_ok_rejects_empty():
    with pytest.raises(ValueError):
        lm.counts_ok([], 24, 24.3)


def test_mean_value_of_ramp():
    # A ramp from 0.8 to 1.0 V over 100 ns averages 0.85 V over its first half
    t = uneven_grid(100e-9, F_RING, 14)
    v = 0.8 + 0.2 * t / 100e-9
    assert lm.mean_value(t, v, 0.0, 50e-9) == pytest.approx(0.85, abs=1e-6)
    assert lm.mean_value(t, v, 40e-9, 90e-9) == pytest.approx(0.93, abs=1e-6)
    assert lm.mean_value(t, 2 * v, 0.0, 50e-9) == pytest.approx(1.7, abs=2e-6)


def test_mean_value_rejects_window_outside_record():
    t = uneven_grid(100e-9, F_RING, 14)
    with pytest.raises(ValueError):
        lm.mean_value(t, np.ones_like(t), 50e-9, 150e-9)


@pytest.mark.parametrize("step_ps", [20.0, -20.0])
def test_correction_sign_of_settling_loop(step_ps):
    # An error that jumps with the step and decays back reads right for either sign
    cycles = np.arange(48)
    response = step_ps * PS * np.exp(-cycles / 7.0)
    assert lm.correction_sign_ok(response, step_ps * PS) == 1
    assert lm.correction_sign_ok(-response, step_ps * PS) == 0


def test_correction_sign_catches_growing_error():
    cycles = np.arange(48)
    response = 20 * PS * (1 + cycles / 10.0)
    assert lm.correction_sign_ok(response, 20 * PS) == 0


def test_phase_error_at_picks_nearest_instant():
    t = uneven_grid(60e-9, F_RING, 12)
    sclk, vring, instants = locked_waves(t, np.array([3.0, -6.0, 9.0, 4.0]) * PS)
    assert lm.phase_error_at(t, sclk, vring, 1.2, instants[2] + 0.5e-9) == pytest.approx(9.0 * PS, abs=0.05 * PS)
    assert lm.phase_error_at(t, sclk, vring, 1.2, instants[1] - 0.5e-9) == pytest.approx(-6.0 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError):
        lm.phase_error_at(t, sclk, vring, 1.2, 200e-9)


def in_lock_file(path, settled_ps, final_ps, odd_count_at=None):
    # Start in lock, step the reference by 20 ps before cycle 12, and divide by 24 and 25 in turn
    t = uneven_grid(520e-9, F_RING, 13)
    cycle = np.arange(64)
    after = np.clip(cycle - 12, 0, None)
    errors = np.where(cycle >= 12, final_ps * PS + (settled_ps - final_ps) * PS * np.exp(-after / 6.0),
                      settled_ps * PS)
    errors = errors + np.where(cycle >= 12, 20 * PS * np.exp(-after / 6.0), 0.0)
    sclk, vring, instants = locked_waves(t, errors, offset=2.5e-9)
    counts = [24 + (k % 10 in (2, 5, 8)) for k in range(66)]
    if odd_count_at is not None:
        counts[odd_count_at] = 23
        counts[odd_count_at + 1] = 26
    div = _pulses(t, 0.1e-9 + (1 + np.cumsum([0] + counts)) / F_RING + 0.25 / F_RING, 1.0e-9, 1.2)
    vout = 0.24 * np.sin(2 * np.pi * F_RING * t)
    write_wrdata(path, t, [sclk, vring, vout, np.full_like(t, 0.9), np.full_like(t, 16e-3),
                           np.full_like(t, 3e-3), div])
    return 2.5 + 12 * 8 - 1.0


def in_lock_args(path, step_ns, out):
    return [str(path), "--vdda", "2.5", "--vddd", "1.2", "--ratio", str(RATIO), "--settle-ns", "10",
            "--cycles", "10", "--step-ns", str(step_ns), "--step-cycles", "48", "--step-out", str(out),
            "--with-div", "--nint", "24"]


def test_cli_in_lock_run(tmp_path, capsys):
    path = tmp_path / "inlock.txt"
    step_ns = in_lock_file(path, -7.0, 0.0)
    assert lm.main(in_lock_args(path, step_ns, tmp_path / "step.csv")) == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    print(figures)
    assert "locked" not in figures
    assert figures["count_ok"] == 1
    assert figures["correction_sign_ok"] == 1
    assert figures["static_error_ps"] == pytest.approx(7.0, abs=0.2)


def test_cli_in_lock_static_error_comes_before_the_step(tmp_path, capsys):
    # The error settles from -7 to +3 ps after the step, and the figures keep the ten cycles before it
    path = tmp_path / "moving.txt"
    step_ns = in_lock_file(path, -7.0, 3.0)
    assert lm.main(in_lock_args(path, step_ns, tmp_path / "step.csv")) == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert figures["static_error_ps"] == pytest.approx(7.0, abs=0.2)
    assert figures["phase_offset_ps"] == pytest.approx(-7.0, abs=0.2)
    assert figures["window_ptp_ps"] < 0.5


@pytest.mark.parametrize("odd_count_at, count_ok", [(0, 1), (40, 1), (6, 0)])
def test_cli_in_lock_counts_only_the_window(tmp_path, capsys, odd_count_at, count_ok):
    # Wrong counts before the window or after the step are left out, and one inside fails
    path = tmp_path / "counts.txt"
    step_ns = in_lock_file(path, -7.0, -7.0, odd_count_at)
    assert lm.main(in_lock_args(path, step_ns, tmp_path / "step.csv")) == 0
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert figures["count_ok"] == count_ok


def test_cli_phase_at(tmp_path, capsys):
    path = tmp_path / "inlock.txt"
    in_lock_file(path, -7.0, 0.0)
    args = [str(path), "--vdda", "2.5", "--vddd", "1.2", "--ratio", str(RATIO), "--phase-at-ns", "26.5",
            "--with-div", "--nint", "24"]
    assert lm.main(args) == 0
    out = capsys.readouterr().out.strip()
    assert out.startswith("phase_error_ps = ")
    assert float(out.split(" = ")[1]) == pytest.approx(-7.0, abs=0.1)


# code timing of the accumulator

def test_fracacc_code_serves_its_residue(tmp_path):
    # Each sampling edge must land on the ring edge that the divider counts, with a settled code
    binary = tmp_path / "fracacc_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "fracacc_tb.sv"),
                    str(ROOT / "rtl" / "fracacc.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(run.stdout)
    assert "fracacc_tb: 60 edges, 0 failures" in run.stdout


# static-error window before a late step

def test_static_window_mean_and_drift():
    mean, drift = lm.static_window(np.array([-6, -6, -6, -6, -9, -9, -9, -9]) * PS)
    assert mean == pytest.approx(-7.5 * PS)
    assert drift == pytest.approx(-3 * PS)
    mean, drift = lm.static_window(np.array([-9, -9, -9, -9, -6, -6, -6, -6]) * PS)
    assert mean == pytest.approx(-7.5 * PS)
    assert drift == pytest.approx(3 * PS)


@pytest.mark.parametrize("errors", [[], [1e-12], [1e-12, 2e-12, 3e-12], [1e-12, math.nan]])
def test_static_window_refuses_odd_empty_or_garbled(errors):
    with pytest.raises(ValueError):
        lm.static_window(errors)


def test_drift_limit():
    assert lm.drift_ok(1.9 * PS) == 1
    assert lm.drift_ok(-1.9 * PS) == 1
    assert lm.drift_ok(2.1 * PS) == 0
    assert lm.drift_ok(-2.1 * PS) == 0
    with pytest.raises(ValueError):
        lm.drift_ok(math.nan)


STEP_AT = 27
FIRST_EDGE_NS = 2.5


def late_step_file(path, before_ps):
    # Edges every reference period from 2.5 ns, the given errors up to cycle 26 and a 20 ps step after
    t = uneven_grid(470e-9, F_RING, 14)
    after = 20 * np.exp(-np.arange(30) / 6.0) + before_ps[-1]
    errors = np.concatenate([before_ps, after]) * PS
    sclk, vring, _ = locked_waves(t, errors, offset=FIRST_EDGE_NS * 1e-9)
    counts = [24 + (k % 10 in (2, 5, 8)) for k in range(70)]
    div = _pulses(t, 0.1e-9 + (1 + np.cumsum([0] + counts)) / F_RING + 0.25 / F_RING, 1.0e-9, 1.2)
    vout = 0.24 * np.sin(2 * np.pi * F_RING * t)
    write_wrdata(path, t, [sclk, vring, vout, np.full_like(t, 0.9), np.full_like(t, 16e-3),
                           np.full_like(t, 3e-3), div])


def late_step_args(path, out, *extra):
    # The windows as the bench sets them: cycles 2 to 11, 19 to 26, and the step before cycle 27
    return [str(path), "--vdda", "2.5", "--vddd", "1.2", "--ratio", str(RATIO),
            "--settle-ns", str(FIRST_EDGE_NS + 2 * 8 - 1), "--cycles", "10",
            "--static-ns", str(FIRST_EDGE_NS + 19 * 8 - 1), "--static-cycles", "8",
            "--step-ns", str(FIRST_EDGE_NS + (STEP_AT - 0.5) * 8), "--step-cycles", "30", "--step-out", str(out),
            "--with-div", "--nint", "24", *extra]


def run_figures(args, capsys):
    assert lm.main(args) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_cli_static_error_comes_from_the_cycles_before_the_step(tmp_path, capsys):
    # The error moves from -12 to -7 ps at cycle 19, so the first window and the static window differ
    before = np.where(np.arange(STEP_AT) < 19, -12.0, -7.0)
    path = tmp_path / "late.txt"
    late_step_file(path, before)
    figures = run_figures(late_step_args(path, tmp_path / "step.csv"), capsys)
    print(figures)
    assert figures["static_error_ps"] == pytest.approx(7.0, abs=0.1)
    assert figures["phase_offset_ps"] == pytest.approx(-7.0, abs=0.1)
    assert figures["static_drift_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["static_drift_ok"] == 1
    assert figures["count_ok"] == 1
    assert figures["correction_sign_ok"] == 1
    assert figures["window_ptp_ps"] < 0.5
    rows = np.loadtxt(tmp_path / "step.csv", delimiter=",", skiprows=1)
    assert len(rows) == 30
    assert rows[0, 1] == pytest.approx(FIRST_EDGE_NS + STEP_AT * 8, abs=0.4)
    # The step file stays referred to the ten cycles before the step, two of them at -12 ps
    assert rows[0, 2] == pytest.approx(20.0 - 7.0 - np.mean(before[-10:]), abs=0.2)


@pytest.mark.parametrize("first_ps, second_ps, drift_ok", [(-6.0, -9.0, 0), (-9.0, -6.0, 0), (-7.0, -8.5, 1)])
def test_cli_static_window_drift(tmp_path, capsys, first_ps, second_ps, drift_ok):
    before = np.where(np.arange(STEP_AT) < 23, first_ps, second_ps)
    path = tmp_path / "drift.txt"
    late_step_file(path, before)
    figures = run_figures(late_step_args(path, tmp_path / "step.csv"), capsys)
    assert figures["static_drift_ps"] == pytest.approx(second_ps - first_ps, abs=0.1)
    assert figures["static_error_ps"] == pytest.approx(-(first_ps + second_ps) / 2, abs=0.1)
    assert figures["static_drift_ok"] == drift_ok


def test_cli_static_window_needs_its_cycles(tmp_path, capsys):
    path = tmp_path / "short.txt"
    late_step_file(path, np.full(STEP_AT, -7.0))
    args = late_step_args(path, tmp_path / "step.csv")
    late = args.index("--static-ns") + 1
    args[late] = "470"
    assert lm.main(args) != 0
    assert capsys.readouterr().out == ""
    args[late] = str(FIRST_EDGE_NS + 19 * 8 - 1)
    with pytest.raises(SystemExit):
        lm.main(args[:args.index("--static-cycles") + 1] + ["7"] + args[args.index("--static-cycles") + 2:])


# start of the settling run

def test_start_errors_of_a_fast_ring():
    # The start edge is the fourth, and the first three carry other errors
    t = uneven_grid(50e-9, F_RING, 15)
    for ppm in (300.0, -300.0):
        errors = np.array([-2.0, 100.0, 40.0, 20.0, 18.0]) * PS
        sclk, vring, instants = locked_waves(t, errors, offset=10.3e-9, f_ring=F_RING * (1 + ppm * 1e-6))
        error, measured = lm.start_errors(t, sclk, vring, 1.2, 4.3e-9, F_RING, instants[3] + 0.5e-9)
        print(f"start {ppm:+.0f} ppm measured {measured:+.2f} ppm, error {error / PS:.3f} ps")
        assert error == pytest.approx(20 * PS, abs=0.1 * PS)
        assert measured == pytest.approx(ppm, abs=3.0)


def test_start_errors_need_a_near_first_edge():
    t = uneven_grid(50e-9, F_RING, 16)
    sclk, vring, instants = locked_waves(t, np.full(4, 20 * PS), offset=10.3e-9)
    with pytest.raises(ValueError):
        lm.start_errors(t, sclk, vring, 1.2, 1.0e-9, F_RING, instants[3])
    with pytest.raises(ValueError):
        lm.start_errors(t, sclk, vring, 1.2, 48e-9, F_RING, 49e-9)
    with pytest.raises(ValueError):
        lm.start_errors(t, sclk, vring, 1.2, 4.3e-9, F_RING, 4.0e-9)


@pytest.mark.parametrize("error_ps, ppm, meets", [
    (5.0, 30.0, 1), (-5.0, -30.0, 1), (66.0, 0.0, 0), (-66.0, 0.0, 0), (0.0, 300.0, 0), (0.0, -300.0, 0),
])
def test_start_meets_lock(error_ps, ppm, meets):
    assert lm.start_meets_lock(error_ps * PS, ppm) == meets


def test_start_meets_lock_refuses_nan():
    with pytest.raises(ValueError):
        lm.start_meets_lock(math.nan, 0.0)


@pytest.mark.parametrize("start_ps, start_locked", [(66.0, 0), (-3.0, 1)])
def test_cli_start_errors_from_the_lock_point(tmp_path, capsys, start_ps, start_locked):
    # Edges 0 to 2 carry the reset code, edge 3 starts off, and the loop holds -7 ps from edge 4 on
    t = uneven_grid(200e-9, F_RING, 17)
    errors = np.concatenate([[-2.0, 100.0, 40.0, start_ps], np.full(19, -7.0)]) * PS
    sclk, vring, _ = locked_waves(t, errors, offset=10.3e-9)
    path = tmp_path / "settle.txt"
    write_wrdata(path, t, [sclk, vring, 0.24 * np.sin(2 * np.pi * F_RING * t), np.full_like(t, 0.9),
                           np.full_like(t, 16e-3), np.full_like(t, 3e-3)])
    args = [str(path), "--vdda", "2.5", "--vddd", "1.2", "--ratio", str(RATIO), "--settle-ns", "90",
            "--cycles", "10", "--start-ns", "4.3", "--start-edge-ns", str(10.3 + 3 * 8 + 0.5)]
    figures = run_figures(args, capsys)
    print(figures)
    assert figures["start_error_ps"] == pytest.approx(start_ps + 7.0, abs=0.1)
    assert figures["start_ppm"] == pytest.approx(0.0, abs=3.0)
    assert figures["start_locked"] == start_locked
    with pytest.raises(SystemExit):
        lm.main(args[:-2])
