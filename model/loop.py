"""Linear model of the sub-sampling loop"""

import csv
import dataclasses
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from model.plant import F_REF, T_REF, dtc_delay, ring_frequency, ring_kv, sampler_kd


@dataclasses.dataclass
class LoopParams:
    kd_a_per_rad: float
    kv_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    f_ring_hz: float
    gm_delay_s: float = 1.0e-9

    @property
    def series_capacitance_f(self):
        return self.c1_f * self.c2_f / (self.c1_f + self.c2_f)


def lock_point(plant_params, ratio, temp_c=None):
    """Band and vctrl at which the ring runs at ratio times f_ref, the band nearest mid-span."""
    temp_c = plant_params.temp_c if temp_c is None else temp_c
    target = ratio * F_REF
    best = None
    for band in range(32):
        low = ring_frequency(plant_params, band, 0.4, temp_c)
        high = ring_frequency(plant_params, band, 1.6, temp_c)
        if not low <= target <= high:
            continue
        vctrl = brentq(lambda v: ring_frequency(plant_params, band, v, temp_c) - target, 0.4, 1.6)
        if best is None or abs(vctrl - 1.0) < abs(best[1] - 1.0):
            best = (band, vctrl)
    if best is None:
        raise ValueError(f"no band holds N = {ratio} at {temp_c} C")
    return best


def loop_at(plant_params, ratio, temp_c=None):
    """Linear loop at the lock point of one channel."""
    band, vctrl = lock_point(plant_params, ratio, temp_c)
    temp_c = plant_params.temp_c if temp_c is None else temp_c
    p = plant_params
    return LoopParams(
        kd_a_per_rad=sampler_kd(p, vctrl),
        kv_hz_per_v=ring_kv(p, band, vctrl, temp_c),
        r1_ohm=p.r1_ohm,
        c1_f=p.c1_f,
        c2_f=p.c2_f,
        f_ring_hz=ratio * F_REF,
        gm_delay_s=p.gm_window_start_s + p.gm_window_s / 2,
    )


def filter_impedance(loop, frequency):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs))."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = loop.c1_f + loop.c2_f
    return (1 + s * loop.r1_ohm * loop.c1_f) / (s * total * (1 + s * loop.r1_ohm * loop.series_capacitance_f))


def open_loop_gain(loop, frequency):
    """L(s) = Kd Z(s) 2 pi Kv / s, with the Gm pulse's delay after the sampling edge."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return loop.kd_a_per_rad * filter_impedance(loop, frequency) * 2 * np.pi * loop.kv_hz_per_v / s * np.exp(-s * loop.gm_delay_s)


def reference_transfer(loop, frequency):
    """H = L / (1 + L), from reference timing to output timing."""
    gain = open_loop_gain(loop, frequency)
    return gain / (1 + gain)


def ring_transfer(loop, frequency):
    """1 / (1 + L), from the ring's own phase to the output."""
    return 1 / (1 + open_loop_gain(loop, frequency))


def crossover_hz(loop):
    """Frequency where |L| = 1."""
    return brentq(lambda f: abs(open_loop_gain(loop, f)) - 1.0, 1e3, 1e9, xtol=1e-3)


def phase_margin_deg(loop):
    return 180.0 + math.degrees(np.angle(open_loop_gain(loop, crossover_hz(loop))))


def _discrete_loop(loop):
    """State transition over one REF cycle of (vctrl, C1 node, ring phase in rad), and the Gm charge input."""
    g1 = 1.0 / loop.r1_ohm
    system = np.array([
        [-g1 / loop.c2_f, g1 / loop.c2_f, 0.0],
        [g1 / loop.c1_f, -g1 / loop.c1_f, 0.0],
        [2 * np.pi * loop.kv_hz_per_v, 0.0, 0.0],
    ])
    transition = expm(system * T_REF)
    charge_input = expm(system * (T_REF - loop.gm_delay_s)) @ np.array([1.0 / loop.c2_f, 0.0, 0.0])
    return transition, charge_input


def phase_response(loop, initial_error_s, cycles):
    """Phase error at each sampling edge (s) after the sampling edge moves by initial_error_s.

    The error is the sampling edge minus the ring crossing, as the loop bench records it, so a
    REF edge that moves later by 20 ps starts the response at +20 ps.
    """
    transition, charge_input = _discrete_loop(loop)
    state = np.zeros(3)
    to_seconds = 1.0 / (2 * np.pi * loop.f_ring_hz)
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = initial_error_s + state[2] * to_seconds
        charge = -loop.kd_a_per_rad * T_REF * errors[k] * 2 * np.pi * loop.f_ring_hz
        state = transition @ state + charge_input * charge
    return errors


def step_response(loop, step_s=20e-12, cycles=30):
    """Response to a reference phase step, sampled once a REF cycle."""
    return phase_response(loop, step_s, cycles)


def settling_time_s(loop, initial_error_s, band_s=1e-12, cycles=4000):
    """Time after which the phase error stays within band_s, from the linear loop."""
    errors = phase_response(loop, initial_error_s, cycles)
    outside = np.nonzero(np.abs(errors) > band_s)[0]
    if outside.size and outside[-1] == cycles - 1:
        raise ValueError(f"the loop has not settled within {cycles} cycles")
    return 0.0 if outside.size == 0 else (outside[-1] + 1) * T_REF


def read_step_csv(path):
    """Read the loop bench's step.csv (cycle, time_ns, error_ps) and return the errors in seconds."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    if not rows or [name.strip() for name in rows[0]] != ["cycle", "time_ns", "error_ps"]:
        raise ValueError(f"{path}: expected the header cycle,time_ns,error_ps")
    errors = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, found {len(row)}")
        try:
            cycle, _, error = int(row[0]), float(row[1]), float(row[2])
        except ValueError as problem:
            raise ValueError(f"{path}:{number}: {problem}") from problem
        if cycle != number - 2 or not math.isfinite(error):
            raise ValueError(f"{path}:{number}: cycle {row[0]} or error {row[2]} out of order or not finite")
        errors.append(error * 1e-12)
    if not errors:
        raise ValueError(f"{path}: no rows")
    return np.array(errors)


def model_error_pct(model_errors, measured_errors, step_s=20e-12):
    """Largest difference between two step responses, in percent of the step."""
    count = min(len(model_errors), len(measured_errors))
    if count == 0 or step_s == 0:
        raise ValueError("need both responses and a non-zero step")
    difference = np.asarray(model_errors[:count]) - np.asarray(measured_errors[:count])
    return float(np.max(np.abs(difference)) / abs(step_s) * 100.0)


def dtc_gain_codes(plant_params, ratio, range_bits=3):
    """Calibrated DTC gain in codes a ring period."""
    lsb = dtc_delay(plant_params, 255, range_bits) - dtc_delay(plant_params, 0, range_bits)
    return 255.0 / (ratio * F_REF) / lsb
