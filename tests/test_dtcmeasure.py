# DTC measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dtc"
SCRIPT = ROOT / "model" / "dtcmeasure.py"
sys.path.insert(0, str(ROOT / "model"))

import dtcmeasure as dm  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 8 * NS
VDDD = 1.2
LSB = 2.0 * PS
D0 = 400 * PS
CODES = [0, 128, 255, 0, 255, 0, 0, 255, 64, 127, 128, 192, 32, 96, 160, 0]


def ramp(t, knots, levels):
    return np.interp(t, knots, levels)


def bench_waves(codes, delay_of, edge=0.3 * NS, seed=1, sclk_edge="fall"):
    # Build REF, sclk and code waves the way the deck writes them, on an uneven time grid
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5 * PS, 20 * PS, size=int(len(codes) * PERIOD / (5 * PS)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= len(codes) * PERIOD + 1 * NS]
    rises = 0.5 * NS + PERIOD * np.arange(len(codes))
    ref_knots, ref_levels = [0.0], [0.0]
    sclk_knots, sclk_levels = [0.0], [VDDD]
    bit_knots = [[0.0] for _ in range(8)]
    bit_levels = [[VDDD * ((codes[0] >> bit) & 1)] for bit in range(8)]
    for k, rise in enumerate(rises):
        ref_knots += [rise - edge / 2, rise + edge / 2, rise + PERIOD / 2 - edge / 2, rise + PERIOD / 2 + edge / 2]
        ref_levels += [0.0, 1.2, 1.2, 0.0]
        fall = rise + delay_of(codes[k])
        if sclk_edge == "fall":
            sclk_knots += [fall - 20 * PS, fall + 20 * PS, rise + PERIOD / 2 + 0.8 * NS, rise + PERIOD / 2 + 0.85 * NS]
            sclk_levels += [VDDD, 0.0, 0.0, VDDD]
        else:
            sclk_knots += [fall - 20 * PS, fall + 20 * PS, rise + PERIOD / 2 + 0.8 * NS, rise + PERIOD / 2 + 0.85 * NS]
            sclk_levels += [0.0, VDDD, VDDD, 0.0]
        if k + 1 < len(codes):
            change = fall + 0.3 * NS
            for bit in range(8):
                old = VDDD * ((codes[k] >> bit) & 1)
                new = VDDD * ((codes[k + 1] >> bit) & 1)
                bit_knots[bit] += [change, change + 50 * PS]
                bit_levels[bit] += [old, new]
    waves = {
        "ref": ramp(t, ref_knots, ref_levels),
        "sclk": ramp(t, sclk_knots, sclk_levels),
        "vddd": np.full_like(t, VDDD),
    }
    for bit in range(8):
        waves[f"c{bit}"] = ramp(t, bit_knots[bit], bit_levels[bit])
    return t, waves


def write_wrdata(path, t, waves):
    columns = []
    for name in dm.VECTORS:
        columns += [t, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


def linear(code):
    return D0 + LSB * code


# delays and codes

def test_linear_delays_and_codes():
    t, waves = bench_waves(CODES, linear)
    codes, delays = dm.cycle_delays(t, waves, settle=3)
    print(f"codes {codes.tolist()}")
    assert codes.tolist() == CODES[3:]
    assert np.max(np.abs(delays - linear(codes))) < 0.01 * PS


def test_rising_sclk_is_not_taken():
    # A rising sclk edge at the delay must not be read as the sampling edge
    t, waves = bench_waves(CODES, linear, sclk_edge="rise")
    with pytest.raises(dm.MeasureError):
        dm.cycle_delays(t, waves, settle=3)


def test_code_moving_at_edge_fails():
    t, waves = bench_waves(CODES, linear)
    rise = 0.5 * NS + 5 * PERIOD
    waves["c7"] = np.where(np.abs(t - rise) < 0.1 * NS, 0.5 * VDDD, waves["c7"])
    with pytest.raises(dm.MeasureError, match="c7"):
        dm.cycle_delays(t, waves, settle=3)


# range and INL

def test_range_and_lsb_of_a_line():
    codes = np.array([0, 255, 64, 128, 0, 192, 32, 255])
    figures = dm.range_and_inl(codes, linear(codes))
    print(figures)
    assert figures["range_ps"] == pytest.approx(510.0, abs=1e-6)
    assert figures["lsb_ps"] == pytest.approx(2.0, abs=1e-9)
    assert figures["inl_ps"] < 1e-6


def test_range_sign_follows_the_delay():
    # A DTC whose delay falls with the code reads a negative range
    codes = np.array([0, 255, 64, 128, 0, 192])
    figures = dm.range_and_inl(codes, D0 + 600 * PS - LSB * codes)
    assert figures["range_ps"] == pytest.approx(-510.0, abs=1e-6)


def test_inl_of_an_msb_step():
    # A 4 ps step at code 128: the best line through 0, 64, 128, 192 leaves 1.2 ps at 64 and 128
    codes = np.array([0, 64, 128, 192])
    delays = linear(codes) + np.where(codes >= 128, 4 * PS, 0.0)
    figures = dm.range_and_inl(np.append(codes, 255), np.append(delays, linear(255) + 4 * PS), span=800 * PS)
    print(figures)
    slope, offset = np.polyfit(np.append(codes, 255), np.append(delays, linear(255) + 4 * PS), 1)
    expected = np.max(np.abs(np.append(delays, linear(255) + 4 * PS) - offset - slope * np.append(codes, 255)))
    assert figures["inl_ps"] == pytest.approx(expected / PS, rel=1e-9)
    assert 1.0 < figures["inl_ps"] < 2.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_inl_takes_the_largest_error_either_sign(sign):
    codes = np.array([0, 32, 64, 96, 128, 160, 255])
    errors = np.array([0.0, 0.3, -0.3, sign * 3.0, -sign * 1.0, 0.0, 0.0]) * PS
    figures = dm.range_and_inl(codes, linear(codes) + errors)
    inside = codes <= 160
    slope, offset = np.polyfit(codes[inside], (linear(codes) + errors)[inside], 1)
    residual = (linear(codes) + errors)[inside] - offset - slope * codes[inside]
    print(figures, residual / PS)
    assert figures["inl_ps"] == pytest.approx(np.max(np.abs(residual)) / PS, rel=1e-9)
    assert figures["inl_ps"] > 2.0


def test_span_keeps_codes_within_400_ps():
    codes = np.array([0, 100, 199, 201, 255])
    delays = linear(codes)
    delays[3] += 50 * PS
    figures = dm.range_and_inl(codes, delays)
    assert figures["inl_codes"] == 3
    assert figures["inl_ps"] < 1e-6


def test_missing_code_zero_fails():
    codes = np.array([1, 64, 128, 255])
    with pytest.raises(dm.MeasureError, match="0 and 255"):
        dm.range_and_inl(codes, linear(codes))


# files

def test_script_on_a_written_file(tmp_path):
    t, waves = bench_waves(CODES, linear)
    path = tmp_path / "dtc_waves.txt"
    write_wrdata(path, t, waves)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--settle", "3"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["range_ps"]) == pytest.approx(510.0, abs=0.01)
    assert float(figures["inl_ps"]) < 0.01


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "short_row.txt", "nan.txt"])
def test_bad_files_fail(name):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "error" in result.stderr
