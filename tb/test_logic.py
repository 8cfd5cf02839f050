"""Logic bench cases."""

import logging
import random

import cocotb

from tb.bench import (BAND, BIAS_HOLD, CONTROL, DTC_RANGE, FAULT, FRAC_HIGH, FRAC_LOW, GAIN, GAIN_PRESET,
                      NINT, STATUS, Bench, Plant, frac_word, level, make_params)

CYCLE_US = 0.008
LOCK_LIMIT = int(40 / CYCLE_US)
REF_HZ = 125e6


async def open_bench(dut, seed, plant=True, **fields):
    bench = Bench(dut, Plant(make_params(**fields), seed=seed) if plant else None)
    await bench.start()
    await bench.reset()
    return bench


async def set_channel(bench, nint, fraction):
    word = frac_word(fraction)
    await bench.write(NINT, nint)
    await bench.write(FRAC_LOW, word & 0xFFFF)
    await bench.write(FRAC_HIGH, word >> 16)


PROGRESS = logging.getLogger("cocotb.progress")


async def wait_lock(bench, limit=LOCK_LIMIT):
    while bench.cycles < limit and not bench.out.get("lock"):
        await bench.run(min(500, limit - bench.cycles), until=lambda out: out["lock"])
        PROGRESS.info("%.1f us: state %d, band %d, vctrl %.3f V", bench.cycles * CYCLE_US,
                      level(bench.dut.seq.state), bench.out["band"], bench.last.vctrl if bench.last else 0.0)
    return bench.out["lock"] == 1, bench.cycles * CYCLE_US


async def mean_frequency(bench, cycles=64):
    total = 0.0
    for _ in range(cycles):
        await bench.run(1)
        total += bench.last.f_ring
    return total / cycles


async def acquire(dut, nint, fraction, seed, phase=None, **fields):
    bench = await open_bench(dut, seed, **fields)
    if phase is not None:
        bench.plant.ring_phase = phase
    await set_channel(bench, nint, fraction)
    locked, time_us = await wait_lock(bench)
    return bench, locked, time_us


def check(dut, failures, condition, text):
    if not condition:
        failures.append(text)
        dut._log.error("check failed: %s", text)


def finish(dut, failures):
    assert not failures, "; ".join(failures)


# lock at the channels of the lock-time figure
def lock_case(nint, fraction, label, seed, phase=None, **fields):
    async def case(dut):
        failures = []
        bench, locked, time_us = await acquire(dut, nint, fraction, seed, phase, **fields)
        check(dut, failures, locked, f"no lock within 40 us (state {(await bench.status())['state']})")
        if locked:
            status = await bench.status()
            gain = await bench.read(GAIN)
            error, ideal = bench.gain_error(gain)
            target = (nint + frac_word(fraction) / 2**24) * REF_HZ
            frequency = await mean_frequency(bench)
            dut._log.info("N = %d + %s: lock at %.2f us, G %.2f codes against %.2f (%+.2f%%), "
                          "frequency error %+.1f ppm", nint, label, time_us, gain / 16, ideal,
                          100 * error, 1e6 * (frequency / target - 1))
            check(dut, failures, not status["calfail"], "calibration failure flag set")
            check(dut, failures, abs(error) < 0.01, f"G off by {100 * error:+.2f}%")
            check(dut, failures, abs(frequency / target - 1) < 100e-6, "frequency off the channel")
        finish(dut, failures)
    return cocotb.test(name=f"lock_n{nint}_{label}")(case)


FRACTIONS = ((0.0, "f0"), (2**-24, "f2m24"), (2**-12, "f2m12"), (0.37, "f0p37"), (0.5, "f0p5"),
             (1 - 2**-24, "f1m2m24"))
for index, (nint, (fraction, label)) in enumerate((n, f) for n in (20, 28) for f in FRACTIONS):
    globals()[f"lock_n{nint}_{label}"] = lock_case(nint, fraction, label, seed=11 + index)


# lock just outside the near-integer band, 1e-4 beyond 2^-6 from N = 23 and 24, from three seeds
BOUNDARY_FRACTIONS = (((0x040000 + 1678) / 2**24, "f2m6p"), ((0xFC0000 - 1678) / 2**24, "f1m2m6m"))
for fraction, label in BOUNDARY_FRACTIONS:
    for seed in (3, 5, 7):
        globals()[f"lock_n23_{label}_s{seed}"] = lock_case(23, fraction, f"{label}_s{seed}", seed=seed)


# lock from power-up through the PFD's clr, from four start phases of the ring
# Band law, tuning and DTC range of the model bench's loop part at each corner (schematic block
# runs), or the model's own typical band law, with the PFD, pump, filter and clock figures rounded.
PFD_FIGURES = dict(dead_zone_s=0.4e-9, escape_window_s=1.2e-9, cp_up_unit_a=9e-6, cp_dn_unit_a=9e-6,
                   r1_ohm=6e3, c1_f=35e-12, c2_f=2.5e-12, preset_ohm=15e3, div_delay_s=1e-9, clk_delay_s=0.2e-9)
CORNER_RINGS = {
    "typical": dict(temp_c=25.0, f_band0_hz=4.616e9, band_step=0.02681, band_power=1.3071,
                    tune_slope_per_v=0.09076, tune_curve_per_v2=-0.02421, drift_per_k=-91.3e-6,
                    dtc_range_s=544.6e-12),
    "fast": dict(temp_c=-40.0, f_band0_hz=5.815e9, band_step=0.02490, band_power=1.3730,
                 tune_slope_per_v=0.07851, tune_curve_per_v2=-0.03556, drift_per_k=-1.6e-6,
                 dtc_range_s=456.1e-12),
    "slow_cold": dict(temp_c=-40.0, f_band0_hz=3.858e9, band_step=0.02920, band_power=1.2706,
                      tune_slope_per_v=0.07648, tune_curve_per_v2=-0.03206, drift_per_k=33.2e-6,
                      dtc_range_s=633.8e-12),
}

# the boundary channels on the band laws, tuning and DTC range of fast and slow_cold
for corner in ("fast", "slow_cold"):
    for fraction, label in BOUNDARY_FRACTIONS:
        globals()[f"lock_n23_{label}_{corner}"] = lock_case(23, fraction, f"{label}_{corner}", seed=3,
                                                            **CORNER_RINGS[corner])

CLR_CHANNELS = (("typical", 24, 0.3, "f0p3"), ("fast", 24, 0.0, "f0"), ("fast", 20, 0.0, "f0"),
                ("slow_cold", 24, 0.3, "f0p3"), ("model", 24, 0.0, "f0"))
for corner, nint, fraction, label in CLR_CHANNELS:
    for quarter in range(4):
        name = f"clr_{corner}_{label}_phase{quarter}"
        globals()[f"lock_n{nint}_{name}"] = lock_case(nint, fraction, name, seed=3, phase=quarter / 4,
                                                      **PFD_FIGURES, **CORNER_RINGS.get(corner, {}))


# band search with the divider driven at a fixed frequency
def band_case(scale, label, expected):
    async def case(dut):
        failures = []
        bench = await open_bench(dut, seed=3, plant=False)
        bench.divider_period = int(round(8000 / scale))
        bench.divider_next = bench.now + random.Random(5).randrange(bench.divider_period)
        await bench.run(260)
        counts = []
        trials = []
        for _ in range(900):
            await bench.run(1)
            if level(dut.search.step) == 3 and level(dut.search.arrived):
                counts.append(dut.search.taken.value.to_unsigned())
                trials.append(bench.out["band"])
            if level(dut.seq.state) != BAND:
                break
        band = level(dut.band)
        dut._log.info("divider at %.2f x 125 MHz: trial bands %s, counts %s, band %d", scale, trials, counts, band)
        low, high = expected
        check(dut, failures, counts and all(low <= c <= high for c in counts), f"counts {counts} outside {low} to {high}")
        # a fast divider must add capacitance at every step, a slow one remove it
        if scale > 1:
            check(dut, failures, trials == [16, 24, 28, 30, 31], f"trial bands {trials} do not climb")
        elif scale < 1:
            check(dut, failures, trials == [16, 8, 4, 2, 1] and band in (0, 1), f"trial bands {trials} do not fall")
        check(dut, failures, len(trials) == 5, "not five steps")
        finish(dut, failures)
    return cocotb.test(name=f"band_search_div_{label}")(case)


band_search_div_0p9 = band_case(0.9, "0p9", (114, 117))
band_search_div_1p0 = band_case(1.0, "1p0", (127, 129))
band_search_div_1p1 = band_case(1.1, "1p1", (139, 142))


@cocotb.test()
async def escape_single(dut):
    """One short escape in lock restarts the search."""
    failures = []
    bench, locked, _ = await acquire(dut, 24, 0.3, seed=41)
    check(dut, failures, locked, "no lock before the escape")
    await bench.run(20)
    cleared = []
    bench.inject_escape(random.Random(7).randrange(100, 7900))
    for _ in range(12):
        await bench.run(1)
        cleared.append(bench.out["clr"])
    check(dut, failures, bench.out["lock"] == 0, "lock held after an escape")
    check(dut, failures, level(dut.seq.state) == BAND, "no restart at band search")
    check(dut, failures, any(cleared), "escape flag never cleared")
    finish(dut, failures)


@cocotb.test()
async def channel_change_20_to_28(dut):
    failures = []
    bench, locked, _ = await acquire(dut, 20, 0.0, seed=43)
    check(dut, failures, locked, "no lock at N = 20")
    await bench.write(NINT, 28)
    start = bench.cycles
    await bench.run(4)
    check(dut, failures, bench.out["lock"] == 0, "lock held after the channel change")
    locked, _ = await wait_lock(bench, limit=start + LOCK_LIMIT)
    time_us = (bench.cycles - start) * CYCLE_US
    check(dut, failures, locked, "no relock at N = 28 within 40 us")
    if locked:
        frequency = await mean_frequency(bench)
        dut._log.info("relock at N = 28 after %.2f us, %.4f GHz", time_us, frequency / 1e9)
        check(dut, failures, abs(frequency / (28 * REF_HZ) - 1) < 100e-6, "frequency off N = 28")
    finish(dut, failures)


@cocotb.test()
async def warming_m40_to_125(dut):
    failures = []
    bench, locked, _ = await acquire(dut, 24, 0.3, seed=47, temp_c=-40.0)
    check(dut, failures, locked, "no lock at -40 C")
    restarts = 0
    steps = 100
    for step in range(steps):
        bench.plant.temp_c = -40.0 + 165.0 * (step + 1) / steps
        was = bench.out["lock"]
        await bench.run(80)
        restarts += was and not bench.out["lock"]
    locked, _ = await wait_lock(bench, limit=bench.cycles + LOCK_LIMIT)
    check(dut, failures, locked, "not locked at 125 C")
    if locked:
        frequency = await mean_frequency(bench)
        dut._log.info("at 125 C: %d restarts, vctrl %.3f V, frequency error %+.1f ppm", restarts,
                      bench.last.vctrl, 1e6 * (frequency / (24.3 * REF_HZ) - 1))
        check(dut, failures, abs(frequency / (24.3 * REF_HZ) - 1) < 100e-6, "frequency off the channel")
    finish(dut, failures)


@cocotb.test()
async def n24p3_no_escape(dut):
    """10,000 locked cycles at N = 24.3 with every code serving its own residue."""
    failures = []
    bench, locked, _ = await acquire(dut, 24, 0.3, seed=53)
    check(dut, failures, locked, "no lock at N = 24.3")
    worst = [0.0]

    def watch(bench, out, result):
        worst[0] = max(worst[0], abs(result.phase_error_s))

    await bench.run(200)
    bench.watch = watch
    escapes = bench.plant_escapes
    lost = 0
    for _ in range(100):
        await bench.run(100)
        lost += bench.out["lock"] == 0
    escapes = bench.plant_escapes - escapes
    dut._log.info("10,000 cycles: %d escapes, worst sampling error %.1f ps", escapes, worst[0] * 1e12)
    check(dut, failures, escapes == 0, f"{escapes} escapes")
    check(dut, failures, lost == 0, "lock lost")
    check(dut, failures, worst[0] < 25e-12, f"sampling error {worst[0] * 1e12:.1f} ps")
    finish(dut, failures)


@cocotb.test()
async def calibration_impossible(dut):
    """A DTC range below one ring period ends in the failure flag."""
    failures = []
    bench = await open_bench(dut, seed=59, dtc_range_s=250e-12)
    await set_channel(bench, 24, 0.3)
    locked = []
    bench.watch = lambda bench, out, result: locked.append(out["lock"]) if out["lock"] else None
    await bench.run(LOCK_LIMIT)
    status = await bench.status()
    dut._log.info("after 40 us: state %d, calibration failure %d, gain %.2f codes", status["state"],
                  status["calfail"], (await bench.read(GAIN)) / 16)
    check(dut, failures, status["calfail"] == 1, "no calibration failure flag")
    check(dut, failures, bench.out["fault"] == 1, "no fault output")
    check(dut, failures, not locked, "lock declared")
    finish(dut, failures)


@cocotb.test()
async def gain_holds_f2m12(dut):
    """Near an integer the burst gain is held over several residue periods."""
    failures = []
    bench, locked, _ = await acquire(dut, 24, 2**-12, seed=61)
    check(dut, failures, locked, "no lock at N = 24 + 2^-12")
    held = await bench.read(GAIN)
    changed = 0
    lost = 0
    for _ in range(24):
        await bench.run(512)
        changed += (await bench.read(GAIN)) != held
        lost += bench.out["lock"] == 0
    dut._log.info("G %.2f codes, %d changes and %d unlocked reads over three residue periods",
                  held / 16, changed, lost)
    check(dut, failures, changed == 0, "G moved")
    check(dut, failures, lost == 0, "lock lost")
    finish(dut, failures)


@cocotb.test()
async def bad_register_writes(dut):
    failures = []
    bench = await open_bench(dut, seed=67)
    await set_channel(bench, 22, 0.25)
    await bench.write(DTC_RANGE, 2)
    await bench.write(GAIN_PRESET, 2700)
    await bench.write(BIAS_HOLD, 300)
    good = {NINT: 22, FRAC_LOW: 0, FRAC_HIGH: 0x40, DTC_RANGE: 2, GAIN_PRESET: 2700, BIAS_HOLD: 300}
    status = await bench.status()
    check(dut, failures, status["error"] == 0, "error flag set by good writes")
    for address, data in ((NINT, 19), (NINT, 29), (NINT, 31), (NINT, 0x8016), (STATUS, 0xFFFF),
                          (GAIN, 0x123), (0x09, 1), (0x3F, 0xFFFF)):
        await bench.write(CONTROL, 4)
        await bench.write(address, data)
        status = await bench.status()
        check(dut, failures, status["error"] == 1, f"write of {data:#x} to {address:#x} not flagged")
        for register, value in good.items():
            read = await bench.read(register)
            check(dut, failures, read == value, f"register {register:#x} reads {read:#x} after a bad write")
    await bench.write(CONTROL, 4)
    status = await bench.status()
    check(dut, failures, status["error"] == 0, "error flag not cleared")
    finish(dut, failures)


@cocotb.test()
async def fll_timeout_fault(dut):
    """A divider at half the reference keeps the PFD escaping, so the FLL times out twice."""
    failures = []
    bench = await open_bench(dut, seed=71, plant=False)
    bench.divider_period = 16000
    bench.divider_next = bench.now + 3000
    visits = 0
    state = None
    locked = False
    for _ in range(5200):
        bench.inject_escape(2000)
        await bench.run(1)
        now = level(dut.seq.state)
        visits += now == BAND and state != BAND
        state = now
        locked |= bool(bench.out["lock"])
        if bench.out["fault"]:
            break
    status = await bench.status()
    dut._log.info("band searches %d, state %d, fault %d after %.1f us", visits, status["state"],
                  status["fault"], bench.cycles * CYCLE_US)
    check(dut, failures, status["state"] == FAULT and status["fault"], "no fault after two tries")
    check(dut, failures, visits == 2, f"{visits} band searches, two expected")
    check(dut, failures, not locked, "lock declared")
    finish(dut, failures)
