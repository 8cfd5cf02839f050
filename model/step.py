"""Model against the transistors on a reference phase step"""

import argparse
import dataclasses
import json
import math
import os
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
SETTLE_BAND_S = 1e-12
SETTLE_CYCLES = 1500
SETTLE_MARGIN = 1.5
SETTLE_LEAST_S = 400e-9


def fail(text):
    raise ValueError(text)


# Gm charge against phase error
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


# plant figures from the runs behind the step response
def loop_plant(args):
    """Ring, sampler, DTC, pump and filter figures from the bands, tune, sampler, dtc and pump runs."""
    directory = args.dir
    plant, notes = {}, {}

    # band table and tuning in the channel's band
    rows = extraction.log_rows(os.path.join(directory, "bands.log"), "band_row")
    if len(rows) < 3:
        fail("bands.log has fewer than three band rows")
    bands = [int(row[0]) for row in rows]
    f0, step, power, law_error = extraction.band_law(bands, [extraction.finite(row[2], "band frequency") for row in rows])
    tune = {row[0]: [extraction.finite(value, f"tune row {row[0]}") for value in row[1:]] for row in
            extraction.log_rows(os.path.join(directory, "tune.log"), "tune_row")}
    labels = [f"tune{k}" for k in range(7)] + ["warm", "cool"]
    missing = [label for label in labels if label not in tune]
    if missing:
        fail(f"tune.log lacks rows {missing}")
    vctrl = [tune[f"tune{k}"][0] for k in range(7)]
    frequency = [tune[f"tune{k}"][1] for k in range(7)]
    slope, curve, middle, kv_low, kv_high = extraction.tuning_curve(vctrl, frequency)
    band_middle = f0 * (1 + step * args.band) ** -power
    drift = (tune["warm"][1] - tune["cool"][1]) / 10.0 / tune["tune3"][1]
    plant.update(temp_c=args.temp, f_band0_hz=f0 * middle / band_middle, band_step=step, band_power=power,
                 tune_slope_per_v=slope, tune_curve_per_v2=curve, tune_center_v=1.0, drift_per_k=drift)
    notes.update(band_law_error_pct=100 * law_error, kv_low_mhz_per_v=kv_low / 1e6, kv_high_mhz_per_v=kv_high / 1e6)

    # sampler driven from the ring buffer
    time, sclk, ring, held, current, branch = extraction.read_wrdata(os.path.join(directory, "sampler.dat"), 5)
    falls = extraction.crossings(time, sclk, args.vddd / 2, rising=False)
    falls = falls[falls > extraction.SAMPLE_START_S - 1e-9]
    if len(falls) < args.sample_cycles:
        fail(f"{len(falls)} sampling edges, {args.sample_cycles} expected")
    samples = falls[1:args.sample_cycles - 1]
    errors, periods = extraction.nearest_edge_errors(samples, extraction.crossings(time, ring))
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charges = np.interp(falls[2:args.sample_cycles], time, cumulative) - np.interp(samples, time, cumulative)
    helds = np.interp(samples + 1.4e-9, time, held)
    period = float(np.median(periods))
    kd_sine, _, _, held_slope = extraction.sampler_fit(errors, charges, helds, period)
    kd, largest, lock, net = gm_fit(errors, charges, period)
    settled = time > extraction.SAMPLE_START_S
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
    notes.update(kd_ua_per_rad=kd * 1e6, kd_sine_ua_per_rad=kd_sine * 1e6, gm_charge_max_fc=largest * 1e15,
                 net_charge_fc=net * 1e15, lock_point_ps=lock * 1e12,
                 sampler_swing_v=amplitude, gm_window_start_ns=window_start * 1e9, gm_window_ns=window * 1e9)

    # DTC over its code sequence, quiet run only
    sequence = [int(value) for value in args.sequence.split(",")]
    pairs = list(zip(sequence[::2], sequence[1::2]))
    time, ref, sclk = extraction.read_wrdata(os.path.join(directory, "dtc_quiet.dat"), 2)
    _, delays = extraction.cycle_delays(time, ref, sclk, args.vddd, len(pairs))
    settled = list(zip(pairs, delays))[args.warm_cycles:]
    main = [(code, delay) for (code, rng), delay in settled if rng == 3]
    dtc = extraction.dtc_fit([code for code, _ in main], [delay for _, delay in main])
    starts, ratios = [], []
    for rng in range(4):
        ends = {code: delay for (code, r), delay in settled if r == rng and code in (0, 255)}
        if set(ends) != {0, 255}:
            fail(f"the DTC sequence lacks codes 0 and 255 at range {rng}")
        starts.append(ends[0])
        ratios.append((ends[255] - ends[0]) / (255 * dtc["lsb"]))
    plant.update(dtc_range_s=255 * dtc["lsb"], dtc_t0_s=tuple(starts), dtc_lsb_ratio=tuple(ratios),
                 dtc_inl_bow_s=dtc["bow"], dtc_bit_error_s=tuple(dtc["bits"]))
    notes.update(dtc_lsb_ps=dtc["lsb"] * 1e12, dtc_inl_pkpk_ps=dtc["inl_pkpk"] * 1e12)

    # charge pump and loop filter
    figures = {row[0]: extraction.finite(row[1], f"pump {row[0]}")
               for row in extraction.log_rows(os.path.join(directory, "pump.log"), "pump_fig")}
    for key in ("preset_ohm", "up20", "dn20", "up28", "dn28"):
        if key not in figures:
            fail(f"pump.log lacks {key}")
    if figures["up20"] <= 0 or figures["dn20"] >= 0:
        fail("the pump's up current does not flow into vctrl or its down current out of it")
    try:
        data = np.loadtxt(os.path.join(directory, "filter_z.dat"), ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"filter_z.dat: cannot read ({error})")
    if data.shape[1] < 3:
        fail("filter_z.dat needs frequency, real and imaginary columns")
    r1, c1, c2, fit_error = extraction.filter_fit(data[:, 0], data[:, 1] + 1j * data[:, 2])
    plant.update(r1_ohm=r1, c1_f=c1, c2_f=c2, preset_ohm=figures["preset_ohm"],
                 cp_up_unit_a=(figures["up20"] / 20 + figures["up28"] / 28) / 2,
                 cp_dn_unit_a=-(figures["dn20"] / 20 + figures["dn28"] / 28) / 2)
    notes.update(filter_fit_error=fit_error, r1_kohm=r1 / 1e3, c1_pf=c1 * 1e12, c2_pf=c2 * 1e12)
    return plant, notes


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


def run_plant(params, band, ratio, cycles, step_s=0.0, step_at=WARM_CYCLES, shift_v=0.0, shift_at=None, seed=1):
    """Phase error at each sampling edge, with the residue on the DTC and a REF step at step_at.

    At shift_at both filter capacitors move by shift_v, as when a run starts at a filter voltage
    other than the one that holds the channel.
    """
    plant = Plant(params, seed=seed)
    nint = int(math.floor(ratio))
    fraction = ratio - nint
    gain = dtc_gain_codes(params, ratio)
    residue = 0.0
    errors = np.empty(cycles)
    for k in range(cycles):
        if k == step_at:
            plant.ref_phase_s = step_s
        if k == shift_at:
            plant.filter.v1 += shift_v
            plant.filter.v2 += shift_v
        following = residue + fraction
        carry = int(following >= 1.0)
        code = min(255, max(0, round(gain * (1.0 - residue))))
        errors[k] = plant.cycle(band=band, code=code, gmen=True, ratio=nint + carry).phase_error_s
        residue = following - carry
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


def settling_time_s(params, ratio, error_periods=0.2, band_s=SETTLE_BAND_S):
    """Time after which a phase error of error_periods ring periods stays within band_s, worse sign."""
    plant_params, band = operating_plant(params, ratio)
    step_s = error_periods / (ratio * F_REF)
    quiet = run_plant(plant_params, band, ratio, WARM_CYCLES + SETTLE_CYCLES)[WARM_CYCLES:]
    worst = 0.0
    for sign in (1, -1):
        errors = run_plant(plant_params, band, ratio, WARM_CYCLES + SETTLE_CYCLES, sign * step_s)[WARM_CYCLES:]
        response = errors - quiet
        outside = np.nonzero(np.abs(response) > band_s)[0]
        if outside.size and outside[-1] == SETTLE_CYCLES - 1:
            fail(f"the plant has not settled within {SETTLE_CYCLES} cycles")
        worst = max(worst, 0.0 if outside.size == 0 else (outside[-1] + 1) * T_REF)
    return worst


def run_lock_voltage(path, params, ratio, vctrl, vddd, skip=3):
    """Filter voltage at which the transistor run's ring would hold the channel (V).

    The run's mean ring frequency and mean filter voltage from its fourth sampling edge to its end
    are moved along the model's Kv at vctrl to the channel's frequency.
    """
    try:
        waves = loopmeasure.read_wrdata(path, loopmeasure.VECTORS + ("div",))
    except ValueError:
        waves = loopmeasure.read_wrdata(path, loopmeasure.VECTORS)
    instants, _ = loopmeasure.phase_errors(waves["t"], waves["sclk"], waves["vring"], vddd)
    if len(instants) < skip + 10:
        fail(f"{path}: {len(instants)} sampling edges, too few for the ring's frequency")
    start, stop = instants[skip], waves["t"][-1]
    frequency = loopmeasure.mean_frequency(waves["t"], waves["vring"], start, stop)
    level = loopmeasure.mean_value(waves["t"], waves["vctrl"], start, stop)
    plant_params, band = operating_plant(params, ratio, vctrl)
    kv = ring_kv(plant_params, band, vctrl, plant_params.temp_c)
    return level - (frequency - ratio * F_REF) / kv


def compare(params_path, step_csv, ratio=24.3, step_s=20e-12, vctrl=None, offset_s=None, vlock=None, run=None,
            vddd=1.2, lead=LEAD_CYCLES, before_cycles=BEFORE_CYCLES, kd_scale=1.0):
    """model_error_pct and both responses (s) for a transistor step.csv."""
    _, params = load_params(params_path)
    measured = read_step_csv(step_csv)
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
    check.add_argument("--table", action="store_true", help="print both responses cycle by cycle")

    settle = commands.add_parser("settle", help="settle_ns for the loop bench's settling run")
    settle.add_argument("params")
    settle.add_argument("--ratio", type=float, default=24.3)
    settle.add_argument("--error", type=float, default=0.2, help="start error in ring periods")

    args = parser.parse_args(argv)
    try:
        if args.command == "params":
            write_loop_params(args)
        elif args.command == "compare":
            offset = None if args.offset_ps is None else args.offset_ps * 1e-12
            error, model, measured = compare(args.params, args.step_csv, args.ratio, args.step_ps * 1e-12, args.vctrl,
                                             offset, args.vlock, args.run, args.vddd, args.lead, args.before, args.kd_scale)
            if args.table:
                for cycle, (predicted, recorded) in enumerate(zip(model, measured)):
                    print(f"step: cycle {cycle:2d}  model {predicted * 1e12:7.2f} ps  transistors {recorded * 1e12:7.2f} ps",
                          file=sys.stderr)
            print(f"model_error_pct = {error:.4g}")
        else:
            _, params = load_params(args.params)
            settling = settling_time_s(params, args.ratio, args.error)
            print(f"step: the plant settles within 1 ps {settling * 1e9:.0f} ns after an error of "
                  f"{args.error} ring periods", file=sys.stderr)
            print(f"settle_ns = {max(SETTLE_MARGIN * settling, SETTLE_LEAST_S) * 1e9:.0f}")
    except ValueError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
