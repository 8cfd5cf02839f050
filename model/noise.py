"""Jitter, supply ripple and fractional spurs of the loop"""

import math

import numpy as np

from model.loop import dtc_gain_codes, reference_transfer, ring_transfer
from model.plant import F_REF, dtc_delay

BOLTZMANN = 1.380649e-23
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 62.5e6
FRACTION_BITS = 24


def kelvin(temp_c):
    return temp_c + 273.15


def band_grid(points=4000):
    return np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, points)


def integrated_rms(frequency, psd):
    """Root of the integral of a one-sided PSD over the grid (trapezoidal)."""
    return math.sqrt(max(float(np.trapezoid(psd, frequency)), 0.0))


def phase_to_time_psd(phase_psd, carrier_hz):
    """Timing PSD (s^2/Hz) from a phase PSD (rad^2/Hz) at the carrier."""
    return np.asarray(phase_psd) / (2 * math.pi * carrier_hz) ** 2


def ssb_to_phase_psd(dbc_per_hz):
    """One-sided phase PSD S_phi = 2 L(f)."""
    return 2.0 * 10.0 ** (np.asarray(dbc_per_hz) / 10.0)


def white_jitter_psd(frequency, sigma_s, corner_hz=0.0):
    """Timing PSD of a white jitter of sigma_s an edge at f_ref, with a flicker corner."""
    frequency = np.asarray(frequency, dtype=float)
    return 2.0 * sigma_s ** 2 / F_REF * (1.0 + corner_hz / frequency)


def ring_phase_noise_dbc(frequency, ring, temp_c):
    """Free-running ring L(f) from its impulse sensitivity: sum over nodes of
    Gamma_rms^2 i_n^2 / (8 pi^2 q_max^2 f^2), with the flicker corner up-converted by (Gamma_dc / Gamma_rms)^2."""
    frequency = np.asarray(frequency, dtype=float)
    q_max = ring["node_capacitance_f"] * ring["swing_v"]
    thermal = 4 * BOLTZMANN * kelvin(temp_c) / ring["load_ohm"]
    current_noise = thermal + ring["shot_noise_a2_per_hz"]
    white = ring["nodes"] * ring["gamma_rms"] ** 2 * current_noise / (8 * math.pi ** 2 * q_max ** 2 * frequency ** 2)
    corner = ring["flicker_corner_hz"] * (ring["gamma_dc"] / ring["gamma_rms"]) ** 2
    return 10.0 * np.log10(white * (1.0 + corner / frequency))


def cycle_timing_rates(sensitivity, white, flicker):
    """White and flicker timing rates of a cyclostationary source from samples evenly spread over the cycle.

    sensitivity is the edge delay per injected charge h (s/C), white the source's white PSD (A^2/Hz) and
    flicker its flicker coefficient (A^2, the PSD being flicker / f) at each phase. The free timing PSD is
    (white_rate + flicker_rate / f) / (2 pi f)^2, one-sided. The flicker rate assumes that every phase's
    flicker adds in step, which bounds it from above whatever the signs of the sources.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise PSD is negative")
    white_rate = float(np.mean(sensitivity ** 2 * white))
    flicker_rate = float(np.mean(np.abs(sensitivity) * np.sqrt(flicker)) ** 2)
    return white_rate, flicker_rate


def cycle_timing_psd(frequency, white_rate, flicker_rate):
    """Free-running timing PSD (s^2/Hz) from the cycle's white and flicker rates."""
    frequency = np.asarray(frequency, dtype=float)
    return (white_rate + flicker_rate / frequency) / (2 * math.pi * frequency) ** 2


def timing_to_ssb_dbc(timing_psd, carrier_hz):
    """L(f) in dBc/Hz from a one-sided timing PSD at the carrier."""
    return 10.0 * np.log10(np.asarray(timing_psd) * (2 * math.pi * carrier_hz) ** 2 / 2.0)


def tail_fm_phase_psd(frequency, current_psd, hz_per_a):
    """Free phase PSD (rad^2/Hz) of a current noise on a tail mirror input that moves the ring by hz_per_a."""
    frequency = np.asarray(frequency, dtype=float)
    return hz_per_a ** 2 * np.asarray(current_psd, dtype=float) / frequency ** 2


def log_interpolate(frequency, known_frequency, known_psd):
    """A PSD known at some frequencies, interpolated in log-log onto others."""
    known_psd = np.maximum(np.asarray(known_psd, dtype=float), 1e-300)
    return 10.0 ** np.interp(np.log10(frequency), np.log10(np.asarray(known_frequency, dtype=float)), np.log10(known_psd))


def reference_source_dbc(frequency, reference):
    """Crystal oscillator L(f), interpolated in log frequency between the stated points."""
    offsets = np.log10(np.asarray(reference["xo_offset_hz"], dtype=float))
    levels = np.asarray(reference["xo_dbc_per_hz"], dtype=float)
    return np.interp(np.log10(frequency), offsets, levels)


def control_voltage_noise(frequency, loop, filter_noise, temp_c):
    """Noise at vctrl (V^2/Hz): R1 through the C1/C2 divider, plus the V-to-I referred to its input."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    divider = loop.c1_f / (loop.c1_f + loop.c2_f) / (1 + s * loop.r1_ohm * loop.series_capacitance_f)
    resistor = 4 * BOLTZMANN * kelvin(temp_c) * loop.r1_ohm * np.abs(divider) ** 2
    vtoi = filter_noise["vtoi_noise_v2_per_hz"] * (1.0 + filter_noise["vtoi_flicker_corner_hz"] / frequency)
    return resistor, vtoi


def jitter_by_source(loop, noise, temp_c, frequency=None):
    """Output timing PSD of each random source, shaped by the loop (s^2/Hz)."""
    frequency = band_grid() if frequency is None else frequency
    through_reference = np.abs(reference_transfer(loop, frequency)) ** 2
    through_ring = np.abs(ring_transfer(loop, frequency)) ** 2
    carrier = loop.f_ring_hz
    sources = {}

    # ring, high-passed by the loop
    # With the tail section the ring's node noise holds its own devices only, and the noise that reaches every tail
    # through the tuning and PTAT mirror inputs moves the ring's frequency instead.
    tail = noise.get("tail")
    ring = phase_to_time_psd(ssb_to_phase_psd(ring_phase_noise_dbc(frequency, noise["ring"], temp_c)), carrier)
    sources["ring_own" if tail else "ring"] = ring * through_ring
    if tail:
        for part in ("tuning", "bias"):
            current = log_interpolate(frequency, tail["frequency_hz"], tail[f"{part}_a2_per_hz"])
            free_phase = tail_fm_phase_psd(frequency, current, tail[f"{part}_hz_per_a"])
            sources[f"{part}_path"] = phase_to_time_psd(free_phase, carrier) * through_ring

    # DTC and reference path
    dtc = noise["dtc"]
    sources["dtc_and_reference_path"] = white_jitter_psd(frequency, dtc["jitter_s"], dtc["flicker_corner_hz"]) * through_reference

    # sampler switch kT/C and Gm current noise, referred to the sampling edge
    sampler = noise["sampler"]
    hold_sigma_v = math.sqrt(BOLTZMANN * kelvin(temp_c) / sampler["hold_capacitance_f"])
    hold = white_jitter_psd(frequency, hold_sigma_v / sampler["held_slope_v_per_s"])
    duty = sampler["gm_window_s"] * F_REF
    gm_phase = sampler["gm_noise_a2_per_hz"] * duty / loop.kd_a_per_rad ** 2
    gm = phase_to_time_psd(np.full_like(frequency, gm_phase), carrier)
    sources["sampler_and_gm"] = (hold + gm) * through_reference

    # filter resistor and V-to-I, integrated by the ring
    resistor, vtoi = control_voltage_noise(frequency, loop, noise["filter"], temp_c)
    for name, voltage in (("filter_resistor", resistor), ("vtoi", vtoi)):
        free_phase = voltage * loop.kv_hz_per_v ** 2 / frequency ** 2
        sources[name] = phase_to_time_psd(free_phase, carrier) * through_ring

    # reference source
    reference = phase_to_time_psd(ssb_to_phase_psd(reference_source_dbc(frequency, noise["reference"])), F_REF)
    sources["reference_source"] = reference * through_reference
    return frequency, sources


def accumulator_residues(fraction_code, cycles):
    """Residues r_k of the first-order accumulator, as fractions of one."""
    modulus = 1 << FRACTION_BITS
    steps = (np.arange(1, cycles + 1, dtype=np.int64) * int(fraction_code)) % modulus
    return steps / modulus


def fractional_timing_error(plant_params, ratio, gain_error, cycles, range_bits=3):
    """Timing error (s) of each sampling edge from code rounding, DTC INL and the gain error."""
    fraction_code = int(round((ratio - math.floor(ratio)) * (1 << FRACTION_BITS)))
    residues = accumulator_residues(fraction_code, cycles)
    period = 1.0 / (ratio * F_REF)
    gain = dtc_gain_codes(plant_params, ratio, range_bits) * (1.0 + gain_error)
    codes = np.clip(np.round((1.0 - residues) * gain), 0, 255).astype(int)
    delays = np.array([dtc_delay(plant_params, code, range_bits) for code in range(256)])
    wanted = (1.0 - residues) * period
    error = delays[codes] - delays[0] - wanted
    return error - np.mean(error)


def _window(cycles):
    # 4-term Blackman-Harris, so that a slow residue ramp near an integer N leaks no energy into the band
    n = np.arange(cycles)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * n / cycles
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


def sequence_spectrum(error):
    """One-sided PSD (s^2/Hz) and tone amplitudes (s) of a timing sequence at f_ref."""
    cycles = len(error)
    window = _window(cycles)
    spectrum = np.fft.rfft(error * window)
    frequency = np.fft.rfftfreq(cycles, 1.0 / F_REF)
    psd = 2.0 * np.abs(spectrum) ** 2 / (F_REF * np.sum(window ** 2))
    amplitude = 2.0 * np.abs(spectrum) / np.sum(window)
    return frequency[1:], psd[1:], amplitude[1:]


def fractional_jitter_s(loop, error):
    """rms jitter of a timing sequence at the sampling edge, low-passed by the loop, in the band."""
    frequency, psd, _ = sequence_spectrum(error)
    keep = (frequency >= BAND_LOW_HZ) & (frequency <= BAND_HIGH_HZ)
    shaped = psd[keep] * np.abs(reference_transfer(loop, frequency[keep])) ** 2
    return math.sqrt(float(np.sum(shaped)) * (frequency[1] - frequency[0]))


def spur_dbc(amplitude_s, carrier_hz):
    """Sideband of a timing tone of amplitude_s on the carrier: 20 log10(pi f A)."""
    return 20.0 * math.log10(max(math.pi * carrier_hz * amplitude_s, 1e-30))


def worst_fractional_spur(loop, error):
    """Largest sideband (dBc) and its offset (Hz) from a timing sequence, shaped by the loop."""
    frequency, _, amplitude = sequence_spectrum(error)
    keep = frequency >= BAND_LOW_HZ
    shaped = amplitude[keep] * np.abs(reference_transfer(loop, frequency[keep]))
    index = int(np.argmax(shaped))
    return spur_dbc(shaped[index], loop.f_ring_hz), float(frequency[keep][index])


def ring_ripple_s_per_v(frequency_per_volt, carrier_hz, ripple_hz):
    """Edge-time amplitude for one volt of ripple that moves the ring by frequency_per_volt: df / (2 pi f0 fm)."""
    return frequency_per_volt / (2 * math.pi * carrier_hz * ripple_hz)


def supply_paths_s_per_v(loop, supply):
    """Open-loop edge-time sensitivity (s per volt of VDDA ripple) of each path and its loop transfer."""
    carrier = loop.f_ring_hz
    fm = supply["ripple_hz"]
    through_regulator = supply["ring_vreg_hz_per_v"] * 10 ** (-supply["regulator_psrr_db"] / 20)
    bias = supply["bias_a_per_v"] * (supply["ring_hz_per_a_ptat"] + supply["itune_per_ib_vtoi"] * supply["ring_hz_per_a_itune"])
    ring_gain = abs(complex(ring_transfer(loop, fm)))
    reference_gain = abs(complex(reference_transfer(loop, fm)))
    return {
        "ring_through_regulator": (ring_ripple_s_per_v(through_regulator, carrier, fm), ring_gain),
        "dtc_and_reference": (supply["dtc_s_per_v"] + supply["refbuf_s_per_v"], reference_gain),
        "bias_and_vtoi": (ring_ripple_s_per_v(bias, carrier, fm), ring_gain),
    }


def supply_jitter_pkpk_s(loop, supply):
    """Peak-to-peak edge jitter for the ripple amplitude, paths added in phase."""
    paths = supply_paths_s_per_v(loop, supply)
    parts = {name: 2 * supply["ripple_v"] * sensitivity * gain for name, (sensitivity, gain) in paths.items()}
    return sum(parts.values()), parts
