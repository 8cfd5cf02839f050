"""Tests of the linear loop"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import (  # noqa: E402
    LoopParams, crossover_hz, loop_at, model_error_pct, open_loop_gain, phase_margin_deg, read_step_csv,
    reference_transfer, ring_transfer, settling_time_s, step_response,
)
from model.plant import T_REF, PlantParams  # noqa: E402


def first_order_loop(decay):
    """A loop whose filter is R1 alone: C1 huge and the C2 pole far above f_ref."""
    kd, r1, f_ring = 1e-6, 1e3, 3e9
    kv = decay / (2 * math.pi * r1 * kd * T_REF)
    return LoopParams(kd_a_per_rad=kd, kv_hz_per_v=kv, r1_ohm=r1, c1_f=1.0, c2_f=1e-15, f_ring_hz=f_ring, gm_delay_s=0.0)


def test_first_order_step_response():
    loop = first_order_loop(0.05)
    response = step_response(loop, 20e-12, 30)
    expected = 20e-12 * 0.95 ** np.arange(30)
    print(f"loop: first-order response at cycle 10 is {response[10] * 1e12:.3f} ps, expected {expected[10] * 1e12:.3f}")
    assert response[0] == pytest.approx(20e-12)
    assert np.allclose(response, expected, atol=0.02e-12)

    # a negative step gives the mirror image
    assert np.allclose(step_response(loop, -20e-12, 30), -expected, atol=0.02e-12)


def test_first_order_crossover_and_margin():
    loop = first_order_loop(0.05)
    expected = loop.kd_a_per_rad * loop.r1_ohm * loop.kv_hz_per_v
    assert crossover_hz(loop) == pytest.approx(expected, rel=0.01)
    assert phase_margin_deg(loop) == pytest.approx(90.0, abs=0.5)


def test_second_order_margin_follows_the_zero():
    # C2 negligible: L = Kd 2 pi Kv (1 + s R1 C1) / (s^2 C1), margin = atan(2 pi fc R1 C1)
    loop = LoopParams(kd_a_per_rad=1.5e-6, kv_hz_per_v=300e6, r1_ohm=6e3, c1_f=35e-12, c2_f=1e-18,
                      f_ring_hz=3e9, gm_delay_s=0.0)
    fc = crossover_hz(loop)
    assert abs(open_loop_gain(loop, fc)) == pytest.approx(1.0, rel=1e-6)
    assert phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(2 * math.pi * fc * 6e3 * 35e-12)), abs=0.1)


def test_transfers_add_to_one():
    loop = loop_at(PlantParams.typical(), 24.3)
    frequency = np.geomspace(1e4, 6e7, 50)
    assert np.allclose(reference_transfer(loop, frequency) + ring_transfer(loop, frequency), 1.0)
    assert abs(reference_transfer(loop, 1e4)) == pytest.approx(1.0, abs=0.01)
    assert abs(ring_transfer(loop, 6e7)) == pytest.approx(1.0, abs=0.05)


def test_typical_loop_figures():
    loop = loop_at(PlantParams.typical(), 24.3)
    fc, margin = crossover_hz(loop), phase_margin_deg(loop)
    print(f"loop: typical at N = 24.3 crosses over at {fc / 1e6:.3f} MHz with {margin:.1f} degrees")
    assert 1.0e6 < fc < 3.5e6
    assert 45.0 < margin < 70.0


def test_settling_time():
    loop = first_order_loop(0.05)
    # 20 ps falls below 1 ps after ceil(ln(20) / -ln(0.95)) = 59 cycles
    assert settling_time_s(loop, 20e-12, 1e-12) == pytest.approx(59 * T_REF)
    with pytest.raises(ValueError):
        settling_time_s(first_order_loop(1e-5), 20e-12, 1e-12, cycles=100)


def test_model_error_picks_the_largest_difference_in_both_orders():
    model = np.array([20, 15, 10, 5, 0]) * 1e-12
    measured = np.array([20, 13, 10, 6, 0]) * 1e-12
    assert model_error_pct(model, measured) == pytest.approx(10.0)
    assert model_error_pct(measured, model) == pytest.approx(10.0)
    assert model_error_pct(model[::-1], measured[::-1]) == pytest.approx(10.0)
    assert model_error_pct(model, model) == 0.0
    with pytest.raises(ValueError):
        model_error_pct([], measured)


def test_step_csv_reader(tmp_path):
    good = tmp_path / "step.csv"
    good.write_text("cycle,time_ns,error_ps\n0,1256.4,19.8\n1,1264.4,18.9\n")
    assert np.allclose(read_step_csv(good), [19.8e-12, 18.9e-12])

    # missing, empty, garbled and out-of-order files fail
    cases = {
        "missing.csv": None,
        "empty.csv": "",
        "header.csv": "cycle,time,error\n0,1,2\n",
        "columns.csv": "cycle,time_ns,error_ps\n0,1256.4\n",
        "text.csv": "cycle,time_ns,error_ps\n0,1256.4,abc\n",
        "nan.csv": "cycle,time_ns,error_ps\n0,1256.4,nan\n",
        "order.csv": "cycle,time_ns,error_ps\n1,1256.4,2.0\n",
        "rows.csv": "cycle,time_ns,error_ps\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        with pytest.raises(ValueError):
            read_step_csv(path)
