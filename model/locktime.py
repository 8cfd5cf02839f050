"""Lock time with the logic in the loop"""

import argparse
import glob
import json
import math
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLE_US = 0.008
LIMIT_US = 100.0
FRACTIONS = ((0.0, "f0"), (2 ** -24, "f2m24"), (2 ** -12, "f2m12"), (0.5, "f0p5"), (1 - 2 ** -24, "f1m2m24"))
MEMORY_LIMIT_BYTES = 3 * 2 ** 30


def channels(plant):
    """Channels of the lock-time figure as (label, N_int, fraction word).

    At the top the fractions 1/2 and 1 - 2^-24 sit below N = 28, because 28.5 and 29 lie above
    the 3.5 GHz end of the range. The band-edge channel lies just inside the top of the fine
    range of the band that holds N = 24.3.
    """
    from model.loop import lock_point
    from model.plant import F_REF, ring_frequency

    result = []
    for nint in (20, 28):
        for fraction, label in FRACTIONS:
            base = nint - 1 if nint == 28 and fraction >= 0.5 else nint
            result.append((f"n{nint}_{label}", base, min(int(round(fraction * 2 ** 24)), 2 ** 24 - 1)))
    band, _ = lock_point(plant, 24.3)
    ratio = ring_frequency(plant, band, 1.6, plant.temp_c) * (1 - 2e-3) / F_REF
    word = int(round((ratio - math.floor(ratio)) * 2 ** 24))
    result.append((f"band{band}_edge", int(math.floor(ratio)), word))
    return result


def lock_time_us(times, rail_settle_us, hold_us):
    """Worst lock time, with the part of the rails' settling that outlasts the logic's bias hold."""
    if not times:
        raise ValueError("no lock times")
    missing = [label for label, value in times.items() if value is None or not math.isfinite(value)]
    if missing:
        raise ValueError(f"no lock on {', '.join(missing)}")
    label = max(times, key=lambda name: times[name])
    return times[label] + max(rail_settle_us - hold_us, 0.0), label


# cocotb cases, made from the channel list in the environment
if os.environ.get("YARDSYNTH_LOCK_CHANNELS"):
    import cocotb

    from model.plant import Plant, PlantParams
    from tb.bench import Bench, GAIN
    from tb.test_logic import set_channel, wait_lock

    def lock_case(label, nint, word):
        async def case(dut):
            params = PlantParams.from_json(os.environ["YARDSYNTH_PLANT_PARAMS"])
            bench = Bench(dut, Plant(params, seed=11))
            await bench.start()
            await bench.reset()
            await set_channel(bench, nint, word / 2 ** 24)
            locked, time_us = await wait_lock(bench, limit=int(LIMIT_US / CYCLE_US))
            gain = await bench.read(GAIN) if locked else 0
            with open(os.environ["YARDSYNTH_LOCK_OUT"], "a") as out:
                out.write(f"{label} {nint} {word} {int(locked)} {time_us:.4f} {gain / 16:.3f}\n")
            dut._log.info("%s: N = %d + %d / 2^24, %s at %.2f us", label, nint, word,
                          "lock" if locked else "no lock", time_us)
            assert locked, f"no lock on {label} within {LIMIT_US} us"
        return cocotb.test(name=f"lock_{label}")(case)

    for entry in os.environ["YARDSYNTH_LOCK_CHANNELS"].split(","):
        name, nint_text, word_text = entry.split(":")
        globals()[f"lock_{name}"] = lock_case(name, int(nint_text), int(word_text))


def worker(directory):
    """Build the logic and run the cases of one share under Icarus."""
    from cocotb_tools.runner import get_runner

    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT_BYTES, MEMORY_LIMIT_BYTES))
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="yardsynth_logic", build_dir=directory, always=True,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=os.path.join(directory, "build.log"))
    runner.test(hdl_toplevel="yardsynth_logic", test_module="model.locktime", build_dir=directory,
                test_dir=directory, seed=1, results_xml=os.path.join(directory, "results.xml"),
                log_file=os.path.join(directory, "sim.log"))


def run(params_path, directory, jobs):
    from model.plant import PlantParams

    with open(params_path) as handle:
        data = json.load(handle)
    if "rail_settle_s" not in data:
        raise ValueError(f"{params_path}: no rail_settle_s")
    plant = PlantParams.from_json(params_path)
    cases = channels(plant)
    directory = os.path.abspath(directory)
    os.makedirs(directory, exist_ok=True)
    started = os.times()

    # split the cases over the jobs
    shares = [cases[k::jobs] for k in range(jobs) if cases[k::jobs]]
    processes = []
    for index, share in enumerate(shares):
        folder = os.path.join(directory, f"share{index}")
        os.makedirs(folder, exist_ok=True)
        out = os.path.join(folder, "locks.txt")
        if os.path.exists(out):
            os.remove(out)
        environment = dict(os.environ, YARDSYNTH_PLANT_PARAMS=os.path.abspath(params_path), YARDSYNTH_LOCK_OUT=out,
                           YARDSYNTH_LOCK_CHANNELS=",".join(f"{label}:{nint}:{word}" for label, nint, word in share),
                           PYTHONPATH=os.pathsep.join(filter(None, (ROOT, os.environ.get("PYTHONPATH")))))
        print(f"locktime: share {index}: {', '.join(label for label, _, _ in share)}", file=sys.stderr, flush=True)
        processes.append((folder, out, subprocess.Popen([sys.executable, "-m", "model.locktime", "--worker", folder],
                                                        env=environment, cwd=ROOT, stdout=subprocess.DEVNULL,
                                                        stderr=open(os.path.join(folder, "worker.log"), "w"))))

    # collect the lock times
    times = {label: None for label, _, _ in cases}
    for folder, out, process in processes:
        process.wait()
        if os.path.exists(out):
            with open(out) as handle:
                for line in handle:
                    label, _, _, locked, time_us, gain = line.split()
                    times[label] = float(time_us) if locked == "1" else None
                    print(f"locktime: {label}: {'lock' if locked == '1' else 'no lock'} at {float(time_us):.2f} us, "
                          f"G {gain} codes", file=sys.stderr)
    ended = os.times()
    cpu = ended.children_user + ended.children_system - started.children_user - started.children_system

    hold_us = 250 * CYCLE_US
    rail_us = data["rail_settle_s"] * 1e6
    worst, label = lock_time_us(times, rail_us, hold_us)
    print(f"lock_time_us = {worst:.4g}")
    print(f"lock_worst_case = {label}")
    print(f"rail_settle_us = {rail_us:.4g}")
    print(f"lock_cpu_s = {cpu:.1f}")
    for name, value in times.items():
        print(f"lock_{name}_us = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock time of the logic on the plant of one corner.")
    parser.add_argument("params", nargs="?")
    parser.add_argument("--dir")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--worker")
    args = parser.parse_args(argv)
    if args.worker:
        worker(args.worker)
        return 0
    if not args.params or not args.dir:
        parser.error("give the parameter file and --dir")
    try:
        run(args.params, args.dir, max(args.jobs, 1))
    except (OSError, ValueError) as error:
        print(f"locktime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
