"""Build the logic under Icarus and run the bench cases."""

import glob
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The simulator inherits this address-space limit, so a runaway plant stops well below the
# machine's 6 GB kill line instead of taking other jobs with it.
MEMORY_LIMIT_BYTES = 3 * 2**30


def main():
    rundir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    build = os.path.join(rundir, "sim")
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    cases = sys.argv[1:]
    started = time.process_time()

    # limit memory and threads
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_LIMIT_BYTES, MEMORY_LIMIT_BYTES))
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    print("logic: building", len(sources), "sources with Icarus in", build, flush=True)
    runner = get_runner("icarus")
    os.makedirs(build, exist_ok=True)
    runner.build(sources=sources, hdl_toplevel="yardsynth_logic", build_dir=build, always=True,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=os.path.join(build, "build.log"))

    log = os.path.join(build, "sim.log")
    print(f"logic: running the cases on model.plant, log in {log}", flush=True)
    sys.path.insert(0, ROOT)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, (ROOT, os.environ.get("PYTHONPATH"))))
    results = runner.test(hdl_toplevel="yardsynth_logic", test_module="tb.test_logic", build_dir=build,
                          test_dir=build, testcase=cases or None, seed=1,
                          results_xml=os.path.join(build, "results.xml"), log_file=log)

    # the cases' own figures and failed checks
    with open(log) as text:
        for line in text:
            if "cocotb.yardsynth_logic" in line:
                print("logic:", line.split("cocotb.yardsynth_logic", 1)[1].strip())

    if not os.path.exists(results):
        sys.exit("logic: the simulation wrote no results")
    tree = ElementTree.parse(results)
    names, failed = [], []
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        names.append(name)
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(name)
        print(f"logic: case {name} {'failed' if failed and failed[-1] == name else 'passed'}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system

    for name in failed:
        print(f"logic: failed case {name}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cases = {len(names)}")
    print(f"failures = {len(failed)}")
    if not names:
        sys.exit("logic: no case ran")


if __name__ == "__main__":
    main()
