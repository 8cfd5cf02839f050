"""Tests of the cycle-by-cycle plant"""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import dtc_gain_codes, lock_point, loop_at, step_response  # noqa: E402
from model.plant import (  # noqa: E402
    T_REF, Plant, PlantParams, SteppedPlant, dtc_delay, dtc_inl, ring_frequency, ring_kv, sampler_kd,
)


def quiet_params(**changes):
    params = PlantParams.typical()
    return dataclasses.replace(params, ring_walk_s=0.0, sample_jitter_s=0.0, comparator_noise_v=0.0, **changes)


def test_ring_follows_its_bench():
    params = PlantParams.typical()

    # band 12 tuning curve of the ring bench at typical
    for vctrl, frequency in ((0.4, 2.839e9), (1.0, 3.037e9), (1.6, 3.178e9)):
        assert ring_frequency(params, 12, vctrl, 27.0) == pytest.approx(frequency, rel=0.005)
    assert ring_frequency(params, 0, 1.6, 27.0) == pytest.approx(4.561e9, rel=0.005)
    assert ring_frequency(params, 31, 0.4, 27.0) == pytest.approx(1.882e9, rel=0.005)

    # gain falls towards the top of the span, and a higher band is slower
    assert ring_kv(params, 12, 0.5, 27.0) == pytest.approx(341e6, rel=0.08)
    assert ring_kv(params, 12, 1.5, 27.0) == pytest.approx(201e6, rel=0.08)
    assert ring_frequency(params, 13, 1.0, 27.0) < ring_frequency(params, 12, 1.0, 27.0)

    # drift of -117 ppm/K at a fixed band and control
    hot = ring_frequency(params, 12, 1.0, 127.0) / ring_frequency(params, 12, 1.0, 27.0) - 1
    assert hot == pytest.approx(-0.0117, rel=0.01)
    print(f"plant: band 12 at 1.0 V runs at {ring_frequency(params, 12, 1.0, 27.0) / 1e9:.4f} GHz")


def test_dtc_follows_its_bench():
    params = PlantParams.typical()
    for code, delay in ((0, 411e-12), (64, 548e-12), (128, 684e-12), (192, 820e-12), (255, 952e-12)):
        assert dtc_delay(params, code) == pytest.approx(delay, abs=3e-12)
    assert dtc_inl(params, 0) == pytest.approx(0.0, abs=1e-18)
    assert dtc_inl(params, 255) == pytest.approx(0.0, abs=1e-18)

    # the largest single step is at the bit 6 carry, as on the bench
    steps = np.diff([dtc_delay(params, code) for code in range(256)])
    assert int(np.argmax(steps)) == 63
    assert steps[63] == pytest.approx(3.0e-12, abs=0.3e-12)

    # narrower ranges have smaller steps, and an out-of-range code fails
    assert dtc_delay(params, 255, 0) - dtc_delay(params, 0, 0) < dtc_delay(params, 255, 3) - dtc_delay(params, 0, 3)
    with pytest.raises(ValueError):
        dtc_delay(params, 256)
    with pytest.raises(ValueError):
        dtc_delay(params, 10, 4)


def test_sign_and_phase_error_agree_with_the_comparator():
    params = quiet_params()
    plant = Plant(params, seed=1)
    frequency = plant.frequency(12)
    code = 100
    edge = dtc_delay(params, code)

    # Put the ring 30 ps early at the sampling edge: the crossing comes 30 ps before the edge
    for early, expected_sign in ((30e-12, 1), (-30e-12, 0)):
        plant = Plant(params, seed=1)
        plant.ring_phase = ((edge - early) * -frequency) % 1.0
        out = plant.cycle(band=12, code=code, ratio=24)
        print(f"plant: ring {early * 1e12:+.0f} ps early reads {out.phase_error_s * 1e12:+.2f} ps, sign {out.sign}")
        assert out.phase_error_s == pytest.approx(early, abs=0.05e-12)
        assert out.sign == expected_sign
        assert out.sclk_delay_s == pytest.approx(edge)


def test_phase_error_wraps_at_the_ring_period():
    params = quiet_params()
    plant = Plant(params, seed=1)
    period = 1.0 / plant.frequency(12)
    edge = dtc_delay(params, 0)
    plant.ring_phase = ((edge - 0.6 * period) * -plant.frequency(12)) % 1.0
    out = plant.cycle(band=12, code=0, ratio=24)
    assert out.phase_error_s == pytest.approx(-0.4 * period, abs=0.05e-12)


def test_divider_counts_its_ratio():
    params = quiet_params()
    plant = Plant(params, seed=2)
    edges = []
    for k in range(200):
        ratio = 24 if k < 100 else 27
        out = plant.cycle(band=12, code=0, ratio=ratio)
        edges += [k * T_REF + t for t in out.div_edges]
        assert out.vctrl == pytest.approx(1.0, abs=1e-12)
    gaps = np.diff(edges) * plant.frequency(12)
    assert np.allclose(gaps[:80], 24.0, atol=1e-6)
    assert np.allclose(gaps[-80:], 27.0, atol=1e-6)


def test_charge_pump_pulls_the_right_way_and_flags_escapes():
    # ring too slow for N = 24: the divider falls behind, up pulses raise vctrl, esc is flagged
    params = quiet_params(vctrl_init_v=0.8)
    plant = Plant(params, seed=4)
    outs = [plant.cycle(band=12, code=0, cpen=True, ratio=24, cp_k=24) for _ in range(400)]
    assert any(out.esc for out in outs[:50])
    assert outs[-1].vctrl > 0.85
    assert outs[-1].f_ring == pytest.approx(3.0e9, rel=0.002)

    # once the frequency is held the escapes stop
    assert not any(out.esc for out in outs[-100:])

    # with the pump disabled vctrl does not move
    plant = Plant(params, seed=4)
    outs = [plant.cycle(band=12, code=0, cpen=False, ratio=24, cp_k=24) for _ in range(50)]
    assert outs[-1].vctrl == pytest.approx(0.8, abs=1e-12)


def test_preset_pulls_vctrl_to_one_volt():
    params = quiet_params(vctrl_init_v=0.4)
    plant = Plant(params, seed=1)
    for _ in range(1250):
        out = plant.cycle(band=12, code=0, preset=True, ratio=24)
    assert out.vctrl == pytest.approx(1.0, abs=0.002)


def test_sampling_loop_answers_a_reference_step_like_the_linear_loop():
    band, vctrl = lock_point(PlantParams.typical(), 24.0)
    params = quiet_params(vctrl_init_v=vctrl)
    plant = Plant(params, seed=5)
    gain = dtc_gain_codes(params, 24.0)
    code = int(round(gain * 0.5))
    errors = []
    for k in range(1000):
        if k == 800:
            plant.ref_phase_s = 20e-12
        errors.append(plant.cycle(band=band, code=code, gmen=True, ratio=24).phase_error_s)
    errors = np.array(errors)
    before = errors[770:800].mean()
    response = errors[800:830] - before
    linear = step_response(loop_at(params, 24.0), 20e-12, 30)
    print(f"plant: lock point {before * 1e12:.2f} ps, largest difference from the linear loop "
          f"{np.max(np.abs(response - linear)) * 1e12:.2f} ps")

    # lock sits at the sampler's skew plus its offset
    assert before == pytest.approx(params.sampler_skew_s + params.sampler_offset_s, abs=0.2e-12)
    assert response[0] == pytest.approx(20e-12, abs=0.2e-12)
    assert np.max(np.abs(response - linear)) < 1.0e-12


def test_kd_scales_with_the_ring_swing():
    params = PlantParams.typical()
    assert sampler_kd(params, 1.0) == pytest.approx(1.39e-6 * 0.1865 / 0.25, rel=1e-6)
    assert sampler_kd(params, 0.4) < sampler_kd(params, 1.6)


def test_temperature_moves_the_ring_between_cycles():
    plant = Plant(quiet_params(), seed=1)
    cold = plant.cycle(band=12, code=0, ratio=24).f_ring
    plant.temp_c = 125.0
    hot = plant.cycle(band=12, code=0, ratio=24).f_ring
    assert hot / cold - 1 == pytest.approx(-117e-6 * 98, rel=0.01)


def pfd_charge(error_s):
    """Charge into the filter and esc for one cycle with div the given time after clk."""
    params = quiet_params(div_delay_s=0.0)
    plant = Plant(params, seed=1)
    plant.ref_phase_s = 1.5e-9
    frequency = plant.frequency(12)
    target = (plant.ref_phase_s + params.clk_delay_s + error_s) * frequency
    cycles = int(np.ceil(target))
    plant.ratio_now = 24
    plant.ratio_bus = 24
    plant.count = 24 - cycles
    plant.ring_phase = cycles - target
    before = params.c2_f * plant.filter.v2 + params.c1_f * plant.filter.v1
    out = plant.cycle(band=12, code=0, cpen=True, ratio=24, cp_k=24)
    after = params.c2_f * plant.filter.v2 + params.c1_f * plant.filter.v1

    # The pump speeds the ring up before div arrives, so the edge may come a little early
    assert out.div_edges[0] == pytest.approx(plant.ref_phase_s + params.clk_delay_s + error_s, abs=5e-12)
    return after - before, out.esc, params


def test_pfd_dead_zone_and_escape():
    for error in (0.3e-9, -0.3e-9, 0.9e-9, -0.9e-9, 1.4e-9, -1.4e-9):
        charge, escaped, params = pfd_charge(error)
        unit = params.cp_up_unit_a if error > 0 else -params.cp_dn_unit_a
        expected = 24 * unit * max(abs(error) - params.dead_zone_s, 0.0)
        print(f"plant: div {error * 1e9:+.1f} ns after clk gives {charge * 1e15:+.1f} fC, esc {escaped}")
        assert charge == pytest.approx(expected, rel=0.01, abs=0.05e-15)
        assert escaped == (abs(error) > params.escape_window_s)


def clr_release(plant_class, release, error_s=1.0e-9):
    """Outputs and filter charge of three cycles after the PFD leaves reset, div error_s after each clk.

    clr falls and en rises with the clk edge that opens the first cycle for release "rise", with its
    falling edge for "fall", and for "held" en rises first and clr falls a cycle later.
    """
    band, vctrl = lock_point(PlantParams.typical(), 24.0)
    params = quiet_params(div_delay_s=0.0, vctrl_init_v=vctrl)
    plant = plant_class(params, seed=1)
    frequency = plant.frequency(band)
    target = (params.clk_delay_s + error_s) * frequency
    cycles = int(np.ceil(target))
    plant.ratio_now = 24
    plant.ratio_bus = 24
    plant.count = 24 - cycles
    plant.ring_phase = cycles - target
    controls = dict(band=band, code=0, cpen=True, ratio=24, cp_k=24)
    plant.cycle(clr=(True, True), **dict(controls, cpen=False))
    before = params.c2_f * plant.filter.v2 + params.c1_f * plant.filter.v1
    if release == "held":
        outs = [plant.cycle(clr=(True, True), en=(False, True), **controls),
                plant.cycle(clr=(True, False), en=(True, True), **controls)]
    else:
        outs = [plant.cycle(clr=(release == "fall", False), en=(release == "rise", True), **controls)]
    outs += [plant.cycle(**controls) for _ in range(3 - len(outs))]
    after = params.c2_f * plant.filter.v2 + params.c1_f * plant.filter.v1
    return outs, after - before, params


def test_clr_release_pairs_edges_by_its_timing():
    # released just after clk, the PFD takes the late div edge first and pumps down
    outs, charge, params = clr_release(Plant, "rise")
    unit = 24 * params.cp_dn_unit_a
    print(f"plant: clr released after clk's rising edge gives {charge * 1e15:+.0f} fC")
    assert charge < -2 * unit * 6e-9
    assert outs[0].esc_time_s == pytest.approx(params.clk_delay_s + 1.0e-9 + params.escape_window_s, abs=5e-12)

    # released after clk's falling edge, each div edge pairs with the clk edge before it
    outs, charge, params = clr_release(Plant, "fall")
    expected = 2 * 24 * params.cp_up_unit_a * (1.0e-9 - params.dead_zone_s)
    print(f"plant: clr released after clk's falling edge gives {charge * 1e15:+.0f} fC against {expected * 1e15:+.0f}")
    # each up pulse speeds the ring, so the next div edge comes a few ps early
    assert charge == pytest.approx(expected, rel=0.05)
    assert not any(out.esc for out in outs)
    assert outs[0].esc_time_s is None

    # with en high, clr leaves the flip-flops running
    outs, held, params = clr_release(Plant, "held")
    print(f"plant: clr held a cycle after en rises gives {held * 1e15:+.0f} fC")
    assert held == pytest.approx(charge, rel=0.01)


def test_clr_holds_the_pfd_like_the_stepped_plant():
    for release in ("rise", "fall", "held"):
        fast, charge_fast, _ = clr_release(Plant, release)
        stepped, charge_stepped, _ = clr_release(SteppedPlant, release)
        assert [out.esc for out in fast] == [out.esc for out in stepped]
        assert charge_fast == pytest.approx(charge_stepped, rel=0.01)


def test_ratio_outside_the_divider_is_refused():
    for ratio in (0, 19, 30, 24.5):
        plant = Plant(quiet_params(), seed=1)
        with pytest.raises(ValueError, match="divider ratio"):
            plant.cycle(band=12, code=0, ratio=ratio)
        with pytest.raises(ValueError, match="divider ratio"):
            SteppedPlant(quiet_params(), seed=1).cycle(band=12, code=0, ratio=ratio)

    # both ends of the counters' range run
    for ratio in (20, 29):
        assert Plant(quiet_params(), seed=1).cycle(band=12, code=0, ratio=ratio).sign in (0, 1)


def run_both(params, cycles, step=None, seed=4, **controls):
    """The same cycles on the event-driven plant and on the stepped one."""
    fast = Plant(params, seed=seed)
    stepped = SteppedPlant(params, seed=seed)
    if step is not None:
        stepped.MAX_STEP_S = step
    return ([fast.cycle(**controls) for _ in range(cycles)],
            [stepped.cycle(**controls) for _ in range(cycles)])


def largest_edge_difference(fast, stepped):
    """Largest difference of the divider edges in time, after checking that both count the same edges."""
    edges = [np.array([k * T_REF + t for k, out in enumerate(outs) for t in out.div_edges])
             for outs in (fast, stepped)]
    assert len(edges[0]) == len(edges[1])
    return float(np.max(np.abs(edges[0] - edges[1])))


def test_fast_cycle_answers_a_step_like_the_stepped_plant():
    band, vctrl = lock_point(PlantParams.typical(), 24.0)
    params = quiet_params(vctrl_init_v=vctrl)
    code = int(round(dtc_gain_codes(params, 24.0) * 0.5))
    responses = []
    for plant in (Plant(params, seed=5), SteppedPlant(params, seed=5)):
        errors = []
        for k in range(900):
            if k == 800:
                plant.ref_phase_s = 20e-12
            errors.append(plant.cycle(band=band, code=code, gmen=True, ratio=24).phase_error_s)
        responses.append(np.array(errors[780:]))
    difference = np.max(np.abs(responses[0] - responses[1]))
    print(f"plant: step response of the two paths differs by {difference * 1e12:.3f} ps at most")
    assert difference < 0.1e-12


def test_fast_cycle_counts_like_the_stepped_plant():
    # fractional lock at N = 24.5 with the residue on the DTC, at the stepped plant's own step
    band, vctrl = lock_point(PlantParams.typical(), 24.5)
    params = dataclasses.replace(PlantParams.typical(), vctrl_init_v=vctrl)
    gain = dtc_gain_codes(params, 24.5)
    plants = Plant(params, seed=9), SteppedPlant(params, seed=9)
    runs = [], []
    residue = 0.0
    for _ in range(400):
        following = residue + 0.5
        carry = int(following >= 1.0)
        controls = dict(band=band, code=min(255, round(gain * (1.0 - residue))), gmen=True, ratio=24 + carry)
        for plant, outs in zip(plants, runs):
            outs.append(plant.cycle(**controls))
        residue = following - carry
    fast, stepped = runs
    assert largest_edge_difference(fast, stepped) < 0.1e-12
    assert max(abs(x.phase_error_s - y.phase_error_s) for x, y in zip(fast, stepped)) < 0.1e-12
    assert [out.sign for out in fast] == [out.sign for out in stepped]


def test_fast_cycle_follows_the_pump_like_a_fine_stepped_plant():
    # The stepped plant holds the ring's frequency over each step while the pump moves vctrl by
    # about 80 mV/ns, so it meets the closed form only as its step shrinks.
    fast, stepped = run_both(quiet_params(vctrl_init_v=0.8), 60, step=0.02e-9,
                             band=12, code=0, cpen=True, ratio=24, cp_k=24)
    edges = largest_edge_difference(fast, stepped)
    vctrl = max(abs(x.vctrl - y.vctrl) for x, y in zip(fast, stepped))
    print(f"plant: with the pump on, edges within {edges * 1e12:.2f} ps and vctrl within {vctrl * 1e3:.3f} mV")
    assert [len(out.div_edges) for out in fast] == [len(out.div_edges) for out in stepped]
    assert [out.esc for out in fast] == [out.esc for out in stepped]
    assert edges < 1.5e-12
    assert vctrl < 0.3e-3


def test_fast_cycle_presets_like_the_stepped_plant():
    fast, stepped = run_both(quiet_params(vctrl_init_v=0.4), 300, step=0.05e-9,
                             band=12, code=0, preset=True, ratio=24)
    edges = largest_edge_difference(fast, stepped)
    print(f"plant: preset from 0.4 V, edges within {edges * 1e12:.2f} ps")
    assert max(abs(x.vctrl - y.vctrl) for x, y in zip(fast, stepped)) < 1e-6
    assert edges < 5e-12

    # from below the tuning curve's end the ring runs flat until vctrl passes 0.2 V
    fast, stepped = run_both(quiet_params(vctrl_init_v=0.1), 200, step=0.05e-9,
                             band=12, code=0, preset=True, ratio=24)
    edges = largest_edge_difference(fast, stepped)
    print(f"plant: preset from 0.1 V, edges within {edges * 1e12:.2f} ps")
    assert edges < 5e-12
