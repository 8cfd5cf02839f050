"""Model figures of the loop at one corner"""

import argparse
import dataclasses
import json
import math
import sys

from model.loop import (
    reference_transfer, ring_transfer, crossover_hz, loop_at, model_error_pct, phase_margin_deg, read_step_csv, settling_time_s, step_response,
)
from model.noise import (
    fractional_jitter_s, fractional_timing_error, integrated_rms, jitter_by_source, supply_jitter_pkpk_s,
    worst_fractional_spur,
)
from model.plant import F_REF, PlantParams

NOISE_KEYS = {
    "ring": ("gamma_rms", "gamma_dc", "node_capacitance_f", "swing_v", "load_ohm", "shot_noise_a2_per_hz",
             "nodes", "flicker_corner_hz"),
    "dtc": ("jitter_s", "flicker_corner_hz"),
    "sampler": ("hold_capacitance_f", "held_slope_v_per_s", "gm_window_s", "gm_noise_a2_per_hz"),
    "filter": ("vtoi_noise_v2_per_hz", "vtoi_flicker_corner_hz"),
    "reference": ("xo_offset_hz", "xo_dbc_per_hz"),
}
TAIL_KEYS = ("frequency_hz", "tuning_a2_per_hz", "bias_a2_per_hz", "tuning_hz_per_a", "bias_hz_per_a")
SUPPLY_KEYS = ("ripple_v", "ripple_hz", "regulator_psrr_db", "ring_vreg_hz_per_v", "bias_a_per_v",
               "ring_hz_per_a_ptat", "itune_per_ib_vtoi", "ring_hz_per_a_itune", "dtc_s_per_v", "refbuf_s_per_v")
MEASURED_SUPPLY_KEYS = ("ripple_v", "ripple_hz", "ring_paths_pkpk_s", "reference_paths_pkpk_s")
FRACTIONAL_KEYS = ("gain_error", "cycles")
TOP_KEYS = ("corner", "origin", "plant", "noise", "supply", "fractional", "channels", "nominal_ratio")
OPTIONAL_KEYS = ("rail_settle_s",)
RANDOM_NOTE = "random jitter is a model estimate from sensitivities and device noise, not from a noisy simulation"


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: expected a finite number, found {value!r}")
    return value


def _section(data, keys, where):
    if not isinstance(data, dict):
        raise ValueError(f"{where}: expected an object")
    missing = [key for key in keys if key not in data]
    extra = [key for key in data if key not in keys]
    if missing or extra:
        raise ValueError(f"{where}: missing {missing} or unknown {extra}")
    return data


def _numbers(section, where):
    for key, value in section.items():
        if isinstance(value, list):
            if not value:
                raise ValueError(f"{where}.{key}: empty list")
            for item in value:
                _number(item, f"{where}.{key}")
        else:
            _number(value, f"{where}.{key}")
    return section


def _check_tail(tail):
    frequency = tail["frequency_hz"]
    if not isinstance(frequency, list) or len(frequency) < 2:
        raise ValueError("noise.tail.frequency_hz: expected a list of frequencies")
    if any(low <= 0 or high <= low for low, high in zip(frequency, frequency[1:])):
        raise ValueError("noise.tail.frequency_hz: frequencies must be positive and rising")
    for key in ("tuning_a2_per_hz", "bias_a2_per_hz"):
        if not isinstance(tail[key], list) or len(tail[key]) != len(frequency) or min(tail[key]) < 0:
            raise ValueError(f"noise.tail.{key}: expected one non-negative level a frequency")
    for key in ("tuning_hz_per_a", "bias_hz_per_a"):
        if isinstance(tail[key], list):
            raise ValueError(f"noise.tail.{key}: expected a number")
    return tail


def load_params(path):
    """Read and check a parameter file. Every key is required and every value must be a finite number."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected an object")
    _section({key: value for key, value in data.items() if key not in OPTIONAL_KEYS}, TOP_KEYS, path)

    # plant figures, exactly the fields of PlantParams
    fields = [field.name for field in dataclasses.fields(PlantParams)]
    plant = _numbers(_section(data["plant"], fields, "plant"), "plant")
    plant = {key: tuple(value) if isinstance(value, list) else value for key, value in plant.items()}

    # noise, supply and fractional sections
    # the tail section is optional, so that files made before the ring's split still read
    tail = isinstance(data["noise"], dict) and "tail" in data["noise"]
    _section(data["noise"], tuple(NOISE_KEYS) + (("tail",) if tail else ()), "noise")
    for name, keys in NOISE_KEYS.items():
        _numbers(_section(data["noise"][name], keys, f"noise.{name}"), f"noise.{name}")
    if tail:
        _check_tail(_numbers(_section(data["noise"]["tail"], TAIL_KEYS, "noise.tail"), "noise.tail"))
    if len(data["noise"]["reference"]["xo_offset_hz"]) != len(data["noise"]["reference"]["xo_dbc_per_hz"]):
        raise ValueError("noise.reference: offsets and levels differ in length")
    # supply paths as open-loop edge errors from the ripple runs, or as sensitivities
    if isinstance(data["supply"], dict) and "ring_paths_pkpk_s" in data["supply"]:
        supply = _section(data["supply"], MEASURED_SUPPLY_KEYS, "supply")
        _numbers({key: supply[key] for key in ("ripple_v", "ripple_hz")}, "supply")
        for key in ("ring_paths_pkpk_s", "reference_paths_pkpk_s"):
            if not isinstance(supply[key], dict) or not supply[key]:
                raise ValueError(f"supply.{key}: expected an object of paths")
            _numbers(supply[key], f"supply.{key}")
    else:
        _numbers(_section(data["supply"], SUPPLY_KEYS, "supply"), "supply")
    _numbers(_section(data["fractional"], FRACTIONAL_KEYS, "fractional"), "fractional")
    if not isinstance(data["channels"], list) or not data["channels"]:
        raise ValueError("channels: expected a list of ratios")
    for ratio in data["channels"] + [data["nominal_ratio"]]:
        if not 20.0 <= _number(ratio, "channels") <= 28.0:
            raise ValueError(f"channels: ratio {ratio} outside 20 to 28")
    return data, PlantParams(**plant)


def channel_figures(data, plant, ratio):
    """Jitter by source (s rms) and supply jitter (s pk-pk) of one channel."""
    loop = loop_at(plant, ratio)
    frequency, sources = jitter_by_source(loop, data["noise"], plant.temp_c)
    jitter = {name: integrated_rms(frequency, psd) for name, psd in sources.items()}
    error = fractional_timing_error(plant, ratio, data["fractional"]["gain_error"], int(data["fractional"]["cycles"]))
    jitter["fractional_residue_and_inl"] = fractional_jitter_s(loop, error)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    supply, supply_parts = supply_figures(loop, data["supply"])
    spur, spur_offset = worst_fractional_spur(loop, error)
    return {
        "ratio": ratio, "loop": loop, "jitter": jitter, "total": total,
        "supply": supply, "supply_parts": supply_parts, "spur": spur, "spur_offset": spur_offset,
    }


def supply_figures(loop, supply):
    """Peak-to-peak supply jitter with every path added in phase, each through its own loop transfer."""
    if "ring_paths_pkpk_s" not in supply:
        return supply_jitter_pkpk_s(loop, supply)
    ring_gain = abs(complex(ring_transfer(loop, supply["ripple_hz"])))
    reference_gain = abs(complex(reference_transfer(loop, supply["ripple_hz"])))
    parts = {f"ring_{name}": value * ring_gain for name, value in supply["ring_paths_pkpk_s"].items()}
    parts.update({f"reference_{name}": value * reference_gain for name, value in supply["reference_paths_pkpk_s"].items()})
    return sum(parts.values()), parts


def worst(results, key):
    """The result with the largest value of key."""
    return max(results, key=lambda result: result[key])


def run(path, step_csv=None, out=sys.stdout, log=sys.stderr):
    data, plant = load_params(path)
    print(f"model: {data['corner']} corner, {len(data['channels'])} channels, {data['origin']}", file=log)

    # sweep the channels
    results = []
    for ratio in data["channels"]:
        result = channel_figures(data, plant, ratio)
        print(f"model: N = {ratio:.8f}: jitter {result['total'] * 1e12:.3f} ps rms (estimate), "
              f"supply {result['supply'] * 1e12:.2f} ps pk-pk, spur {result['spur']:.1f} dBc", file=log)
        results.append(result)
    noisiest = worst(results, "total")
    rippled = worst(results, "supply")
    spurred = worst(results, "spur")

    # loop at the nominal channel
    nominal = loop_at(plant, data["nominal_ratio"])
    settle = max(settling_time_s(nominal, 0.2 / (data["nominal_ratio"] * F_REF)), 400e-9 / 1.5)
    figures = [
        ("jitter_ps", noisiest["total"] * 1e12),
        *((f"jitter_{name}_ps", value * 1e12) for name, value in noisiest["jitter"].items()),
        ("jitter_worst_ratio", noisiest["ratio"]),
        ("supply_jitter_ps", rippled["supply"] * 1e12),
        *((f"supply_{name}_ps", value * 1e12) for name, value in rippled["supply_parts"].items()),
        ("frac_spur_dbc", spurred["spur"]),
        ("frac_spur_offset_mhz", spurred["spur_offset"] / 1e6),
        ("frac_spur_ratio", spurred["ratio"]),
        ("crossover_mhz", crossover_hz(nominal) / 1e6),
        ("phase_margin_deg", phase_margin_deg(nominal)),
        ("phase_margin_least_deg", min(phase_margin_deg(result["loop"]) for result in results)),
        ("kd_ua_per_rad", nominal.kd_a_per_rad * 1e6),
        ("kv_mhz_per_v", nominal.kv_hz_per_v / 1e6),
        ("settle_ns", settle * 1.5e9),
    ]

    # compare with the transistors' step response
    if step_csv:
        measured = read_step_csv(step_csv)
        model = step_response(nominal, 20e-12, len(measured))
        figures.append(("model_error_pct", model_error_pct(model, measured, 20e-12)))

    print(f"note: {RANDOM_NOTE}", file=out)
    for name, value in figures:
        print(f"{name} = {value:.6g}", file=out)
    return dict(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures of the loop from a parameter file.")
    parser.add_argument("params", help="JSON parameter file of one corner")
    parser.add_argument("--step-csv", help="step response of the transistor run (step.csv) to compare with")
    args = parser.parse_args(argv)
    try:
        run(args.params, args.step_csv)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
