"""Model against the transistors on a reference phase step"""

import argparse
import copy
import dataclasses
import json
import math
import sys

import numpy as np
from scipy.optimize import least_squares

from model import loopmeasure
from model import params as extraction
from model.loop import dtc_gain_codes, lock_point, model_error_pct, read_step_csv
from model.plant import F_REF, T_REF, Plant, PlantParams, ring_frequency, ring_kv
from model.report import load_params

WARM_CYCLES = 600
BEFORE_CYCLES = 10
LEAD_CYCLES = 13
LOCK_BAND_S = 10e-12
LOCK_PPM = 50.0
LOCK_WINDOW_CYCLES = 10
SETTLE_CYCLES = 1500
SETTLE_MARGIN = 1.5
SETTLE_LEAST_S = 400e-9
STATE_SCALE = (1e-12, 1e-3, 1e-3)
STATE_EVALUATIONS = 200
STEP_CSV_TOLERANCE_S = 0.01e-12


def fail(text):
    raise ValueError(text)


# plant figures from the runs behind the step response
LOOP_FIGURES = ("band_law_error_pct", "kv_low_mhz_per_v", "kv_high_mhz_per_v", "kd_ua_per_rad", "kd_sine_ua_per_rad",
                "gm_charge_max_fc", "net_charge_fc", "lock_point_ps", "sampler_swing_v", "gm_window_start_ns",
                "gm_window_ns", "dtc_lsb_ps", "dtc_inl_pkpk_ps", "filter_fit_error", "r1_kohm", "c1_pf", "c2_pf")


def loop_plant(args):
    """Ring, sampler, DTC, pump and filter figures from the bands, tune, sampler, dtc and pump runs."""
    sequence = [int(value) for value in args.sequence.split(",")]
    plant, figures, _ = extraction.block_plant(args.dir, args.band, args.temp, args.vddd, args.sample_cycles,
                                               args.warm_cycles, sequence)
    return plant, {key: figures[key] for key in LOOP_FIGURES}


def write_loop_params(args):
    """Parameter file with the measured plant and the typical file's noise, supply and spur sections."""
    with open(extraction.TYPICAL_FILE) as handle:
        carried = json.load(handle)
    plant, notes = loop_plant(args)
    for key in extraction.CARRIED_PLANT:
        plant.setdefault(key, carried["plant"][key])
    plant["vctrl_init_v"] = plant["preset_v"]
    fields = set(PlantParams.__dataclass_fields__)
    if set(plant) != fields:
        fail(f"parameters missing {sorted(fields - set(plant))} or unknown {sorted(set(plant) - fields)}")
    data = {
        "corner": args.corner,
        "origin": f"loop part of the model bench at {args.corner} (plant from schematic block runs); carried from "
                  "the typical file: " + ", ".join(key for key in extraction.CARRIED_PLANT if key != "gm_charge_max_c")
                  + " and every noise, supply and fractional figure",
        "plant": {key: list(value) if isinstance(value, tuple) else value for key, value in plant.items()},
        "noise": carried["noise"],
        "supply": carried["supply"],
        "fractional": carried["fractional"],
        "channels": carried["channels"],
        "nominal_ratio": carried["nominal_ratio"],
    }
    with open(args.out, "w") as handle:
        json.dump(data, handle, indent=1)
    load_params(args.out)
    for name, value in notes.items():
        print(f"model: block {name} {value:.6g}", file=sys.stderr)


# plant at the transistor run's operating point
def operating_plant(params, ratio, vctrl=None, offset_s=None, kd_scale=1.0):
    """Quiet plant whose ring runs at ratio times f_ref at vctrl and whose sampler locks at offset_s.

    The ring's frequency is scaled so that the channel falls on vctrl, which keeps Kv and the ring
    buffer's swing at that voltage and leaves out the few percent by which the whole deck's ring
    differs from the block runs.
    """
    band, own_vctrl = lock_point(params, ratio)
    vctrl = own_vctrl if vctrl is None else vctrl
    if not 0.2 < vctrl < 1.8:
        fail(f"filter voltage {vctrl} V outside the tuning curve")
    scale = ratio * F_REF / ring_frequency(params, band, vctrl, params.temp_c)
    changes = dict(f_band0_hz=params.f_band0_hz * scale, vctrl_init_v=vctrl, ring_walk_s=0.0, sample_jitter_s=0.0,
                   comparator_noise_v=0.0, kd_a_per_rad_per_v=params.kd_a_per_rad_per_v * kd_scale)
    if offset_s is not None:
        changes["sampler_offset_s"] = offset_s - params.sampler_skew_s
    return dataclasses.replace(params, **changes), band


class PlantRun:
    """The plant with its DTC fed by the first-order accumulator, one sampling edge a call."""

    def __init__(self, params, band, ratio, seed=1):
        self.plant = Plant(params, seed=seed)
        self.band = band
        self.nint = int(math.floor(ratio))
        self.fraction = ratio - self.nint
        self.gain = dtc_gain_codes(params, ratio)
        self.residue = 0.0

    def edge(self):
        """Phase error (s) at the next sampling edge."""
        following = self.residue + self.fraction
        carry = int(following >= 1.0)
        code = min(255, max(0, round(self.gain * (1.0 - self.residue))))
        error = self.plant.cycle(band=self.band, code=code, gmen=True, ratio=self.nint + carry).phase_error_s
        self.residue = following - carry
        return error


def run_plant(params, band, ratio, cycles, step_s=0.0, step_at=WARM_CYCLES, shift_v=0.0, shift_at=None, seed=1):
    """Phase error at each sampling edge, with the residue on the DTC and a REF step at step_at.

    At shift_at both filter capacitors move by shift_v, as when a run starts at a filter voltage
    other than the one that holds the channel.
    """
    run = PlantRun(params, band, ratio, seed)
    errors = np.empty(cycles)
    for k in range(cycles):
        if k == step_at:
            run.plant.ref_phase_s = step_s
        if k == shift_at:
            run.plant.filter.v1 += shift_v
            run.plant.filter.v2 += shift_v
        errors[k] = run.edge()
    return errors


def predict_step(params, ratio, step_s=20e-12, cycles=30, vctrl=None, offset_s=None, kd_scale=1.0, vlock=None,
                 lead=LEAD_CYCLES, before_cycles=BEFORE_CYCLES):
    """Sampler phase error after a REF step, relative to the mean of the cycles before it (s).

    The plant holds the channel at vlock and the run starts lead cycles before the step with the
    filter at vctrl. A locked run without the step is subtracted, which removes the fractional
    residue's own pattern from the prediction.
    """
    vlock = vctrl if vlock is None else vlock
    if not 1 <= before_cycles <= lead:
        fail(f"{before_cycles} cycles for the level before the step, but {lead} cycles run before it")
    plant_params, band = operating_plant(params, ratio, vlock, offset_s, kd_scale)
    shift = 0.0 if vctrl is None else vctrl - vlock
    total = WARM_CYCLES + cycles
    quiet = run_plant(plant_params, band, ratio, total)
    before = slice(WARM_CYCLES - before_cycles, WARM_CYCLES)
    if np.ptp(quiet[before]) > LOCK_BAND_S:
        fail(f"the plant has not locked before the step ({np.ptp(quiet[before]) * 1e12:.1f} ps peak to peak)")
    stepped = run_plant(plant_params, band, ratio, total, step_s, shift_v=shift, shift_at=WARM_CYCLES - lead)
    response = stepped - quiet
    return response[WARM_CYCLES:] - np.mean(response[before])


def estimate_state(params, band, ratio, observed, step_s=20e-12, cycles=30):
    """Phase errors (s) after a REF step that follows the observed edges, from the plant's state fitted to them.

    The state at the first observed edge (ring phase, vctrl and the C1 node, each as an offset from
    the locked plant) is fitted by least squares through the plant, and the plant then runs on
    through the step. No parameter of the plant is fitted. The plant's own fractional pattern is
    taken out, so the prediction sits on its mean lock level. Returns the errors of the cycles
    after the step, the state (s, V, V) and the rms residual (s).
    """
    observed = np.asarray(observed, dtype=float)
    if observed.ndim != 1 or len(observed) <= len(STATE_SCALE):
        fail(f"{observed.size} edges before the step cannot carry a fit of {len(STATE_SCALE)} state variables")
    if not np.all(np.isfinite(observed)):
        fail("the phase errors before the step are not all finite")
    count = len(observed)
    total = count + cycles
    start = PlantRun(params, band, ratio)
    for _ in range(WARM_CYCLES - count):
        start.edge()
    locked = copy.deepcopy(start)
    quiet = np.array([locked.edge() for _ in range(total)])
    if np.ptp(quiet) > LOCK_BAND_S:
        fail(f"the plant has not locked before the step ({np.ptp(quiet) * 1e12:.1f} ps peak to peak)")
    level = float(np.mean(quiet))
    period = 1.0 / (ratio * F_REF)

    def course(state, step):
        run = copy.deepcopy(start)
        run.plant.ring_phase += state[0] * STATE_SCALE[0] / period
        run.plant.filter.v2 += state[1] * STATE_SCALE[1]
        run.plant.filter.v1 += state[2] * STATE_SCALE[2]
        errors = np.empty(total)
        for k in range(total):
            if k == count:
                run.plant.ref_phase_s = step
            errors[k] = run.edge()
        return errors - quiet + level

    def residual(state):
        return (course(state, 0.0)[:count] - observed) / STATE_SCALE[0]

    fit = least_squares(residual, np.zeros(len(STATE_SCALE)), x_scale=[10.0, 1.0, 1.0], diff_step=1e-3,
                        max_nfev=STATE_EVALUATIONS)
    if not fit.success:
        fail(f"the plant's state did not fit the edges before the step ({fit.message})")
    state = tuple(float(value * scale) for value, scale in zip(fit.x, STATE_SCALE))
    rms = float(np.sqrt(np.mean(fit.fun ** 2))) * STATE_SCALE[0]
    return course(fit.x, step_s)[count:], state, rms


def time_to_lock(errors, pattern=None, window=LOCK_WINDOW_CYCLES, band_s=LOCK_BAND_S, ppm=LOCK_PPM):
    """Time (s) from the first edge after which every window of edges meets the lock test.

    A window meets it when its errors lie within band_s peak to peak and the ring's frequency is
    within ppm. The frequency comes from the drift of the errors between the window's first and
    last edges, less the locked loop's own pattern of the same edges where one is given, because
    the residue's pattern moves the sampling edges and not the ring.
    """
    errors = np.asarray(errors, dtype=float)
    pattern = np.zeros_like(errors) if pattern is None else np.asarray(pattern, dtype=float)
    if errors.ndim != 1 or errors.size < window + 1:
        fail(f"{errors.size} edges, need more than a window of {window}")
    if pattern.shape != errors.shape:
        fail(f"a pattern of {pattern.size} edges against {errors.size} errors")
    if window < 2:
        fail("a lock window needs at least 2 edges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(pattern))):
        fail("the phase errors are not all finite")
    spans = np.lib.stride_tricks.sliding_window_view(errors, window)
    ring = np.lib.stride_tricks.sliding_window_view(errors - pattern, window)
    drift = np.abs(ring[:, -1] - ring[:, 0]) / ((window - 1) * T_REF)
    failing = np.flatnonzero((np.ptp(spans, axis=1) > band_s) | (drift > ppm * 1e-6))
    if failing.size and failing[-1] == len(spans) - 1:
        fail(f"the plant does not meet the lock test within {errors.size} cycles")
    return 0.0 if failing.size == 0 else (failing[-1] + 1) * T_REF


def start_errors(params, ratio, error_periods, ppm):
    """Phase errors (s) of the plant from a start off its lock point and of the locked plant, first edge first.

    The sampling edge starts error_periods ring periods late (ring early) and the filter ppm off
    the channel's voltage through the model's Kv, both signed as the loop bench gives them.
    """
    plant_params, band = operating_plant(params, ratio)
    vlock = plant_params.vctrl_init_v
    shift = ppm * 1e-6 * ratio * F_REF / ring_kv(plant_params, band, vlock, plant_params.temp_c)
    step_s = error_periods / (ratio * F_REF)
    total = WARM_CYCLES + SETTLE_CYCLES
    errors = run_plant(plant_params, band, ratio, total, step_s, shift_v=shift, shift_at=WARM_CYCLES)
    quiet = run_plant(plant_params, band, ratio, total)
    return errors[WARM_CYCLES:], quiet[WARM_CYCLES:]


def settling_time_s(params, ratio, error_periods=0.2, ppm=0.0):
    """Time for the plant to meet the lock test from the given start errors (s)."""
    return time_to_lock(*start_errors(params, ratio, error_periods, ppm))


def run_phase_errors(path, vddd):
    """Sampling instants and phase errors (s) of a transistor run's wrdata file."""
    try:
        waves = loopmeasure.read_wrdata(path, loopmeasure.VECTORS + ("div",))
    except ValueError:
        waves = loopmeasure.read_wrdata(path, loopmeasure.VECTORS)
    instants, errors = loopmeasure.phase_errors(waves["t"], waves["sclk"], waves["vring"], vddd)
    return waves, instants, errors


def run_lock_voltage(path, params, ratio, vctrl, vddd, skip=3):
    """Filter voltage at which the transistor run's ring would hold the channel (V).

    The run's mean ring frequency and mean filter voltage from its fourth sampling edge to its end
    are moved along the model's Kv at vctrl to the channel's frequency.
    """
    waves, instants, _ = run_phase_errors(path, vddd)
    if len(instants) < skip + 10:
        fail(f"{path}: {len(instants)} sampling edges, too few for the ring's frequency")
    start, stop = instants[skip], waves["t"][-1]
    frequency = loopmeasure.mean_frequency(waves["t"], waves["vring"], start, stop)
    level = loopmeasure.mean_value(waves["t"], waves["vctrl"], start, stop)
    plant_params, band = operating_plant(params, ratio, vctrl)
    kv = ring_kv(plant_params, band, vctrl, plant_params.temp_c)
    return level - (frequency - ratio * F_REF) / kv


def compare(params_path, step_csv, ratio=24.3, step_s=20e-12, vctrl=None, offset_s=None, vlock=None, run=None,
            vddd=1.2, lead=LEAD_CYCLES, before_cycles=BEFORE_CYCLES, kd_scale=1.0, state=False):
    """model_error_pct and both responses (s) for a transistor step.csv.

    With state, the plant starts from the state fitted to the run's own edges before the step,
    and nothing after the step enters the prediction.
    """
    _, params = load_params(params_path)
    measured = read_step_csv(step_csv)
    if state:
        if run is None or vctrl is None:
            fail("the state estimate needs the transistor run (--run) and its start voltage (--vctrl)")
        if not 1 <= before_cycles <= lead:
            fail(f"{before_cycles} cycles for the level before the step, but {lead} cycles run before it")
        _, _, errors = run_phase_errors(run, vddd)
        if len(errors) < lead + len(measured):
            fail(f"{run}: {len(errors)} sampling edges, {lead + len(measured)} expected")
        observed = errors[lead - before_cycles:lead]
        level = float(np.mean(observed))
        mismatch = np.max(np.abs(errors[lead:lead + len(measured)] - level - measured))
        if mismatch > STEP_CSV_TOLERANCE_S:
            fail(f"{step_csv} differs from the run's edges after its first {lead} by up to {mismatch * 1e12:.2f} ps")
        plant_params, band = operating_plant(params, ratio, vctrl, offset_s, kd_scale)
        absolute, fitted, rms = estimate_state(plant_params, band, ratio, observed, step_s, len(measured))
        print(f"step: state at sampling edge {lead - before_cycles} fitted to the {before_cycles} edges before the step: "
              f"ring phase {fitted[0] * 1e12:+.2f} ps, vctrl {fitted[1] * 1e3:+.2f} mV and C1 node "
              f"{fitted[2] * 1e3:+.2f} mV from lock, rms residual {rms * 1e12:.2f} ps", file=sys.stderr)
        print("step: Kd, Kv, the filter and the Gm law are the block runs' own, and only the state is fitted",
              file=sys.stderr)
        model = absolute - level
        return model_error_pct(model, measured, step_s), model, measured
    if run is not None:
        if vctrl is None:
            fail("the channel voltage from a run needs the run's filter voltage (--vctrl)")
        vlock = run_lock_voltage(run, params, ratio, vctrl, vddd)
        print(f"step: the transistor ring holds the channel at {vlock:.5f} V", file=sys.stderr)
    model = predict_step(params, ratio, step_s, len(measured), vctrl, offset_s, kd_scale, vlock, lead, before_cycles)
    return model_error_pct(model, measured, step_s), model, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against the transistors on a reference phase step.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("params", help="parameter file from the loop part of the model bench")
    build.add_argument("--dir", required=True)
    build.add_argument("--corner", required=True)
    build.add_argument("--temp", type=float, required=True)
    build.add_argument("--vddd", type=float, default=1.2)
    build.add_argument("--band", type=int, required=True)
    build.add_argument("--sample-cycles", type=int, required=True)
    build.add_argument("--warm-cycles", type=int, required=True)
    build.add_argument("--sequence", required=True)
    build.add_argument("--out", required=True)

    check = commands.add_parser("compare", help="model_error_pct of a transistor step.csv")
    check.add_argument("params")
    check.add_argument("step_csv")
    check.add_argument("--ratio", type=float, default=24.3)
    check.add_argument("--step-ps", type=float, default=20.0)
    check.add_argument("--vctrl", type=float, help="filter voltage at the start of the transistor run (V)")
    check.add_argument("--offset-ps", type=float, help="static phase error of the transistor loop (ps)")
    check.add_argument("--vlock", type=float, help="filter voltage at which the transistor ring holds the channel (V)")
    check.add_argument("--run", help="the transistor run's wrdata file, to take that voltage from")
    check.add_argument("--vddd", type=float, default=1.2)
    check.add_argument("--lead", type=int, default=LEAD_CYCLES, help="sampling edges of the run before the step")
    check.add_argument("--before", type=int, default=BEFORE_CYCLES, help="cycles that give the level before the step")
    check.add_argument("--kd-scale", type=float, default=1.0, help="factor on the model's Kd")
    check.add_argument("--state", action="store_true",
                       help="start the plant from its state fitted to the run's edges before the step")
    check.add_argument("--table", action="store_true", help="print both responses cycle by cycle")

    settle = commands.add_parser("settle", help="settle_ns for the loop bench's settling run")
    settle.add_argument("params")
    settle.add_argument("--ratio", type=float, default=24.3)
    settle.add_argument("--error", type=float, default=0.2,
                        help="start phase error in ring periods, positive with the sampling edge late")
    settle.add_argument("--ppm", type=float, default=0.0,
                        help="start frequency error of the ring in ppm, set through the filter voltage")

    args = parser.parse_args(argv)
    try:
        if args.command == "params":
            write_loop_params(args)
        elif args.command == "compare":
            offset = None if args.offset_ps is None else args.offset_ps * 1e-12
            error, model, measured = compare(args.params, args.step_csv, args.ratio, args.step_ps * 1e-12, args.vctrl,
                                             offset, args.vlock, args.run, args.vddd, args.lead, args.before, args.kd_scale,
                                             args.state)
            if args.table:
                for cycle, (predicted, recorded) in enumerate(zip(model, measured)):
                    print(f"step: cycle {cycle:2d}  model {predicted * 1e12:7.2f} ps  transistors {recorded * 1e12:7.2f} ps",
                          file=sys.stderr)
            print(f"model_error_pct = {error:.4g}")
        else:
            _, params = load_params(args.params)
            settling = settling_time_s(params, args.ratio, args.error, args.ppm)
            print(f"step: the plant meets the lock test {settling * 1e9:.0f} ns after a start "
                  f"{args.error:+g} ring periods and {args.ppm:+g} ppm off", file=sys.stderr)
            print(f"settle_ns = {max(SETTLE_MARGIN * settling, SETTLE_LEAST_S) * 1e9:.0f}")
    except ValueError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
