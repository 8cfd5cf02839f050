# Device-limit measurement tests

import shutil
import subprocess
from pathlib import Path

import pytest

from model import devicelimits as dl

CASES = Path(__file__).resolve().parent / "cases" / "devicelimits"


def copy_cases(folder, deck_text=None):
    for name in ("models.lib", "cell.spice", "small.sp"):
        shutil.copy(CASES / name, folder / name)
    if deck_text is not None:
        (folder / "small.sp").write_text(deck_text)
    return folder / "small.sp"


def run_ngspice(folder, deck="small.sp"):
    # run the deck as a bench would, after writing its script
    assert dl.main(["script", str(folder / deck), "--out", str(folder / "small.cir")]) == 0
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    log = folder / "small.log"
    log.write_text(done.stdout)
    return log


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_flattened_names(tmp_path):
    print("devicelimits: flattening the known-answer deck")
    devices = {d.name: d for d in dl.devices(copy_cases(tmp_path))}
    assert set(devices) == {"xqa", "xqb", "xqv", "xch.xi1.xn0", "xch.xi1.xp0", "xch.xi2.xn0", "xch.xi2.xp0", "xms"}
    assert devices["xch.xi1.xp0"].nodes == ["xch.mid", "in", "vdd", "vdd"]
    assert devices["xch.xi2.xn0"].nodes == ["out", "xch.mid", "0", "0"]
    assert devices["xqv"].kind == "vcev" and devices["xqa"].kind == "vce"


def test_known_answer(tmp_path, capsys):
    print("devicelimits: known-answer deck in ngspice")
    copy_cases(tmp_path)
    log = run_ngspice(tmp_path)
    capsys.readouterr()
    assert dl.main(["read", str(log), "--deck", str(tmp_path / "small.sp"), "--runs", "1"]) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values["vce_max_v"] == pytest.approx(1.75, abs=0.002)
    assert values["vcev_max_v"] == pytest.approx(2.35, abs=0.002)
    assert values["lv_max_v"] == pytest.approx(1.65, abs=0.002)
    assert values["vbe_reverse_max_v"] == pytest.approx(1.5, abs=0.002)
    assert "vce worst xqa " in out and "lv worst xch.xi1.xp0 " in out and "vber worst xqb " in out


def test_worst_in_both_orders(tmp_path, capsys):
    # move the thin-oxide peak to xms and the HBT peak to xqb, with their lines in the other order
    print("devicelimits: worst device with the lines in reverse order")
    text = (CASES / "small.sp").read_text()
    text = text.replace("Vd1 d1 0 pwl(0 0 1n 1.1 2n 0)", "Vd1 d1 0 pwl(0 0 1n 1.5 2n 0)")
    text = text.replace("Vcb cb 0 0.4", "Vcb cb 0 pwl(0 0.4 1.5n 2.3 2n 0.4)")
    lines = text.split("\n")
    swap = {"XQa ca ba ea 0 npn13G2 Nx=1": "XQb cb ba eb 0 npn13G2 Nx=1",
            "XQb cb ba eb 0 npn13G2 Nx=1": "XQa ca ba ea 0 npn13G2 Nx=1",
            "Xch out in vdd 0 chain": "XMs d1 in 0 0 sg13_lv_nmos w=1u l=0.13u",
            "XMs d1 in 0 0 sg13_lv_nmos w=1u l=0.13u": "Xch out in vdd 0 chain"}
    lines = [swap.get(line, line) for line in lines]
    copy_cases(tmp_path, "\n".join(lines))
    log = run_ngspice(tmp_path)
    capsys.readouterr()
    assert dl.main(["read", str(log)]) == 0
    out = capsys.readouterr().out
    values = figures(out)
    # xqb: 2.3 V at 1.5 ns less its emitter's 1.4 V there; xms: 1.5 V plus 0.3 V at 1 ns
    assert values["vce_max_v"] == pytest.approx(1.75, abs=0.002)
    assert "vce worst xqa " in out
    assert values["lv_max_v"] == pytest.approx(1.8, abs=0.002)
    assert "lv worst xms " in out


def synthetic_log(devices, pairs, runs=("tran1",), drop_device=None, drop_pair=None):
    lines = [f"devicelimits begin {len(devices)} {len(pairs)} {dl.digest(devices)}"]
    for device in devices:
        if device.name != drop_device:
            lines.append(f"devicelimits device {device.name} {device.kind} {' '.join(device.nodes)}")
    for plot in runs:
        lines.append(f"devicelimits run {plot}")
        for (a, b), (forward, backward) in pairs.items():
            if (a, b) != drop_pair:
                lines.append(f"devicelimits pair {a} {b} {forward} {backward}")
        lines.append(f"devicelimits end {plot}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_hbts(tmp_path, capsys, order):
    print(f"devicelimits: two HBTs, order {order}")
    devices = [dl.Device("xq1", "vce", ["c1", "b", "e", "0"]), dl.Device("xq2", "vce", ["c2", "b", "e", "0"])][::order]
    pairs = {("c1", "e"): (1.2, -0.1), ("c2", "e"): (1.9, -0.2), ("b", "e"): (0.8, 0.3)}
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(devices, pairs))
    assert dl.main(["read", str(log)]) == 0
    out = capsys.readouterr().out
    assert figures(out)["vce_max_v"] == pytest.approx(1.9)
    assert figures(out)["vbe_reverse_max_v"] == pytest.approx(0.3)
    assert "vce worst xq2 " in out and "1 of 2 devices above" in out


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_plots(tmp_path, capsys, order):
    # the pair's sign flips between the plots, and the larger value must win in either order
    print(f"devicelimits: one MOS over two plots, order {order}")
    devices = [dl.Device("xm1", "lv", ["d", "g", "0", "0"])]
    plots = [{("d", "g"): (0.4, 1.7), ("0", "d"): (0.0, 1.2), ("0", "g"): (0.1, 0.9)},
             {("d", "g"): (1.3, 0.2), ("0", "d"): (0.0, 1.0), ("0", "g"): (0.0, 1.1)}][::order]
    text = synthetic_log(devices, plots[0], runs=("tran1",))
    second = synthetic_log(devices, plots[1], runs=("tran2",)).split("\n")
    text += "\n".join(line for line in second if " run " in line or " pair " in line or " end " in line) + "\n"
    log = tmp_path / "run.log"
    log.write_text(text)
    assert dl.main(["read", str(log), "--runs", "2"]) == 0
    out = capsys.readouterr().out
    assert figures(out)["lv_max_v"] == pytest.approx(1.7)
    assert "xm1 1.7000 V between d and g" in out


def test_device_missing_from_log(tmp_path, capsys):
    print("devicelimits: a device left out of the log's list")
    devices = [dl.Device("xq1", "vce", ["c1", "b", "e", "0"]), dl.Device("xq2", "vce", ["c2", "b", "e", "0"])]
    pairs = {("c1", "e"): (1.2, -0.1), ("c2", "e"): (1.9, -0.2), ("b", "e"): (0.8, 0.3)}
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(devices, pairs, drop_device="xq2"))
    assert dl.main(["read", str(log)]) == 1
    assert "1 devices listed, the script named 2" in capsys.readouterr().err


def test_pair_missing_from_log(tmp_path, capsys):
    print("devicelimits: a device with no data")
    devices = [dl.Device("xq1", "vce", ["c1", "b", "e", "0"]), dl.Device("xq2", "vce", ["c2", "b", "e", "0"])]
    pairs = {("c1", "e"): (1.2, -0.1), ("c2", "e"): (1.9, -0.2), ("b", "e"): (0.8, 0.3)}
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(devices, pairs, drop_pair=("c2", "e")))
    assert dl.main(["read", str(log)]) == 1
    assert "xq2: no value for c2 and e" in capsys.readouterr().err


def test_deck_with_a_device_more(tmp_path, capsys):
    print("devicelimits: the log's list is short of the deck's")
    copy_cases(tmp_path)
    log = run_ngspice(tmp_path)
    deck = tmp_path / "small.sp"
    deck.write_text(deck.read_text().replace("* High-voltage", "XMe d1 vdd 0 0 sg13_lv_nmos w=1u l=0.13u\n* High-voltage"))
    capsys.readouterr()
    assert dl.main(["read", str(log), "--deck", str(deck)]) == 1
    assert "xme" in capsys.readouterr().err


def test_missing_vector(tmp_path, capsys):
    # a save list that leaves out the chain's inner node gives no value for its pairs
    print("devicelimits: a terminal node that the run did not save")
    text = (CASES / "small.sp").read_text().replace("tran 10p 2n", "save v(ca) v(ea) v(ba) v(cb) v(eb) v(cv) v(vdd) v(in) v(out) v(d1)\ntran 10p 2n")
    copy_cases(tmp_path, text)
    log = run_ngspice(tmp_path)
    capsys.readouterr()
    assert dl.main(["read", str(log)]) == 1
    assert "xch.mid" in capsys.readouterr().err


def test_save_lines_cover_every_node(tmp_path):
    print("devicelimits: save lines for a deck with its own save list")
    copy_cases(tmp_path)
    assert dl.main(["script", str(tmp_path / "small.sp"), "--out", str(tmp_path / "small.cir"),
                    "--save", str(tmp_path / "small.save")]) == 0
    saved = (tmp_path / "small.save").read_text()
    text = (CASES / "small.sp").read_text().replace("tran 10p 2n", saved + "save v(ca)\ntran 10p 2n")
    copy_cases(tmp_path, text)
    log = run_ngspice(tmp_path)
    assert dl.main(["read", str(log), "--runs", "1"]) == 0


@pytest.mark.parametrize("garbled, message", [
    ("XQa ca", "too few nodes"),
    ("XQa ca ba ea 0 npn13G2 Nx={1", "unbalanced"),
    ("XQa ca ba ea npn13G2 Nx=1", "has 3 terminals"),
    ("XQa ca ba ea 0 npn13G9 Nx=1", "npn13g9 of xqa is not defined"),
])
def test_garbled_netlist(tmp_path, capsys, garbled, message):
    print(f"devicelimits: garbled netlist, expecting '{message}'")
    text = (CASES / "small.sp").read_text()
    copy_cases(tmp_path, text.replace("XQa ca ba ea 0 npn13G2 Nx=1", garbled))
    assert dl.main(["script", str(tmp_path / "small.sp"), "--out", str(tmp_path / "small.cir")]) == 1
    assert message in capsys.readouterr().err


def test_stray_continuation(tmp_path, capsys):
    print("devicelimits: a continuation line at the top of an included file")
    copy_cases(tmp_path)
    (tmp_path / "cell.spice").write_text("+ Nx=2\n" + (CASES / "cell.spice").read_text())
    assert dl.main(["script", str(tmp_path / "small.sp"), "--out", str(tmp_path / "small.cir")]) == 1
    assert "continuation line with no line before" in capsys.readouterr().err


def test_garbled_log(tmp_path, capsys):
    print("devicelimits: garbled and empty logs")
    devices = [dl.Device("xq1", "vce", ["c1", "b", "e", "0"])]
    pairs = {("c1", "e"): (1.2, -0.1), ("b", "e"): (0.8, 0.3)}
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(devices, pairs).replace("1.2 -0.1", "1.2 -0.x1"))
    assert dl.main(["read", str(log)]) == 1
    log.write_text("ngspice ran nothing\n")
    assert dl.main(["read", str(log)]) == 1
    assert dl.main(["read", str(tmp_path / "absent.log")]) == 1
    log.write_text(synthetic_log(devices, pairs))
    assert dl.main(["read", str(log), "--runs", "3"]) == 1
    err = capsys.readouterr().err
    assert "not a number" in err and "script did not run" in err and "cannot read" in err and "expected 3" in err


# loop bench's reading of the figures
ROOT = Path(__file__).resolve().parent.parent
LOOP_HARNESS = """
set bench loop
source [file join $root scripts benchlib.tcl]
set python [file join $root build venv bin python]
regexp {\\nproc device_limit_figures .*?\\n\\}\\n} [slurp [file join $root scripts loop.tcl]] body
eval $body
device_limit_figures run
"""


def loop_figures(folder, deck_text, values=None):
    # write the deck and a log of its devices, then let the loop bench read them
    (folder / "run.sp").write_text(deck_text)
    shutil.copy(CASES / "models.lib", folder / "models.lib")
    shutil.copy(CASES / "cell.spice", folder / "cell.spice")
    if values is not None:
        devices = dl.devices(folder / "run.sp")
        pairs = {pair: values.get(pair, (0.5, 0.2)) for pair in dl.node_pairs(devices)}
        (folder / "run.limits.log").write_text(synthetic_log(devices, pairs))
    harness = folder / "harness.tcl"
    harness.write_text(f"set root {{{ROOT}}}\nset rundir {{{folder}}}\n" + LOOP_HARNESS)
    return subprocess.run(["tclsh", str(harness)], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_prints_the_figures(tmp_path, order):
    print(f"devicelimits: loop bench figures, order {order}")
    text = (CASES / "small.sp").read_text()
    values = {("ca", "ea"): (1.3, -0.1), ("cb", "eb"): (1.7, -2.0), ("0", "cv"): (-0.2, 2.4)}
    if order < 0:
        values = {("ca", "ea"): (1.7, -0.1), ("cb", "eb"): (1.3, -2.0), ("0", "cv"): (-0.2, 2.4)}
    done = loop_figures(tmp_path, text, values)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures("\n".join(line for line in done.stdout.splitlines() if not line.startswith("loop:")))
    assert found["vce_max_v"] == pytest.approx(1.7)
    assert found["vcev_max_v"] == pytest.approx(2.4)
    assert found["lv_max_v"] == pytest.approx(0.5)
    assert f"vce worst {'xqb' if order > 0 else 'xqa'} " in done.stdout


def test_loop_without_hbt_v(tmp_path):
    # a deck without npn13G2v prints no vcev_max_v, so its row fails as unmeasured
    print("devicelimits: loop bench on a deck without npn13G2v")
    text = (CASES / "small.sp").read_text().replace("XQv cv ba 0 0 npn13G2v Nx=1\n", "")
    done = loop_figures(tmp_path, text, {("ca", "ea"): (1.3, -0.1)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "vcev_max_v" not in figures("\n".join(l for l in done.stdout.splitlines() if " = " in l and not l.startswith("loop:")))
    assert "vce_max_v = 1.3" in done.stdout


def test_loop_fails_without_a_log(tmp_path):
    print("devicelimits: loop bench with no log, then a log for another deck")
    text = (CASES / "small.sp").read_text()
    done = loop_figures(tmp_path, text)
    assert done.returncode == 1 and "cannot read" in done.stderr
    loop_figures(tmp_path, text, {})
    done = loop_figures(tmp_path, text.replace("XQv cv ba 0 0 npn13G2v Nx=1\n", ""))
    assert done.returncode == 1 and "differs" in done.stderr
