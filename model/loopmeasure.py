#!/usr/bin/env python3
# Loop bench measurements

import argparse
import io
import sys
import warnings

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal.windows import blackmanharris

F_REF = 125e6
VECTORS = ("sclk", "vring", "vout", "vctrl", "i_vdda", "i_vddd")
HYSTERESIS_V = 0.02
LOCK_BAND_S = 10e-12
LOCK_PPM = 50.0
SPUR_POINTS_PER_PERIOD = 16
SPUR_MIN_CYCLES = 8
SETTLED_CYCLES = 8
DRIFT_LIMIT_S = 2e-12


def _parse_rows(path, text, columns):
    # Read row by row to name the first bad line
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise ValueError(f"{path}:{number}: not a number ({exc})") from exc
    return np.array(rows).reshape(-1, columns)


def read_wrdata(path, names):
    """Return a dict of arrays, the shared time under 't' and one entry for each name."""
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    columns = 2 * len(names)

    # Parse every row
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc.strerror})") from exc
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO(text), comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1:] != (columns,):
        data = _parse_rows(path, text, columns)
    if len(data) < 2:
        raise ValueError(f"{path}: {len(data)} data rows, need at least 2")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: contains nan or inf")

    # Check the time columns
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise ValueError(f"{path}: time column of {names[index]} differs from that of {names[0]}")
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 2
        raise ValueError(f"{path}: time falls at data row {row}")

    # Keep the last of rows that share a time stamp. wrdata prints nine significant
    # digits unless the deck sets numdgt, so two steps under about 10 fs apart print alike.
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: time does not advance")

    result = {"t": time[keep]}
    for index, name in enumerate(names):
        result[name] = data[keep, 2 * index + 1]
    return result


def _check_grid(t, *values):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("time must be a vector of at least 2 points")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must rise strictly")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise ValueError(f"{value.shape} samples against {t.shape} time points")
        if not np.all(np.isfinite(value)):
            raise ValueError("signal contains nan or inf")
        arrays.append(value)
    return (t, *arrays)


def _check_window(t, t0, t1):
    if not t1 > t0:
        raise ValueError(f"empty window {t0:g} s to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g} s to {t1:g} s lies outside the record {t[0]:g} s to {t[-1]:g} s")


def _clip(t, v, t0, t1):
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


def crossings(t, v, level, edge, hysteresis=0.0):
    """Return the times at which v crosses level on the given edge ('rise' or 'fall').

    A crossing counts only when v has been beyond level by the hysteresis since the
    previous crossing of the same edge.
    """
    t, v = _check_grid(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")

    # Find sign changes of (v - level)
    above = v >= level
    if edge == "rise":
        candidates = np.flatnonzero(~above[:-1] & above[1:])
        armed = v < level - hysteresis
    else:
        candidates = np.flatnonzero(above[:-1] & ~above[1:])
        armed = v >= level + hysteresis

    # Drop crossings with no arming sample since the previous one
    last_armed = np.maximum.accumulate(np.where(armed, np.arange(len(v)), -1))
    previous = np.concatenate(([-1], candidates[:-1]))
    index = candidates[last_armed[candidates] > previous]

    # Interpolate between the bracketing samples
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(t, sclk, vring, vdd_digital, hysteresis=HYSTERESIS_V):
    """Return (instants, errors) in seconds for every sampling instant bracketed by ring crossings.

    An instant is a falling 50% point of sclk. Its error is the instant minus the time of
    the nearest rising zero crossing of vring, so it is positive when the ring is early.
    """
    t, sclk, vring = _check_grid(t, sclk, vring)
    instants = crossings(t, sclk, 0.5 * vdd_digital, "fall")
    ring = crossings(t, vring, 0.0, "rise", hysteresis)
    if len(ring) < 2:
        raise ValueError("fewer than 2 rising zero crossings of the ring")

    # Pair each instant with the nearest ring crossing
    instants = instants[(instants >= ring[0]) & (instants <= ring[-1])]
    after = np.clip(np.searchsorted(ring, instants), 1, len(ring) - 1)
    early = instants - ring[after - 1]
    late = instants - ring[after]
    errors = np.where(early <= -late, early, late)
    return instants, errors


def static_error(errors):
    """Return the mean phase error of the window, signed, in seconds."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no phase errors in the window")
    return float(np.mean(errors))


def mean_frequency(t, v, t0, t1, hysteresis=HYSTERESIS_V):
    """Return the frequency in Hz from whole periods between rising zero crossings in [t0, t1]."""
    t, v = _check_grid(t, v)
    _check_window(t, t0, t1)
    edges = crossings(t, v, 0.0, "rise", hysteresis)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 2:
        raise ValueError(f"fewer than 2 rising zero crossings between {t0:g} s and {t1:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def locked(errors, f_mean, f_target):
    """Return 1 when the errors stay in the lock band and the frequency is within the ppm limit, else 0."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no phase errors in the window")
    if not f_target > 0:
        raise ValueError("target frequency must be positive")
    in_band = np.ptp(errors) <= LOCK_BAND_S
    on_frequency = abs(f_mean / f_target - 1.0) <= LOCK_PPM * 1e-6
    return int(in_band and on_frequency)


def ref_spur_dbc(t, vout, t0, t1, f_ref=F_REF):
    """Return the larger reference sideband of vout relative to its carrier, in dBc."""
    t, vout = _check_grid(t, vout)
    _check_window(t, t0, t1)
    cycles = int(np.floor((t1 - t0) * f_ref + 1e-6))
    if cycles < SPUR_MIN_CYCLES:
        raise ValueError(f"{cycles} reference cycles in the window, need at least {SPUR_MIN_CYCLES}")
    f_carrier = mean_frequency(t, vout, t0, t1)

    # Resample a whole number of reference periods
    points_per_cycle = 2 * int(np.ceil(SPUR_POINTS_PER_PERIOD * f_carrier / f_ref / 2))
    count = cycles * points_per_cycle
    grid = t0 + np.arange(count) * (1.0 / (points_per_cycle * f_ref))
    span = np.flatnonzero((t >= t0) & (t <= t0 + cycles / f_ref))
    first = max(span[0] - 3, 0)
    last = min(span[-1] + 4, len(t))
    samples = CubicSpline(t[first:last], vout[first:last])(grid)

    # Window and transform
    samples = samples - np.mean(samples)
    power = np.abs(np.fft.rfft(samples * blackmanharris(count, sym=False))) ** 2

    # Find the carrier near its expected bin
    expected = int(round(f_carrier / f_ref * cycles))
    low = max(expected - cycles // 2, cycles)
    high = min(expected + cycles // 2, len(power) - 1 - cycles)
    if high < low:
        raise ValueError(f"carrier near {f_carrier:g} Hz is too close to an end of the spectrum")
    carrier = low + int(np.argmax(power[low:high + 1]))

    # Compare single bins exactly one reference frequency from the carrier bin. The
    # sidebands share the carrier's scalloping, and a fractional spur 12.5 MHz away
    # (three bins over 32 cycles) stays out of the reading.
    sideband = max(power[carrier - cycles], power[carrier + cycles])
    return float(10.0 * np.log10(max(sideband, 1e-300) / power[carrier]))


def power_mw(t, i_vdda, i_vddd, vdda, vddd, t0, t1):
    """Return the mean power of both rails over [t0, t1] in mW."""
    t, i_vdda, i_vddd = _check_grid(t, i_vdda, i_vddd)
    tw, pw = _clip(t, vdda * i_vdda + vddd * i_vddd, t0, t1)
    return float(np.trapezoid(pw, tw) / (t1 - t0) * 1e3)


def _peak(t, v, index, sign):
    # Refine a sample extremum with the parabola through it and its neighbours
    if index == 0 or index == len(v) - 1:
        return v[index]
    x = t[index - 1:index + 2] - t[index]
    y = v[index - 1:index + 2]
    curvature, slope, value = np.polyfit(x, y, 2)
    if sign * curvature >= 0:
        return v[index]
    vertex = -slope / (2 * curvature)
    if not x[0] <= vertex <= x[2]:
        return v[index]
    return value - slope * slope / (4 * curvature)


def out_swing_mvppd(t, vout, t0, t1, hysteresis=HYSTERESIS_V):
    """Return the mean of the per-cycle peak-to-peak values of vout in [t0, t1], in mVppd."""
    t, vout = _check_grid(t, vout)
    _check_window(t, t0, t1)
    edges = crossings(t, vout, 0.0, "rise", hysteresis)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 2:
        raise ValueError(f"no whole output cycle between {t0:g} s and {t1:g} s")

    # Measure each whole cycle
    bounds = np.searchsorted(t, edges)
    swings = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < 2:
            raise ValueError("output cycle with fewer than 2 samples")
        top = start + int(np.argmax(vout[start:stop]))
        bottom = start + int(np.argmin(vout[start:stop]))
        swings.append(_peak(t, vout, top, 1) - _peak(t, vout, bottom, -1))
    return float(np.mean(swings) * 1e3)


def step_response(errors_before, errors_after):
    """Return the errors after a phase step minus the mean error before it, in seconds."""
    before = np.asarray(errors_before, dtype=float)
    after = np.asarray(errors_after, dtype=float)
    if before.size == 0 or after.size == 0:
        raise ValueError("need phase errors both before and after the step")
    return after - np.mean(before)


def divider_counts(t, div, vring, vdd_digital, t0=None, t1=None, hysteresis=HYSTERESIS_V):
    """Return the ring's rising zero crossings counted between successive rising edges of div in [t0, t1]."""
    t, div, vring = _check_grid(t, div, vring)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    _check_window(t, t0, t1)
    edges = crossings(t, div, 0.5 * vdd_digital, "rise")
    ring = crossings(t, vring, 0.0, "rise", hysteresis)
    edges = edges[(edges >= t0) & (edges <= t1)]
    edges = edges[(edges > ring[0]) & (edges < ring[-1])] if len(ring) else edges[:0]
    if len(edges) < 2:
        raise ValueError("fewer than 2 divider edges inside the ring record")

    # refer each edge to the middle of the ring cycle that holds the edges' median lag
    # The divider's edge trails the ring edge that launched it by a delay that shifts by a few ps
    # with the prescaler's modulus. Where that delay lies close to a whole ring period, the raw edge
    # falls on either side of a ring crossing and a count of 25 reads as 26 and then 23. Moving
    # every edge by the same amount keeps a slip of a whole ring cycle in the counts.
    index = np.searchsorted(ring, edges)
    period = np.median(np.diff(ring))
    lag = np.median((edges - ring[index - 1]) / period)
    shifted = edges + (0.5 - lag) * period
    shifted = shifted[(shifted > ring[0]) & (shifted < ring[-1])]
    if len(shifted) < 2:
        raise ValueError("fewer than 2 divider edges inside the ring record")
    return np.diff(np.searchsorted(ring, shifted))


def counts_ok(counts, nint, ratio):
    """Return 1 when every count is N_int or N_int + 1 and their sum is within one of the ratio times their number."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no divider counts")
    allowed = np.all((counts == nint) | (counts == nint + 1))
    total = abs(np.sum(counts) - ratio * counts.size) <= 1.0
    return int(allowed and total)


def mean_value(t, v, t0, t1):
    """Return the time average of v over [t0, t1]."""
    t, v = _check_grid(t, v)
    tw, vw = _clip(t, v, t0, t1)
    return float(np.trapezoid(vw, tw) / (t1 - t0))


def correction_sign_ok(response, step):
    """Return 1 when the error jumps with the sign of the step and the loop then takes back at least half of it."""
    response = np.asarray(response, dtype=float)
    if response.size < SETTLED_CYCLES + 1:
        raise ValueError(f"{response.size} cycles of step response, need more than {SETTLED_CYCLES}")
    if step == 0:
        raise ValueError("the step must not be zero")
    jump = response[0] * np.sign(step)
    late = np.mean(response[-SETTLED_CYCLES:]) * np.sign(step)
    return int(jump > 0.5 * abs(step) and late < 0.5 * jump)


def phase_error_at(t, sclk, vring, vdd_digital, when):
    """Return the phase error of the sampling instant nearest to when, in seconds."""
    instants, errors = phase_errors(t, sclk, vring, vdd_digital)
    if instants.size == 0:
        raise ValueError("no sampling instant inside the ring record")
    index = int(np.argmin(np.abs(instants - when)))
    if abs(instants[index] - when) > 0.5 / F_REF:
        raise ValueError(f"no sampling instant within half a reference period of {when:g} s")
    return float(errors[index])


def static_window(errors):
    """Return the signed mean of the window and its drift, the second half's mean minus the first's (s)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors.size % 2:
        raise ValueError(f"{errors.size} phase errors in the static window, need an even number of at least 2")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the static window holds nan or inf")
    half = errors.size // 2
    return float(np.mean(errors)), float(np.mean(errors[half:]) - np.mean(errors[:half]))


def drift_ok(drift):
    """Return 1 when the halves of the static window differ by at most 2 ps, else 0."""
    if not np.isfinite(drift):
        raise ValueError("the drift is not finite")
    return int(abs(drift) <= DRIFT_LIMIT_S)


def start_errors(t, sclk, vring, vdd_digital, t_start, f_target, edge_time):
    """Return the phase error (s) of the sampling instant nearest edge_time and the ring's offset in ppm.

    The ring's frequency comes from its whole periods between t_start and the first sampling
    instant after it, before the sampler has acted on the loop.
    """
    if not f_target > 0:
        raise ValueError("target frequency must be positive")
    if not edge_time > t_start:
        raise ValueError("the start edge must come after the start of the free run")
    instants, _ = phase_errors(t, sclk, vring, vdd_digital)
    later = instants[instants > t_start]
    if later.size == 0:
        raise ValueError(f"no sampling instant after {t_start:g} s")
    if later[0] - t_start > 1.0 / F_REF:
        raise ValueError(f"the first sampling instant after {t_start:g} s comes over a reference period later")
    f_ring = mean_frequency(t, vring, t_start, later[0])
    error = phase_error_at(t, sclk, vring, vdd_digital, edge_time)
    return error, float((f_ring / f_target - 1.0) * 1e6)


def start_meets_lock(error_s, ppm):
    """Return 1 when a start error and frequency offset already lie inside the lock test, else 0."""
    if not (np.isfinite(error_s) and np.isfinite(ppm)):
        raise ValueError("start errors must be finite")
    return int(abs(error_s) <= LOCK_BAND_S and abs(ppm) <= LOCK_PPM)


def _window_errors(instants, errors, t0, t1):
    inside = (instants >= t0) & (instants < t1)
    return instants[inside], errors[inside]


def _measure(args):
    names = VECTORS + ("div",) if args.with_div else VECTORS
    waves = read_wrdata(args.file, names)
    t = waves["t"]
    print(f"loopmeasure: {len(t)} time points, {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns", file=sys.stderr)

    # Report only the open-loop phase error for the edge alignment
    if args.phase_at_ns is not None:
        error = phase_error_at(t, waves["sclk"], waves["vring"], args.vddd, args.phase_at_ns * 1e-9)
        return [("phase_error_ps", error * 1e12, "{:.3f}")]

    # Take the figures from the window after settling
    t0 = args.settle_ns * 1e-9
    t1 = t0 + args.cycles / F_REF
    instants, errors = phase_errors(t, waves["sclk"], waves["vring"], args.vddd)
    _, window = _window_errors(instants, errors, t0, t1)
    if len(window) < 2:
        raise ValueError(f"{len(window)} sampling instants between {t0 * 1e9:g} and {t1 * 1e9:g} ns")
    f_ring = mean_frequency(t, waves["vring"], t0, t1)
    print(f"loopmeasure: {len(window)} sampling instants, ring at {f_ring * 1e-9:.6f} GHz", file=sys.stderr)
    figures = [
        ("locked", locked(window, f_ring, args.ratio * F_REF), "{:d}"),
        ("static_error_ps", abs(static_error(window)) * 1e12, "{:.3f}"),
        ("ref_spur_dbc", ref_spur_dbc(t, waves["vout"], t0, t1), "{:.2f}"),
        ("power_mw", power_mw(t, waves["i_vdda"], waves["i_vddd"], args.vdda, args.vddd, t0, t1), "{:.3f}"),
        ("out_swing_mvppd", out_swing_mvppd(t, waves["vout"], t0, t1), "{:.1f}"),
        ("phase_offset_ps", static_error(window) * 1e12, "{:.3f}"),
        ("vctrl_v", mean_value(t, waves["vctrl"], t0, t1), "{:.5f}"),
    ]

    # Take the static error from its own window where one is given
    if args.static_ns is not None:
        s0 = args.static_ns * 1e-9
        s1 = s0 + args.static_cycles / F_REF
        _check_window(t, s0, s1)
        _, static = _window_errors(instants, errors, s0, s1)
        if len(static) != args.static_cycles:
            raise ValueError(f"{len(static)} sampling instants between {s0 * 1e9:g} and {s1 * 1e9:g} ns, "
                             f"expected {args.static_cycles}")
        offset, drift = static_window(static)
        figures = [figure for figure in figures if figure[0] not in ("static_error_ps", "phase_offset_ps")]
        figures += [
            ("static_error_ps", abs(offset) * 1e12, "{:.3f}"),
            ("phase_offset_ps", offset * 1e12, "{:.3f}"),
            ("static_drift_ps", drift * 1e12, "{:.3f}"),
            ("static_drift_ok", drift_ok(drift), "{:d}"),
        ]

    # Give the start's errors from the lock point that the window reaches
    if args.start_ns is not None:
        start, ppm = start_errors(t, waves["sclk"], waves["vring"], args.vddd, args.start_ns * 1e-9,
                                  args.ratio * F_REF, args.start_edge_ns * 1e-9)
        from_lock = start - static_error(window)
        figures += [
            ("start_error_ps", from_lock * 1e12, "{:.3f}"),
            ("start_ppm", ppm, "{:.1f}"),
            ("start_locked", start_meets_lock(from_lock, ppm), "{:d}"),
        ]

    for name, value, _ in figures:
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")

    # Record the phase step response
    if args.step_ns is not None:
        step = args.step_ns * 1e-9
        _, before = _window_errors(instants, errors, step - args.cycles / F_REF, step)
        after_times, after = _window_errors(instants, errors, step, step + args.step_cycles / F_REF)
        if len(after) < args.step_cycles:
            raise ValueError(f"{len(after)} sampling instants after the step, expected {args.step_cycles}")
        response = step_response(before, after[:args.step_cycles])
        with open(args.step_out, "w") as handle:
            handle.write("cycle,time_ns,error_ps\n")
            for cycle, (instant, error) in enumerate(zip(after_times, response)):
                handle.write(f"{cycle},{instant * 1e9:.6f},{error * 1e12:.4f}\n")
        print(f"loopmeasure: wrote {len(response)} cycles of step response to {args.step_out}", file=sys.stderr)

        # Judge a run started in lock by its divider and its answer to the step
        # Its lock decision belongs to the settling run, so it prints none of its own.
        if args.with_div:
            counts = divider_counts(t, waves["div"], waves["vring"], args.vddd, t0, step)
            print(f"loopmeasure: divider counts {' '.join(str(c) for c in counts)}", file=sys.stderr)
            figures = [figure for figure in figures if figure[0] != "locked"]
            figures.append(("count_ok", counts_ok(counts, args.nint, args.ratio), "{:d}"))
            figures.append(("correction_sign_ok", correction_sign_ok(response, args.step_ps * 1e-12), "{:d}"))
            figures.append(("window_ptp_ps", float(np.ptp(window)) * 1e12, "{:.3f}"))
    elif args.with_div:
        raise ValueError("--with-div needs --step-ns")

    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the closed-loop bench's wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--vdda", type=float, required=True, help="2.5 V rail voltage (V)")
    parser.add_argument("--vddd", type=float, required=True, help="1.2 V rail voltage (V)")
    parser.add_argument("--ratio", type=float, required=True, help="divide ratio N, fraction included")
    parser.add_argument("--settle-ns", type=float, help="start of the window (ns)")
    parser.add_argument("--cycles", type=int, default=32, help="reference cycles in the window")
    parser.add_argument("--step-ns", type=float, help="time of the reference phase step (ns)")
    parser.add_argument("--step-cycles", type=int, default=48, help="reference cycles recorded after the step")
    parser.add_argument("--step-out", help="CSV file for the step response")
    parser.add_argument("--step-ps", type=float, default=20.0, help="size of the reference phase step (ps)")
    parser.add_argument("--with-div", action="store_true", help="the file carries div as a seventh vector")
    parser.add_argument("--nint", type=int, help="integer part of the ratio, for the divider counts")
    parser.add_argument("--phase-at-ns", type=float, help="print only the phase error nearest this time (ns)")
    parser.add_argument("--static-ns", type=float, help="start of the static-error window (ns)")
    parser.add_argument("--static-cycles", type=int, default=8, help="reference cycles in the static-error window")
    parser.add_argument("--start-ns", type=float, help="start of the ring's free run before the first sampling edge (ns)")
    parser.add_argument("--start-edge-ns", type=float, help="time of the sampling edge that gives the start error (ns)")
    args = parser.parse_args(argv)
    if args.with_div and args.nint is None:
        parser.error("--with-div needs --nint")
    if args.settle_ns is None and args.phase_at_ns is None:
        parser.error("--settle-ns is required")
    if args.step_ns is not None and not args.step_out:
        parser.error("--step-ns needs --step-out")
    if args.cycles < 1 or args.step_cycles < 1:
        parser.error("--cycles and --step-cycles must be positive")
    if (args.start_ns is None) != (args.start_edge_ns is None):
        parser.error("--start-ns and --start-edge-ns go together")
    if args.static_cycles < 2 or args.static_cycles % 2:
        parser.error("--static-cycles must be even and at least 2")

    try:
        figures = _measure(args)
    except (ValueError, OSError) as exc:
        print(f"loopmeasure: error: {exc}", file=sys.stderr)
        return 1
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
