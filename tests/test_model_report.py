"""Tests of the model's command line and parameter file"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.report import load_params, worst  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.json"


def run_report(*args):
    return subprocess.run([sys.executable, "-m", "model.report", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_typical_report():
    result = run_report(TYPICAL)
    print(result.stderr)
    assert result.returncode == 0
    assert "model estimate" in result.stdout
    figures = figures_of(result.stdout)
    for name in ("jitter_ps", "supply_jitter_ps", "frac_spur_dbc", "crossover_mhz", "phase_margin_deg"):
        assert name in figures

    # the sources add as a root sum of squares
    parts = [value for name, value in figures.items() if name.startswith("jitter_") and name.endswith("_ps")
             and name != "jitter_ps"]
    assert figures["jitter_ps"] == pytest.approx(sum(value ** 2 for value in parts) ** 0.5, rel=1e-4)
    supply = [value for name, value in figures.items() if name.startswith("supply_") and name != "supply_jitter_ps"]
    assert figures["supply_jitter_ps"] == pytest.approx(sum(supply), rel=1e-4)


def test_worst_channel_in_both_orders():
    low = {"ratio": 20.5, "total": 2e-12}
    high = {"ratio": 27.7, "total": 3e-12}
    assert worst([low, high], "total") is high
    assert worst([high, low], "total") is high


def test_worst_channel_through_the_report(tmp_path):
    data = json.loads(TYPICAL.read_text())
    picked = []
    for channels in ([20 + 2 ** -12, 27.77], [27.77, 20 + 2 ** -12]):
        data["channels"] = channels
        path = tmp_path / "order.json"
        path.write_text(json.dumps(data))
        figures = figures_of(run_report(path).stdout)
        picked.append((figures["jitter_worst_ratio"], figures["jitter_ps"], figures["frac_spur_dbc"]))
    assert picked[0] == picked[1]


def test_bad_parameter_files_fail(tmp_path):
    data = json.loads(TYPICAL.read_text())
    cases = {"missing": None, "garbled": "{\"corner\": \"typical\", \"plant\": {", "empty": ""}

    # a missing key, an unknown key, a string, a NaN and a ratio out of range
    missing = json.loads(json.dumps(data))
    del missing["plant"]["r1_ohm"]
    unknown = json.loads(json.dumps(data))
    unknown["supply"]["ripple_mv"] = 10
    text = json.loads(json.dumps(data))
    text["noise"]["dtc"]["jitter_s"] = "0.3 ps"
    nan = json.dumps(data).replace("\"c2_f\": 2.53e-12", "\"c2_f\": NaN")
    assert "NaN" in nan
    ratio = json.loads(json.dumps(data))
    ratio["channels"] = [30.0]
    cases.update(missing=json.dumps(missing), unknown=json.dumps(unknown), text=json.dumps(text), nan=nan,
                 ratio=json.dumps(ratio))

    for name, content in cases.items():
        path = tmp_path / f"{name}.json"
        if content is not None:
            path.write_text(content)
        with pytest.raises(ValueError):
            load_params(path)
        result = run_report(path)
        print(f"report: {name} file exits {result.returncode}: {result.stderr.strip()}")
        assert result.returncode == 1
        assert " = " not in result.stdout


def test_tail_section_is_checked(tmp_path):
    data = json.loads(TYPICAL.read_text())
    data["noise"]["tail"] = {"frequency_hz": [1e3, 1e6, 1e9], "tuning_a2_per_hz": [1e-22, 4e-24, 4e-24],
                             "bias_a2_per_hz": [1e-21, 4e-24, 1e-25], "tuning_hz_per_a": 7.5e12, "bias_hz_per_a": 6.5e12}
    path = tmp_path / "tail.json"
    path.write_text(json.dumps(data))
    load_params(path)
    figures = figures_of(run_report(path).stdout)
    for name in ("ring_own", "tuning_path", "bias_path", "vtoi", "filter_resistor", "reference_source",
                 "dtc_and_reference_path", "sampler_and_gm"):
        assert f"jitter_{name}_ps" in figures

    # a missing key, a short list and a falling frequency each fail
    for change in ("missing", "short", "falling"):
        broken = json.loads(json.dumps(data))
        tail = broken["noise"]["tail"]
        if change == "missing":
            del tail["bias_hz_per_a"]
        elif change == "short":
            tail["bias_a2_per_hz"] = tail["bias_a2_per_hz"][:2]
        else:
            tail["frequency_hz"] = [1e3, 1e9, 1e6]
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            load_params(path)
        print(f"report: tail section with a {change} entry fails")


def test_step_comparison(tmp_path):
    # the model's own response compares at 0%, and a response 10% off reads 10%
    from model.loop import loop_at, step_response

    data, plant = load_params(TYPICAL)
    response = step_response(loop_at(plant, data["nominal_ratio"]), 20e-12, 30)
    for scale, expected in ((1.0, 0.0), (0.9, None)):
        rows = ["cycle,time_ns,error_ps"] + [f"{k},{1256 + 8 * k},{value * scale * 1e12:.6f}"
                                            for k, value in enumerate(response)]
        path = tmp_path / "step.csv"
        path.write_text("\n".join(rows) + "\n")
        figures = figures_of(run_report(TYPICAL, "--step-csv", path).stdout)
        if expected is None:
            expected = 0.1 * max(abs(response)) / 20e-12 * 100
        assert figures["model_error_pct"] == pytest.approx(expected, abs=0.01)
