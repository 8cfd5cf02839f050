"""Model parameters from the block runs of one corner"""

import argparse
import json
import math
import os
import sys

import numpy as np
from scipy.optimize import curve_fit, least_squares

from model.plant import F_REF, T_REF, PlantParams

BOLTZMANN = 1.380649e-23
RIPPLE_HZ = 10e6
RIPPLE_START_S = 5e-9
RIPPLE_WINDOW_S = (8e-9, 108e-9)
TUNE_POINTS = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
TEST_CURRENT_A = 10e-6
RAMP_END_S = 10.01e-6
RAMP_START_S = 10e-9
SAMPLE_START_S = 6e-9
KICK_START_S = 3e-9
KICK_WIDTH_S = 10e-12

# Figures that no block run of this bench makes, carried from the typical parameter file
CARRIED_PLANT = ("ring_walk_s", "vctrl_init_v", "preset_v", "sample_jitter_s",
                 "comparator_offset_v", "comparator_noise_v", "clk_delay_s", "div_delay_s", "dead_zone_s",
                 "escape_window_s")
CARRIED_NOISE = {"dtc": ("jitter_s", "flicker_corner_hz"), "sampler": ("hold_capacitance_f", "gm_noise_a2_per_hz"),
                 "reference": ("xo_offset_hz", "xo_dbc_per_hz")}
TYPICAL_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                            "tests", "cases", "model", "typical.json")


def fail(text):
    raise ValueError(text)


# ngspice output
def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (each vector follows its own scale), scale first."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path}: cannot read ({error})")
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        fail(f"{path}: expected {2 * columns} columns and rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: values that are not finite")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def log_rows(path, tag):
    """Rows of a log that start with tag, as lists of words after it."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    return [line.split()[1:] for line in lines if line.startswith(tag + " ")]


def finite(value, where):
    try:
        number = float(value)
    except ValueError:
        fail(f"{where}: {value!r} is not a number")
    if not math.isfinite(number):
        fail(f"{where}: {value!r} is not finite")
    return number


# edges and tones
def crossings(time, signal, level=0.0, rising=True):
    """Times where signal crosses level in one direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def tone(times, values, frequency, start=0.0, trend=True):
    """Amplitude of the tone at frequency in values sampled at times, with an offset and a ramp removed."""
    times = np.asarray(times, dtype=float)
    angle = 2 * math.pi * frequency * (times - start)
    columns = [np.sin(angle), np.cos(angle), np.ones_like(times)]
    if trend:
        columns.append(times - times.mean())
    basis = np.column_stack(columns)
    if len(times) <= basis.shape[1]:
        fail(f"{len(times)} samples cannot carry a tone fit")
    solution, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return math.hypot(solution[0], solution[1])


def edge_deviation_pkpk(quiet, disturbed, frequency=RIPPLE_HZ, start=RIPPLE_START_S, window=RIPPLE_WINDOW_S):
    """Peak-to-peak edge-time error of the tone at frequency, taken edge by edge against a quiet run."""
    quiet = np.asarray(quiet, dtype=float)
    disturbed = np.asarray(disturbed, dtype=float)
    count = min(len(quiet), len(disturbed))
    if count < 10:
        fail(f"only {count} edges to compare")
    quiet, disturbed = quiet[:count], disturbed[:count]
    if np.max(np.abs(disturbed - quiet)) > 0.25 * np.median(np.diff(quiet)):
        fail("edges of the disturbed run moved by over a quarter period, so they cannot be paired")
    keep = (quiet >= window[0]) & (quiet <= window[1])
    if np.count_nonzero(keep) < 10:
        fail("too few edges in the window")
    return 2.0 * tone(quiet[keep], (disturbed - quiet)[keep], frequency, start)


# ring
def band_law(bands, frequencies):
    """Fit f = f0 (1 + step b)^-power to the band table."""
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(bands) < 4 or np.any(np.diff(frequencies[np.argsort(bands)]) >= 0):
        fail("the band table must fall with the band code over at least four bands")

    def law(b, f0, step, power):
        return np.log(f0) - power * np.log1p(step * b)

    (f0, step, power), _ = curve_fit(law, bands, np.log(frequencies), p0=(frequencies.max(), 0.03, 1.0),
                                     bounds=((1e9, 1e-4, 0.1), (2e10, 1.0, 5.0)), ftol=1e-15, xtol=1e-15, gtol=1e-15)
    error = np.max(np.abs(np.exp(law(bands, f0, step, power)) / frequencies - 1))
    return float(f0), float(step), float(power), float(error)


def tuning_curve(vctrl, frequencies, center=1.0):
    """Relative tuning 1 + slope x + curve x^2 about center, and the gain at both ends of the span."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(vctrl) < 3 or np.any(np.diff(frequencies[np.argsort(vctrl)]) <= 0):
        fail("the ring's frequency must rise with vctrl over the span")
    middle = float(np.interp(center, vctrl, frequencies))
    x = vctrl - center
    curve, slope, offset = np.polyfit(x, frequencies / middle - 1.0, 2)
    order = np.argsort(vctrl)
    v, f = vctrl[order], frequencies[order]
    kv_low = (f[1] - f[0]) / (v[1] - v[0])
    kv_high = (f[-1] - f[-2]) / (v[-1] - v[-2])
    return float(slope), float(curve), middle, float(kv_low), float(kv_high)


# sampler
def sampler_fit(errors, charges, helds, period):
    """Kd (A/rad), lock point (s), net charge a cycle (C) and held slope (V/s) from per-cycle samples.

    The charge into vctrl is -Kd Tref sin(2 pi (e - e0) / T) + net, so an early ring (e > 0) pulls
    charge out. A fit with the opposite sign fails, because the loop would then run away.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 6:
        fail(f"only {len(errors)} sampling cycles")
    angle = 2 * math.pi * errors / period
    spread = abs(np.mean(np.exp(1j * angle)))
    if spread > 0.6:
        fail(f"the sampling phases cover too little of the ring period (resultant {spread:.2f})")
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, net), *_ = np.linalg.lstsq(basis, np.asarray(charges, dtype=float), rcond=None)
    amplitude = math.hypot(a, b)
    if a >= 0:
        fail("the Gm's charge rises with an early ring, so the phase detector has the wrong sign")
    lock = math.atan2(b, -a) * period / (2 * math.pi)
    (ha, hb, _), *_ = np.linalg.lstsq(basis, np.asarray(helds, dtype=float), rcond=None)
    if ha <= 0:
        fail("the held voltage falls with an early ring")
    held_slope = math.hypot(ha, hb) * 2 * math.pi / period
    return amplitude / T_REF, lock, float(net), held_slope


def gm_fit(errors, charges, period):
    """Kd (A/rad), largest charge (C), lock point (s) and net charge (C) of the plant's Gm law.

    The law is -q_max tanh(Kd Tref sin(2 pi (e - e0) / T) / q_max) + net. The Gm leaves its linear
    range about 30 ps from lock at typical, so a plain sine over the whole period takes the
    fundamental of a flattened curve and reads Kd about 40 % low at the lock point.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    angle = 2 * math.pi * errors / period
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, net), *_ = np.linalg.lstsq(basis, charges, rcond=None)
    if a >= 0:
        fail("the Gm's charge rises with an early ring, so the phase detector has the wrong sign")
    kd = math.hypot(a, b) / T_REF
    lock = math.atan2(b, -a) * period / (2 * math.pi)
    scale = 1e-15

    def residual(values):
        slope, largest, center, offset = values
        drive = slope * T_REF * np.sin(2 * math.pi * (errors - center * 1e-12) / period)
        return (-largest * scale * np.tanh(drive / (largest * scale)) + offset * scale - charges) / scale

    start = [kd, max(2.0 * kd * T_REF / scale, float(np.max(np.abs(charges))) / scale), lock * 1e12, net / scale]
    fit = least_squares(residual, start, x_scale=[kd, start[1], 10.0, 1.0],
                        bounds=([0.1 * kd, 0.25 * start[1], -period * 1e12, -50.0], [10 * kd, 20 * start[1], period * 1e12, 50.0]))
    if not fit.success:
        fail(f"the Gm law did not fit ({fit.message})")
    slope, largest, center, offset = fit.x
    return float(slope), float(largest * scale), float(center * 1e-12), float(offset * scale)


def sampler_law(errors, charges, helds, period):
    """Kd (A/rad), largest charge (C), lock point (s), net charge (C), held slope (V/s) and the sine's Kd (A/rad).

    Kd and the largest charge come from the plant's own law, q_max tanh(Kd Tref sin / q_max). The Gm's
    charge flattens beyond about 30 ps from lock, so a plain sine over the ring period reads Kd up to
    40 % low. The sine fit still checks the sign and the spread of the samples and gives the held slope.
    """
    kd_sine, _, _, held_slope = sampler_fit(errors, charges, helds, period)
    kd, largest, lock, net = gm_fit(errors, charges, period)
    return kd, largest, lock, net, held_slope, kd_sine


def nearest_edge_errors(samples, edges):
    """Sampling time minus the nearest rising crossing, with the local period."""
    edges = np.asarray(edges, dtype=float)
    errors, periods = [], []
    for t in samples:
        k = int(np.argmin(np.abs(edges - t)))
        if k == 0 or k == len(edges) - 1:
            fail(f"no ring crossing on both sides of the sample at {t * 1e9:.2f} ns")
        errors.append(t - edges[k])
        periods.append((edges[k + 1] - edges[k - 1]) / 2)
    return np.array(errors), np.array(periods)


# DTC
def dtc_fit(codes, delays):
    """Offset, LSB, bow and the weight errors of bits 5 to 7, in the form of the plant's DTC."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if not {0, 255} <= set(codes.tolist()) or len(set(codes.tolist())) < 8:
        fail("the DTC fit needs codes 0 and 255 and at least eight codes")
    x = codes / 255.0
    columns = [np.ones_like(x), codes.astype(float), 4 * x * (1 - x)]
    for bit in (5, 6, 7):
        columns.append(((codes >> bit) & 1) - x)
    (t0, lsb, bow, e5, e6, e7), *_ = np.linalg.lstsq(np.column_stack(columns), delays, rcond=None)
    if lsb <= 0:
        fail("the DTC's delay does not rise with its code")
    line = delays[codes == 0].mean() + (delays[codes == 255].mean() - delays[codes == 0].mean()) * x
    inl = delays - line
    return {"t0": float(t0), "lsb": float(lsb), "bow": float(bow), "bits": [0.0, 0.0, 0.0, 0.0, 0.0, float(e5),
            float(e6), float(e7)], "inl_pkpk": float(inl.max() - inl.min())}


def cycle_delays(time, ref, sclk, vddd, cycles):
    """REF's rising 50% point to sclk's falling 50% point, one a cycle."""
    rises = crossings(time, ref, 0.6, rising=True)
    falls = crossings(time, sclk, vddd / 2, rising=False)
    delays = []
    for rise in rises[:cycles]:
        after = falls[(falls > rise) & (falls < rise + 4e-9)]
        if not len(after):
            fail(f"no sclk fall after REF at {rise * 1e9:.2f} ns")
        delays.append(after[0] - rise)
    if len(delays) != cycles:
        fail(f"{len(delays)} DTC cycles, {cycles} expected")
    return rises[:cycles], np.array(delays)


# supply ripple
def ripple_paths(directory, labels, cycles, vddd):
    """Open-loop peak-to-peak edge errors of each rippled run against the quiet one, on each side of the loop.

    Each ripple_LABEL.dat holds OUTP minus OUTN, REF and sclk. The oscillator side is taken at the rising
    crossings of OUTP minus OUTN, the reference side from REF's rising edge to sclk's falling edge a cycle.
    """
    rippled = [label for label in labels if label != "quiet"]
    if "quiet" not in labels or not rippled:
        fail("the ripple runs need a quiet run and at least one rippled run")
    runs = {}
    for label in ["quiet"] + rippled:
        time, output, ref, sclk = read_wrdata(os.path.join(directory, f"ripple_{label}.dat"), 3)
        edges, delays = cycle_delays(time, ref, sclk, vddd, cycles)
        runs[label] = (crossings(time, output), edges, delays)
    quiet_output, edges, quiet_delays = runs["quiet"]
    ring, reference = {}, {}
    for label in rippled:
        output, _, delays = runs[label]
        ring[label] = edge_deviation_pkpk(quiet_output, output)
        reference[label] = 2.0 * tone(edges[1:], (delays - quiet_delays)[1:], RIPPLE_HZ, RIPPLE_START_S, trend=False)
    return ring, reference


def supply_section(ripple_v, ring, reference):
    """Supply section of the parameter file from the run with every block's rail rippled at once (vdda).

    Runs that ripple one block's rail alone only split the figure, so they stay out of its sum.
    """
    if "vdda" not in ring or "vdda" not in reference:
        fail("no ripple run of the whole analog rail (vdda)")
    return {"ripple_v": ripple_v, "ripple_hz": RIPPLE_HZ, "ring_paths_pkpk_s": {"vdda": ring["vdda"]},
            "reference_paths_pkpk_s": {"vdda": reference["vdda"]}}


def ripple_notes(ring, reference):
    """Log figures (ps) of each rippled run's open-loop edge error."""
    notes = {f"ripple_{label}_output_open_ps": value * 1e12 for label, value in ring.items()}
    notes.update({f"ripple_{label}_sclk_open_ps": value * 1e12 for label, value in reference.items()})
    return notes


def supply(args):
    """Replace the supply section of a parameter file by the ripple runs' paths."""
    try:
        with open(args.params) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        fail(f"{args.params}: cannot read ({error})")
    if not isinstance(data, dict) or "supply" not in data:
        fail(f"{args.params}: no supply section")
    ring, reference = ripple_paths(args.dir, args.labels.split(","), args.ripple_cycles, args.vddd)
    data["supply"] = supply_section(args.ripple, ring, reference)
    data["origin"] = str(data.get("origin", "")) + "; supply paths from the ripple runs"
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)
    for name, value in ripple_notes(ring, reference).items():
        print(f"block_{name} = {value:.6g}")


# impulse sensitivity
def kick_steps(quiet_edges, kicked_edges, kick_times):
    """Phase in [0, 1) of each kick, counted from the last quiet edge before it, and the step (s) it leaves in the
    edges after it. The step is taken before the next kick, whatever node that one goes into."""
    quiet = np.asarray(quiet_edges, dtype=float)
    count = min(len(quiet), len(kicked_edges))
    quiet = quiet[:count]
    shift = np.asarray(kicked_edges, dtype=float)[:count] - quiet
    period = float(np.median(np.diff(quiet)))
    kick_times = np.asarray(kick_times, dtype=float)
    phases, steps = [], []
    for k, at in enumerate(kick_times):
        following = kick_times[k + 1] if k + 1 < len(kick_times) else quiet[-1] + period
        before = np.nonzero(quiet < at)[0]
        after = np.nonzero((quiet > at + 1.5 * period) & (quiet < following))[0]
        if not len(before) or not len(after):
            fail(f"kick {k} at {at * 1e9:.3f} ns has no edges on both sides")
        steps.append(shift[after].mean() - shift[before[-1]])
        phases.append(((at - quiet[before[-1]]) / period) % 1.0)
    return np.array(phases), np.array(steps), period


def periodic_curve(phases, values, grid):
    """Values known at phases in [0, 1), interpolated onto grid across the cycle's wrap."""
    order = np.argsort(phases)
    x = np.asarray(phases, dtype=float)[order]
    y = np.asarray(values, dtype=float)[order]
    return np.interp(np.asarray(grid, dtype=float) % 1.0, np.concatenate([x - 1.0, x, x + 1.0]), np.tile(y, 3))


def impulse_sensitivity(quiet_edges, kicked_edges, kick_times, charge, capacitance, swing):
    """Gamma at each kick's phase, from the step in edge time that the kick leaves.

    A kick that delays the following edges by d gives Gamma = -2 pi d / T q_max / q, with
    q_max = C swing. Returns phases in [0, 1), Gamma, Gamma rms and Gamma dc over a uniform phase.
    """
    phases, steps, period = kick_steps(quiet_edges, kicked_edges, kick_times)
    gammas = -2 * math.pi * steps / period * capacitance * swing / charge
    grid = np.linspace(0.0, 1.0, 1001)
    uniform = periodic_curve(phases, gammas, grid)
    gamma_rms = math.sqrt(np.trapezoid(uniform ** 2, grid))
    gamma_dc = float(np.trapezoid(uniform, grid))
    return phases, gammas, gamma_rms, gamma_dc


def white_and_corner(frequency, density, white_band=(1e6, 1e8), corner_at=1e4):
    """White level (per Hz) of a noise density squared, and the flicker corner from its rise at corner_at."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (frequency >= white_band[0]) & (frequency <= white_band[1])
    if not np.any(keep) or frequency.min() > corner_at:
        fail("the noise spectrum does not span the white band and the flicker point")
    white = float(np.min(power[keep]))
    if white <= 0:
        fail("the white noise level is not positive")
    low = float(np.interp(math.log10(corner_at), np.log10(frequency), power))
    return white, max(corner_at * (low / white - 1.0), 0.0)


# device noise shares
TUNING_REFERENCE = ("xqd", "xmh", "xrdh", "xrh", "xrd")
PTAT_REFERENCE = ("xqpd", "xmhp", "xrhp", "xrpd")
NOISE_CHECK = 0.01


def read_noise_raw(path):
    """Vector names and columns (frequency first) of an ASCII raw file written by ngspice."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    if "Variables:\n" not in text or "Values:\n" not in text:
        fail(f"{path}: not an ASCII raw file")
    head, values = text.split("Values:\n", 1)
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    try:
        data = np.array(values.split(), dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    except ValueError:
        fail(f"{path}: the values do not fill {len(names)} columns")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        fail(f"{path}: too few points or values that are not finite")
    return names, data


def device_totals(names):
    """Indices of each device's total output noise, which ngspice lists just before the device's own generators."""
    return [k for k in range(len(names) - 1)
            if names[k].startswith("onoise_") and names[k + 1].startswith(names[k] + "_")]


def device_path(name):
    """Instance path of a device total, from onoise_q.xring.xqt1.qnpn13g2 to ['xring', 'xqt1']."""
    return name[len("onoise_"):].split(".")[1:-1]


def ring_noise_part(name):
    """Part of the loop that carries a device's noise in the ring deck."""
    path = device_path(name)
    top = path[0] if path else ""
    if top == "xvtoi":
        return "vtoi"
    if top == "xring" and len(path) > 1 and path[1] in TUNING_REFERENCE:
        return "tuning"
    if top in ("xbias", "xrpre") or top.startswith("xqib_") or (
            top == "xring" and len(path) > 1 and path[1] in PTAT_REFERENCE):
        return "bias"
    return "own"


def vtoi_noise_part(name):
    """The V-to-I's own devices in the V-to-I deck, since the bias block's noise is counted in the ring deck."""
    path = device_path(name)
    return "vtoi" if path and path[0] == "xvtoi" else "other"


def noise_parts(names, data, part_of):
    """Output noise power (per Hz) of each part from the device totals, and the gain from the input to the output.

    The totals must add up to ngspice's own output noise, so that no device is missed or counted twice.
    """
    index = {name: k for k, name in enumerate(names)}
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            fail(f"the noise plot lacks {needed}")
    output = data[:, index["onoise_spectrum"]] ** 2
    parts = {}
    for k in device_totals(names):
        part = part_of(names[k])
        parts[part] = parts.get(part, 0.0) + data[:, k] ** 2
    if not parts:
        fail("the noise plot has no device totals")
    error = float(np.max(np.abs(sum(parts.values()) / output - 1.0)))
    if error > NOISE_CHECK:
        fail(f"the device totals miss the output noise by {100 * error:.1f} %")
    gain = data[:, index["onoise_spectrum"]] / data[:, index["inoise_spectrum"]]
    return parts, gain


def settle_after(time, signal, start, band=0.01):
    """Time after start from which signal stays within band of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = signal[-1]
    if abs(final) < 1e-3:
        fail("the settled value is near zero")
    outside = np.nonzero(np.abs(signal / final - 1.0) > band)[0]
    if not len(outside):
        return time[0] - start
    if time[outside[-1] + 1] > time[0] + 0.9 * (time[-1] - time[0]):
        fail("the signal is still moving in the last tenth of the run")
    return float(time[outside[-1] + 1] - start)


def filter_fit(frequency, impedance):
    """R1, C1 and C2 from the filter's impedance Z = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs))."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    s = 2j * math.pi * frequency
    total = float(np.median(np.abs(1.0 / (s[:5] * impedance[:5]))))
    c2_guess = float(np.median(np.abs(1.0 / (s[-5:] * impedance[-5:]))))

    def model(values):
        r1, c1, c2 = values[0] * 1e3, values[1] * 1e-12, values[2] * 1e-12
        series = c1 * c2 / (c1 + c2)
        z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * series))
        return np.concatenate([np.log(np.abs(z) / np.abs(impedance)), np.angle(z / impedance)])

    solution = least_squares(model, [6.0, max(total - c2_guess, 1e-12) * 1e12, c2_guess * 1e12],
                             bounds=([0.01, 0.01, 0.01], [1000, 1000, 1000]))
    r1, c1, c2 = solution.x[0] * 1e3, solution.x[1] * 1e-12, solution.x[2] * 1e-12
    return float(r1), float(c1), float(c2), float(np.max(np.abs(solution.fun)))


# plan of the second stage
def plan(directory, ratio, cycles=12):
    rows = log_rows(os.path.join(directory, "bands.log"), "band_row")
    if not rows:
        fail("bands.log has no band rows")
    target = ratio * F_REF
    table = [(int(row[0]), finite(row[2], "band frequency")) for row in rows]
    band, frequency = min(table, key=lambda item: abs(item[1] - target))
    period = 1.0 / frequency

    # spread the sampling edges evenly over the ring period
    step = (T_REF * frequency) % 1.0
    offset = ((1.0 / cycles - step) % 1.0) * period
    print(f"band = {band}")
    print(f"period_s = {period:.6e}")
    print(f"ratio_offset_s = {offset:.6e}")


# plant figures shared by both parameter files
def block_plant(directory, band, temp, vddd, sample_cycles, warm_cycles, sequence, tune_labels=()):
    """Ring, sampler, DTC, pump and filter figures of the plant from one corner's block runs.

    Returns the plant's entries, the block figures behind them and the parsed runs that the full
    parameter file goes on to use.
    """
    plant, figures = {}, {}

    # band table and tuning in the channel's band
    rows = log_rows(os.path.join(directory, "bands.log"), "band_row")
    if len(rows) < 3:
        fail("bands.log has fewer than three band rows")
    bands = [int(row[0]) for row in rows]
    f0, step, power, law_error = band_law(bands, [finite(row[2], "band frequency") for row in rows])
    tune = {row[0]: [finite(value, f"tune row {row[0]}") for value in row[1:]] for row in
            log_rows(os.path.join(directory, "tune.log"), "tune_row")}
    labels = [f"tune{k}" for k in range(7)] + list(tune_labels) + ["warm", "cool"]
    missing = [label for label in labels if label not in tune]
    if missing:
        fail(f"tune.log lacks rows {missing}")
    vctrl = [tune[f"tune{k}"][0] for k in range(7)]
    frequency = [tune[f"tune{k}"][1] for k in range(7)]
    slope, curve, middle, kv_low, kv_high = tuning_curve(vctrl, frequency)
    band_middle = f0 * (1 + step * band) ** -power
    drift = (tune["warm"][1] - tune["cool"][1]) / 10.0 / tune["tune3"][1]
    plant.update(temp_c=temp, f_band0_hz=f0 * middle / band_middle, band_step=step, band_power=power,
                 tune_slope_per_v=slope, tune_curve_per_v2=curve, tune_center_v=1.0, drift_per_k=drift)
    figures.update(band_law_error_pct=100 * law_error, kv_low_mhz_per_v=kv_low / 1e6, kv_high_mhz_per_v=kv_high / 1e6,
                   drift_ppm_per_k=drift * 1e6)

    # sampler driven from the ring buffer
    time, sclk, ring, held, current, branch = read_wrdata(os.path.join(directory, "sampler.dat"), 5)
    falls = crossings(time, sclk, vddd / 2, rising=False)
    falls = falls[falls > SAMPLE_START_S - 1e-9]
    if len(falls) < sample_cycles:
        fail(f"{len(falls)} sampling edges, {sample_cycles} expected")
    samples = falls[1:sample_cycles - 1]
    errors, periods = nearest_edge_errors(samples, crossings(time, ring))
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charges = np.interp(falls[2:sample_cycles], time, cumulative) - np.interp(samples, time, cumulative)
    helds = np.interp(samples + 1.4e-9, time, held)
    kd, largest, lock, net, held_slope, kd_sine = sampler_law(errors, charges, helds, float(np.median(periods)))
    settled = time > SAMPLE_START_S
    amplitude = (branch[settled].max() - branch[settled].min()) / 2
    windows = []
    for start, charge in zip(samples, charges):
        span = (time > start) & (time < start + 4e-9)
        peak = np.max(np.abs(current[span]))
        if abs(charge - net) > 0.5 * kd_sine * T_REF:
            on = time[span][np.abs(current[span]) > 0.2 * peak]
            windows.append((on[0] - start, on[-1] - on[0]))
    if len(windows) < 2:
        fail("too few sampling cycles with a clear Gm window")
    window_start, window = np.median(np.array(windows), axis=0)
    scale = amplitude / tune["tune3"][2]
    plant.update(swing_v=tuple(vctrl), swing_amplitude_v=tuple(tune[f"tune{k}"][2] * scale for k in range(7)),
                 kd_a_per_rad_per_v=kd / amplitude, gm_window_start_s=float(window_start), gm_window_s=float(window),
                 held_slope_v_per_s_per_v=held_slope / amplitude, sampler_skew_s=lock, sampler_offset_s=0.0,
                 gm_charge_max_c=largest)
    figures.update(kd_ua_per_rad=kd * 1e6, kd_sine_ua_per_rad=kd_sine * 1e6, gm_charge_max_fc=largest * 1e15,
                   net_charge_fc=net * 1e15, lock_point_ps=lock * 1e12, sampler_swing_v=amplitude,
                   held_slope_mv_per_ps=held_slope * 1e-9, gm_window_start_ns=window_start * 1e9,
                   gm_window_ns=window * 1e9)

    # DTC over its code sequence, quiet run
    pairs = list(zip(sequence[::2], sequence[1::2]))
    time, ref, sclk = read_wrdata(os.path.join(directory, "dtc_quiet.dat"), 2)
    edges, delays = cycle_delays(time, ref, sclk, vddd, len(pairs))
    settled = list(zip(pairs, delays))[warm_cycles:]
    main = [(code, delay) for (code, rng), delay in settled if rng == 3]
    dtc = dtc_fit([code for code, _ in main], [delay for _, delay in main])
    starts, ratios = [], []
    for rng in range(4):
        ends = {code: delay for (code, r), delay in settled if r == rng and code in (0, 255)}
        if set(ends) != {0, 255}:
            fail(f"the DTC sequence lacks codes 0 and 255 at range {rng}")
        starts.append(ends[0])
        ratios.append((ends[255] - ends[0]) / (255 * dtc["lsb"]))
    plant.update(dtc_range_s=255 * dtc["lsb"], dtc_t0_s=tuple(starts), dtc_lsb_ratio=tuple(ratios),
                 dtc_inl_bow_s=dtc["bow"], dtc_bit_error_s=tuple(dtc["bits"]))
    figures.update(dtc_lsb_ps=dtc["lsb"] * 1e12, dtc_inl_pkpk_ps=dtc["inl_pkpk"] * 1e12)

    # charge pump and loop filter
    pump = {row[0]: finite(row[1], f"pump {row[0]}") for row in log_rows(os.path.join(directory, "pump.log"), "pump_fig")}
    for key in ("preset_ohm", "up20", "dn20", "up28", "dn28"):
        if key not in pump:
            fail(f"pump.log lacks {key}")
    if pump["up20"] <= 0 or pump["dn20"] >= 0:
        fail("the pump's up current does not flow into vctrl or its down current out of it")
    try:
        data = np.loadtxt(os.path.join(directory, "filter_z.dat"), ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"filter_z.dat: cannot read ({error})")
    if data.shape[1] < 3:
        fail("filter_z.dat needs frequency, real and imaginary columns")
    r1, c1, c2, fit_error = filter_fit(data[:, 0], data[:, 1] + 1j * data[:, 2])
    plant.update(r1_ohm=r1, c1_f=c1, c2_f=c2, preset_ohm=pump["preset_ohm"],
                 cp_up_unit_a=(pump["up20"] / 20 + pump["up28"] / 28) / 2,
                 cp_dn_unit_a=-(pump["dn20"] / 20 + pump["dn28"] / 28) / 2)
    figures.update(filter_fit_error=fit_error, r1_kohm=r1 / 1e3, c1_pf=c1 * 1e12, c2_pf=c2 * 1e12,
                   cp_up20_ua=pump["up20"] * 1e6, cp_dn20_ua=pump["dn20"] * 1e6,
                   cp_up28_ua=pump["up28"] * 1e6, cp_dn28_ua=pump["dn28"] * 1e6)

    runs = {"tune": tune, "held_slope": held_slope, "amplitude": amplitude, "window": float(window),
            "dtc_edges": edges, "dtc_delays": delays, "pairs": pairs}
    return plant, figures, runs


# parameter file
def build(args):
    directory = args.dir
    with open(TYPICAL_FILE) as handle:
        carried = json.load(handle)
    sequence = [int(value) for value in args.sequence.split(",")]
    plant, figures, runs = block_plant(directory, args.band, args.temp, args.vddd, args.sample_cycles, args.warm_cycles,
                                       sequence, ("itune", "iptat"))
    tune = runs["tune"]
    reference = tune["tune3"][1]
    notes = {key: figures[key] for key in ("band_law_error_pct", "kv_low_mhz_per_v", "kv_high_mhz_per_v")}
    notes.update(ring_hz_per_a_itune=(tune["itune"][1] - reference) / TEST_CURRENT_A,
                 ring_hz_per_a_ptat=(tune["iptat"][1] - reference) / TEST_CURRENT_A, drift_ppm_per_k=figures["drift_ppm_per_k"])
    for key in ("kd_ua_per_rad", "kd_sine_ua_per_rad", "gm_charge_max_fc", "net_charge_fc", "lock_point_ps",
                "sampler_swing_v", "held_slope_mv_per_ps", "dtc_lsb_ps", "dtc_inl_pkpk_ps"):
        notes[key] = figures[key]
    held_slope, amplitude, window = runs["held_slope"], runs["amplitude"], runs["window"]


    for key in ("filter_fit_error", "cp_up20_ua", "cp_dn20_ua", "cp_up28_ua", "cp_dn28_ua"):
        notes[key] = figures[key]

    # whole analog rail under ripple
    ring_paths, reference_paths = ripple_paths(directory, args.labels.split(","), args.ripple_cycles, args.vddd)

    # impulse sensitivity and device noise of the ring
    time, _, quiet_op = read_wrdata(os.path.join(directory, "isf_quiet.dat"), 2)
    quiet_edges = crossings(time, read_wrdata(os.path.join(directory, "isf_quiet.dat"), 2)[1])
    kicked_time, kicked_ring, kicked_op = read_wrdata(os.path.join(directory, "isf_kicked.dat"), 2)
    period = float(np.median(np.diff(quiet_edges)))
    kick_times = np.array([KICK_START_S + k * (4.0 + 1.0 / args.kicks) * args.period_s for k in range(args.kicks)])
    steps = []
    for at in kick_times:
        near = (kicked_time >= at) & (kicked_time <= at + KICK_WIDTH_S + 20e-12)
        steps.append(np.max(np.abs(kicked_op[near] - np.interp(kicked_time[near], time, quiet_op))))
    if float(np.median(steps)) < 1e-4:
        fail("the kicked run does not differ from the quiet run at the kicks")
    capacitance = args.kick_charge / float(np.median(steps))
    late = time > KICK_START_S
    swing = (quiet_op[late].max() - quiet_op[late].min()) / 2
    kicked_edges = crossings(kicked_time, kicked_ring)
    _, _, gamma_rms, gamma_dc = impulse_sensitivity(quiet_edges, kicked_edges, kick_times + KICK_WIDTH_S / 2,
                                                    args.kick_charge, capacitance, swing)
    # split the ring deck's noise into the ring's own devices and the tail mirror inputs
    names, data = read_noise_raw(os.path.join(directory, "devices_ring.raw"))
    frequency = data[:, 0]
    parts, port_gain = noise_parts(names, data, ring_noise_part)
    for part in ("own", "tuning", "bias"):
        if part not in parts:
            fail(f"the ring deck has no {part} devices")
    # A test current across op and on sees half of each node's own current noise, so double it per node
    white, corner = white_and_corner(frequency, np.sqrt(parts["own"]) / port_gain)
    white *= 2.0
    # Mirror inputs are referred through their low-frequency gain, so that the mirrors' own roll-off stays in the spectrum.
    tail = {"frequency_hz": frequency.tolist()}
    for part, source, key in (("tuning", "itune", "ring_hz_per_a_itune"), ("bias", "iptat", "ring_hz_per_a_ptat")):
        gain_frequency, gain = read_wrdata(os.path.join(directory, f"gain_{source}.dat"), 1)
        if len(gain_frequency) != len(frequency) or gain[0] <= 0:
            fail(f"gain_{source}.dat does not match the noise sweep")
        tail[f"{part}_a2_per_hz"] = (parts[part] / gain[0] ** 2).tolist()
        tail[f"{part}_hz_per_a"] = notes[key]
    output = sum(parts.values())
    at = {label: int(np.argmin(np.abs(frequency - value))) for label, value in (("1mhz", 1e6), ("10mhz", 1e7))}
    for part, power in parts.items():
        for label, k in at.items():
            notes[f"ring_port_{part}_{label}_pct"] = 100 * power[k] / output[k]
    names, data = read_noise_raw(os.path.join(directory, "devices_vtoi.raw"))
    parts, vtoi_gain = noise_parts(names, data, vtoi_noise_part)
    if "vtoi" not in parts:
        fail("the V-to-I deck has no V-to-I devices")
    vtoi_white, vtoi_corner = white_and_corner(data[:, 0], np.sqrt(parts["vtoi"]) / vtoi_gain)
    kelvin = args.temp + 273.15
    noise = {
        "ring": {"gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "node_capacitance_f": capacitance, "swing_v": swing,
                 "load_ohm": 4 * BOLTZMANN * kelvin / white, "shot_noise_a2_per_hz": 0.0, "nodes": 6,
                 "flicker_corner_hz": corner},
        "dtc": dict(carried["noise"]["dtc"]),
        "sampler": {"hold_capacitance_f": carried["noise"]["sampler"]["hold_capacitance_f"],
                    "held_slope_v_per_s": held_slope * plant["swing_amplitude_v"][3] / amplitude,
                    "gm_window_s": float(window), "gm_noise_a2_per_hz": carried["noise"]["sampler"]["gm_noise_a2_per_hz"]},
        "filter": {"vtoi_noise_v2_per_hz": vtoi_white, "vtoi_flicker_corner_hz": vtoi_corner},
        "reference": dict(carried["noise"]["reference"]),
        "tail": tail,
    }
    notes.update(ring_period_ps=period * 1e12, ring_white_a2_per_hz=white, ring_current_noise_pa=math.sqrt(white) * 1e12,
                 tuning_input_noise_pa=math.sqrt(tail["tuning_a2_per_hz"][at["10mhz"]]) * 1e12,
                 bias_input_noise_pa=math.sqrt(tail["bias_a2_per_hz"][at["10mhz"]]) * 1e12)

    # bias and regulator after the rails reach 95%
    time, _, vreg, vbg = read_wrdata(os.path.join(directory, "railramp.dat"), 3)
    at95 = RAMP_START_S + 0.95 * (RAMP_END_S - RAMP_START_S)
    rail_settle = max(settle_after(time, vreg, at95), settle_after(time, vbg, at95))

    # carried figures
    for key in CARRIED_PLANT:
        plant[key] = carried["plant"][key]
    plant["vctrl_init_v"] = plant["preset_v"]
    fields = set(PlantParams.__dataclass_fields__)
    if set(plant) != fields:
        fail(f"parameters missing {sorted(fields - set(plant))} or unknown {sorted(set(plant) - fields)}")
    data = {
        "corner": args.corner,
        "origin": f"schematic block runs of the model bench at {args.corner}; carried from the typical file: "
                  + ", ".join(CARRIED_PLANT) + ", DTC jitter, hold capacitance, Gm noise and the reference profile",
        "plant": {key: list(value) if isinstance(value, tuple) else value for key, value in plant.items()},
        "noise": noise,
        "supply": supply_section(args.ripple, ring_paths, reference_paths),
        "fractional": dict(carried["fractional"]),
        "channels": carried["channels"],
        "nominal_ratio": carried["nominal_ratio"],
        "rail_settle_s": rail_settle,
    }
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)

    # block figures for the log
    notes.update(rail_settle_us=rail_settle * 1e6, gamma_rms=gamma_rms, gamma_dc=gamma_dc,
                 node_capacitance_ff=capacitance * 1e15, ring_flicker_corner_khz=corner / 1e3,
                 vtoi_noise_nv=math.sqrt(vtoi_white) * 1e9, vtoi_flicker_corner_khz=vtoi_corner / 1e3)
    notes.update(ripple_notes(ring_paths, reference_paths))
    for name, value in notes.items():
        print(f"block_{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from the model bench's block runs.")
    parser.add_argument("step", choices=("plan", "build", "supply"))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--ratio", type=float, default=24.3)
    parser.add_argument("--corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--band", type=int)
    parser.add_argument("--period-s", type=float)
    parser.add_argument("--kicks", type=int)
    parser.add_argument("--kick-charge", type=float)
    parser.add_argument("--ripple", type=float)
    parser.add_argument("--ripple-cycles", type=int)
    parser.add_argument("--labels", help="ripple runs, separated by commas")
    parser.add_argument("--params", help="parameter file whose supply section the ripple runs replace")
    parser.add_argument("--warm-cycles", type=int)
    parser.add_argument("--sample-cycles", type=int)
    parser.add_argument("--sequence")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        if args.step == "plan":
            plan(args.dir, args.ratio)
        elif args.step == "supply":
            absent = [name for name in ("params", "labels", "ripple", "ripple_cycles", "out") if getattr(args, name) is None]
            if absent:
                fail(f"supply needs --{', --'.join(name.replace('_', '-') for name in absent)}")
            supply(args)
        else:
            needed = ("corner", "temp", "band", "period_s", "kicks", "kick_charge", "ripple", "ripple_cycles", "labels",
                      "warm_cycles", "sample_cycles", "sequence", "out")
            absent = [name for name in needed if getattr(args, name) is None]
            if absent:
                fail(f"build needs --{', --'.join(name.replace('_', '-') for name in absent)}")
            build(args)
    except ValueError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
