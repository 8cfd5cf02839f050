"""Tests of the jitter, supply and spur estimates"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import LoopParams, dtc_gain_codes, loop_at, reference_transfer, ring_transfer  # noqa: E402
from model.noise import (  # noqa: E402
    BAND_HIGH_HZ, BAND_LOW_HZ, accumulator_residues, band_grid, cycle_timing_psd, cycle_timing_rates,
    fractional_jitter_s, fractional_timing_error, integrated_rms, jitter_by_source, log_interpolate, phase_to_time_psd, tail_fm_phase_psd, timing_to_ssb_dbc, reference_source_dbc, ring_phase_noise_dbc, ring_ripple_s_per_v,
    sequence_spectrum, spur_dbc, ssb_to_phase_psd, supply_jitter_pkpk_s, white_jitter_psd, worst_fractional_spur,
)
from model.plant import F_REF, PlantParams, dtc_delay  # noqa: E402


def test_rms_of_a_flat_spectrum():
    frequency = band_grid()
    psd = np.full_like(frequency, 1e-30)
    assert integrated_rms(frequency, psd) == pytest.approx(math.sqrt(1e-30 * (BAND_HIGH_HZ - BAND_LOW_HZ)), rel=1e-6)


def test_white_jitter_keeps_its_variance():
    frequency = band_grid()
    sigma = 0.5e-12
    rms = integrated_rms(frequency, white_jitter_psd(frequency, sigma))
    assert rms == pytest.approx(sigma * math.sqrt(1 - BAND_LOW_HZ / BAND_HIGH_HZ), rel=1e-4)


def test_phase_noise_conversions():
    # -100 dBc/Hz flat over 1 MHz at 1 GHz: phi rms = sqrt(2e-10 * 1e6) rad, t = phi / (2 pi 1e9)
    frequency = np.linspace(1e6, 2e6, 101)
    psd = phase_to_time_psd(ssb_to_phase_psd(np.full_like(frequency, -100.0)), 1e9)
    assert integrated_rms(frequency, psd) == pytest.approx(math.sqrt(2e-10 * 1e6) / (2 * math.pi * 1e9), rel=1e-6)


def test_ring_phase_noise_formula():
    ring = {"gamma_rms": 0.5, "gamma_dc": 0.0, "node_capacitance_f": 1e-12, "swing_v": 0.1, "load_ohm": 1e30,
            "shot_noise_a2_per_hz": 1e-22, "nodes": 4, "flicker_corner_hz": 1e6}
    # 4 * 0.25 * 1e-22 / (8 pi^2 (1e-13)^2 (1e6)^2)
    expected = 10 * math.log10(1e-22 / (8 * math.pi ** 2 * 1e-26 * 1e12))
    assert ring_phase_noise_dbc(np.array([1e6]), ring, 27.0)[0] == pytest.approx(expected, abs=1e-3)

    # -20 dB a decade without flicker, -30 dB a decade far below the up-converted corner
    levels = ring_phase_noise_dbc(np.array([1e5, 1e6]), ring, 27.0)
    assert levels[0] - levels[1] == pytest.approx(20.0, abs=1e-6)
    ring["gamma_dc"] = 0.5
    levels = ring_phase_noise_dbc(np.array([1e2, 1e3]), ring, 27.0)
    assert levels[0] - levels[1] == pytest.approx(30.0, abs=0.05)


def test_cycle_source_off_where_the_sensitivity_is_zero():
    phase = (np.arange(64) + 0.5) / 64
    sensitivity = np.maximum(np.sin(2 * math.pi * phase), 0.0) * 500.0
    source = np.where(sensitivity == 0.0, 1e-20, 0.0)
    white_rate, flicker_rate = cycle_timing_rates(sensitivity, source, source * 1e6)
    print(f"cycle: white rate {white_rate:.3e}, flicker rate {flicker_rate:.3e} for a source off where h is on")
    assert white_rate == 0.0 and flicker_rate == 0.0


def test_constant_cycle_source_gives_the_stationary_formula():
    # Gamma = 0.1 + 0.4 cos, q_max = 20 fC at 3 GHz, so h = Gamma / (q_max 2 pi f0)
    phase = (np.arange(256) + 0.5) / 256
    gamma = 0.1 + 0.4 * np.cos(2 * math.pi * phase)
    q_max, carrier, current = 20e-15, 3e9, 1e-21
    sensitivity = gamma / (q_max * 2 * math.pi * carrier)
    white_rate, flicker_rate = cycle_timing_rates(sensitivity, np.full_like(phase, current), np.zeros_like(phase))
    assert flicker_rate == 0.0
    frequency = np.array([1e5, 1e6, 1e7])
    ring = {"gamma_rms": math.sqrt(0.1 ** 2 + 0.4 ** 2 / 2), "gamma_dc": 0.1, "node_capacitance_f": 100e-15,
            "swing_v": 0.2, "load_ohm": 1e30, "shot_noise_a2_per_hz": current, "nodes": 1, "flicker_corner_hz": 0.0}
    stationary = ring_phase_noise_dbc(frequency, ring, 27.0)
    cyclic = timing_to_ssb_dbc(cycle_timing_psd(frequency, white_rate, flicker_rate), carrier)
    print(f"cycle: {cyclic[1]:.3f} dBc/Hz at 1 MHz against {stationary[1]:.3f} from the stationary formula")
    assert cyclic == pytest.approx(stationary, abs=1e-6)
    assert phase_to_time_psd(ssb_to_phase_psd(cyclic), carrier) == pytest.approx(
        cycle_timing_psd(frequency, white_rate, flicker_rate), rel=1e-9)


def test_cycle_white_rate_is_one_sided():
    # A one-sided PSD W / (2 pi f)^2 is a random walk whose variance grows by W / 2 a second.
    rng = np.random.default_rng(7)
    steps, runs, dt = 400, 4000, 1e-11
    phase = (np.arange(steps) % 40 + 0.5) / 40
    sensitivity = 600.0 * np.cos(2 * math.pi * phase) ** 2
    density = 1e-20
    currents = rng.normal(0.0, math.sqrt(density / (2 * dt)), size=(runs, steps))
    walk = np.sum(sensitivity * currents * dt, axis=1)
    white_rate, _ = cycle_timing_rates(sensitivity[:40], np.full(40, density), np.zeros(40))
    print(f"cycle: variance {np.var(walk):.4e} s^2 against W T / 2 = {white_rate * steps * dt / 2:.4e}")
    assert np.var(walk) == pytest.approx(white_rate * steps * dt / 2, rel=0.06)


def test_cycle_flicker_bound():
    # A flicker source of one sign over the cycle adds in step: (mean |h| sqrt(K))^2, never above mean h^2 K.
    phase = (np.arange(100) + 0.5) / 100
    sensitivity = 400.0 * np.abs(np.sin(2 * math.pi * phase))
    flicker = np.full_like(phase, 1e-15)
    _, flicker_rate = cycle_timing_rates(sensitivity, np.zeros_like(phase), flicker)
    assert flicker_rate == pytest.approx((np.mean(sensitivity)) ** 2 * 1e-15, rel=1e-12)
    assert flicker_rate <= np.mean(sensitivity ** 2) * 1e-15
    with pytest.raises(ValueError):
        cycle_timing_rates(sensitivity, -flicker, flicker)


def test_tail_current_noise_as_frequency_modulation():
    # White current S_i on an input with df/dI = K is white frequency noise K^2 S_i, so L(f) = K^2 S_i / (2 f^2).
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    current, gain, carrier = 4e-24, 7.5e12, 3e9
    level = timing_to_ssb_dbc(phase_to_time_psd(tail_fm_phase_psd(frequency, current, gain), carrier), carrier)
    textbook = 10 * np.log10(gain ** 2 * current / (2 * frequency ** 2))
    print(f"tail: {level[2]:.2f} dBc/Hz at 1 MHz for 2 pA/rtHz through 7.5 MHz/uA")
    assert level == pytest.approx(textbook, abs=1e-9)
    assert level[2] == pytest.approx(-99.49, abs=0.01)
    assert log_interpolate([3e4], [1e4, 1e5], [1e-20, 1e-22])[0] == pytest.approx(1e-20 * 3 ** -2, rel=1e-9)


def test_tail_paths_in_the_jitter(tmp_path):
    import json
    data = json.loads((ROOT / "tests" / "cases" / "model" / "typical.json").read_text())
    plant = PlantParams(**{key: tuple(value) if isinstance(value, list) else value for key, value in data["plant"].items()})
    loop = loop_at(plant, 24.3)
    frequency = np.geomspace(1e3, 1e9, 61)
    noise = data["noise"]
    _, without = jitter_by_source(loop, noise, plant.temp_c)
    noise["tail"] = {"frequency_hz": frequency.tolist(), "tuning_a2_per_hz": [4e-24] * 61, "bias_a2_per_hz": [0.0] * 61,
                     "tuning_hz_per_a": 7.5e12, "bias_hz_per_a": 6.5e12}
    grid, with_tail = jitter_by_source(loop, noise, plant.temp_c)
    assert "ring" in without and "tuning_path" not in without
    assert with_tail["ring_own"] == pytest.approx(without["ring"])
    assert integrated_rms(grid, with_tail["bias_path"]) < 1e-18
    tuning = integrated_rms(grid, with_tail["tuning_path"])
    print(f"tail: {tuning * 1e12:.3f} ps rms from the tuning path")
    assert tuning > 0


def test_reference_profile_interpolates_in_log_frequency():
    reference = {"xo_offset_hz": [1e3, 1e5], "xo_dbc_per_hz": [-130.0, -150.0]}
    assert reference_source_dbc(np.array([1e4]), reference)[0] == pytest.approx(-140.0)


def test_residues_of_the_accumulator():
    residues = accumulator_residues(1 << 22, 8)
    assert np.allclose(residues, [0.25, 0.5, 0.75, 0.0, 0.25, 0.5, 0.75, 0.0])


def test_spur_of_a_known_tone():
    # a 1 ps timing tone on 3 GHz: 20 log10(pi 3e9 1e-12) = -40.5 dBc
    assert spur_dbc(1e-12, 3e9) == pytest.approx(20 * math.log10(math.pi * 3e-3), abs=1e-9)
    cycles = 4096
    tone = 1e-12 * np.sin(2 * math.pi * 64 * np.arange(cycles) / cycles)
    frequency, _, amplitude = sequence_spectrum(tone)
    assert frequency[np.argmax(amplitude)] == pytest.approx(64 * F_REF / cycles)
    assert amplitude.max() == pytest.approx(1e-12, rel=1e-6)

    loop = loop_at(PlantParams.typical(), 24.0)
    level, offset = worst_fractional_spur(loop, tone)
    gain = abs(reference_transfer(loop, offset))
    assert level == pytest.approx(spur_dbc(1e-12 * gain, loop.f_ring_hz), abs=0.01)

    # the tone's jitter is its amplitude over root 2, through the loop
    assert fractional_jitter_s(loop, tone) == pytest.approx(1e-12 / math.sqrt(2) * gain, rel=0.02)


def test_known_inl_pattern_gives_its_spur():
    # a bow of 2 ps and no bit errors, at fraction 1/4: four codes a period
    params = dataclasses.replace(PlantParams.typical(), dtc_inl_bow_s=2e-12, dtc_bit_error_s=(0.0,) * 8)
    ratio = 24.25
    gain = dtc_gain_codes(params, ratio)
    period = 1 / (ratio * F_REF)
    residues = np.array([0.25, 0.5, 0.75, 0.0])
    codes = np.round((1 - residues) * gain).astype(int)
    pattern = np.array([dtc_delay(params, c) - dtc_delay(params, 0) for c in codes]) - (1 - residues) * period
    pattern -= pattern.mean()
    error = fractional_timing_error(params, ratio, 0.0, 4096)
    assert np.allclose(error[:4], pattern, atol=1e-16)

    # spur at f_ref / 4 from the four-point pattern's first harmonic
    harmonic = 2 * abs(np.fft.fft(pattern)[1]) / 4
    loop = loop_at(params, ratio)
    level, offset = worst_fractional_spur(loop, error)
    assert offset == pytest.approx(F_REF / 4)
    expected = spur_dbc(harmonic * abs(reference_transfer(loop, F_REF / 4)), loop.f_ring_hz)
    print(f"noise: bow pattern at N = 24.25 gives {level:.2f} dBc, expected {expected:.2f} dBc")
    assert level == pytest.approx(expected, abs=0.05)


def test_gain_error_sawtooth():
    # a gain error e leaves a sawtooth of e T (r - mean), rms e T / root 12, for a fine fraction
    params = dataclasses.replace(PlantParams.typical(), dtc_inl_bow_s=0.0, dtc_bit_error_s=(0.0,) * 8)
    ratio = 24 + 1 / 1024
    error = fractional_timing_error(params, ratio, 0.02, 8192)
    period = 1 / (ratio * F_REF)
    lsb = params.dtc_lsb_s
    expected = math.sqrt((0.02 * period) ** 2 / 12 + lsb ** 2 / 12)
    assert np.std(error) == pytest.approx(expected, rel=0.05)


def test_ripple_sensitivity_and_supply_jitter():
    # 1 MHz/V at 10 MHz on 3 GHz: 1e6 / (2 pi 3e9 1e7) s/V
    assert ring_ripple_s_per_v(1e6, 3e9, 1e7) == pytest.approx(5.305e-12, rel=1e-3)

    loop = loop_at(PlantParams.typical(), 24.0)
    supply = {"ripple_v": 0.01, "ripple_hz": 10e6, "regulator_psrr_db": 20.0, "ring_vreg_hz_per_v": 10e6,
              "bias_a_per_v": 0.0, "ring_hz_per_a_ptat": 0.0, "itune_per_ib_vtoi": 0.0, "ring_hz_per_a_itune": 0.0,
              "dtc_s_per_v": 100e-12, "refbuf_s_per_v": 0.0}
    total, parts = supply_jitter_pkpk_s(loop, supply)
    ring_expected = 2 * 0.01 * ring_ripple_s_per_v(1e6, loop.f_ring_hz, 1e7) * abs(ring_transfer(loop, 1e7))
    dtc_expected = 2 * 0.01 * 100e-12 * abs(reference_transfer(loop, 1e7))
    assert parts["ring_through_regulator"] == pytest.approx(ring_expected, rel=1e-9)
    assert parts["dtc_and_reference"] == pytest.approx(dtc_expected, rel=1e-9)
    assert parts["bias_and_vtoi"] == 0.0
    assert total == pytest.approx(ring_expected + dtc_expected, rel=1e-9)
