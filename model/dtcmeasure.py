#!/usr/bin/env python3
# DTC bench measurements

import argparse
import os
import sys

import numpy as np

VECTORS = ("ref", "sclk", "vddd") + tuple(f"c{bit}" for bit in range(8))
SPAN_S = 400e-12
SETTLE_CYCLES = 14
TOP_CODE = 255
CODE_MARGIN = 0.2


class MeasureError(Exception):
    pass


def read_wrdata(path):
    # Read ngspice wrdata columns, a time and a value for each vector
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(VECTORS):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(VECTORS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    t = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], t):
            raise MeasureError(f"{path}: vectors on different time points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return t, {name: data[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def crossings(t, v, level, rising):
    # Interpolate the instants where v crosses level in one direction
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def cycle_delays(t, waves, settle=SETTLE_CYCLES):
    # Pair each REF rising edge with the next falling sclk edge, and read the code it met
    vddd = float(np.median(waves["vddd"]))
    if not 0.9 < vddd < 1.5:
        raise MeasureError(f"VDDD reads {vddd:.3f} V")
    ref = waves["ref"]
    ref_level = 0.5 * (ref.min() + ref.max())
    if ref.max() - ref.min() < 0.5:
        raise MeasureError("REF does not switch")
    ref_rise = crossings(t, ref, ref_level, rising=True)
    ref_fall = crossings(t, ref, ref_level, rising=False)
    sclk_fall = crossings(t, waves["sclk"], vddd / 2, rising=False)
    delays = []
    codes = []
    for edge in ref_rise[settle:]:
        later = sclk_fall[sclk_fall > edge]
        falls = ref_fall[ref_fall > edge]
        if len(later) == 0:
            raise MeasureError(f"no falling sclk edge after REF at {edge * 1e9:.3f} ns")
        if len(falls) and later[0] > falls[0]:
            raise MeasureError(f"sclk falls after REF has fallen again at {edge * 1e9:.3f} ns")
        code = 0
        for bit in range(8):
            level = np.interp(edge, t, waves[f"c{bit}"]) / vddd
            if CODE_MARGIN < level < 1 - CODE_MARGIN:
                raise MeasureError(f"c{bit} is moving at the REF edge at {edge * 1e9:.3f} ns")
            code += (level > 0.5) << bit
        delays.append(later[0] - edge)
        codes.append(code)
    if not delays:
        raise MeasureError("no measured cycles")
    return np.array(codes), np.array(delays)


def range_and_inl(codes, delays, span=SPAN_S):
    # Range from code 0 to 255, INL from a line through the codes within one span of code 0
    zero = delays[codes == 0]
    top = delays[codes == TOP_CODE]
    if len(zero) == 0 or len(top) == 0:
        raise MeasureError("codes 0 and 255 are both needed")
    base = zero.mean()
    span_range = top.mean() - base
    inside = delays - base <= span
    if len(np.unique(codes[inside])) < 3:
        raise MeasureError("fewer than three codes within the span")
    slope, offset = np.polyfit(codes[inside], delays[inside], 1)
    error = delays[inside] - (offset + slope * codes[inside])
    return {
        "range_ps": span_range * 1e12,
        "lsb_ps": slope * 1e12,
        "inl_ps": np.abs(error).max() * 1e12,
        "inl_codes": int(inside.sum()),
        "d0_ps": base * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="range and INL from the DTC bench waveforms")
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dtc_waves.txt")
    parser.add_argument("data", nargs="?", default=default)
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    args = parser.parse_args(argv)
    try:
        print(f"dtcmeasure: reading {args.data}")
        t, waves = read_wrdata(args.data)
        codes, delays = cycle_delays(t, waves, args.settle)
        print(f"dtcmeasure: {len(codes)} cycles, codes {' '.join(str(code) for code in codes)}")
        figures = range_and_inl(codes, delays)
    except MeasureError as error:
        print(f"dtcmeasure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
