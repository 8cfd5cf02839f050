"""Tests of the model bench's measurements"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from model.locktime import channels, lock_time_us  # noqa: E402
from model.plant import F_REF, T_REF, PlantParams, dtc_delay  # noqa: E402
from model.report import load_params, supply_figures  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.json"


def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    signal = np.sin(2 * np.pi * 3e9 * time - 0.3)
    rising = params.crossings(time, signal)
    falling = params.crossings(time, signal, rising=False)
    print(f"crossings: {len(rising)} rising, first at {rising[0] * 1e12:.4f} ps")
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 3e9), abs=1e-15)
    assert falling[0] == pytest.approx((0.3 + np.pi) / (2 * np.pi * 3e9), abs=1e-15)
    assert np.allclose(np.diff(rising), 1 / 3e9, atol=1e-15)


def test_ripple_edges_give_twice_the_amplitude():
    quiet = np.arange(0, 110e-9, 1 / 3e9)
    amplitude = 2.5e-12
    shifted = quiet + amplitude * np.sin(2 * np.pi * 10e6 * (quiet - 5e-9) + 0.4) + 1e-14 * quiet / 1e-9
    pkpk = params.edge_deviation_pkpk(quiet, shifted)
    print(f"ripple: {pkpk * 1e12:.4f} ps pk-pk for 2.5 ps amplitude")
    assert pkpk == pytest.approx(2 * amplitude, rel=1e-3)

    # edges that cannot be paired or too few edges must fail
    with pytest.raises(ValueError):
        params.edge_deviation_pkpk(quiet, quiet + 0.4 / 3e9)
    with pytest.raises(ValueError):
        params.edge_deviation_pkpk(quiet[:5], quiet[:5])


def test_band_law_recovered():
    bands = np.array([0, 4, 8, 12, 16, 20, 24, 28, 31])
    frequencies = 4.5e9 * (1 + 0.031 * bands) ** -1.2
    f0, step, power, error = params.band_law(bands, frequencies)
    print(f"band law: f0 {f0 / 1e9:.4f} GHz, step {step:.4f}, power {power:.4f}")
    assert (f0, step, power) == pytest.approx((4.5e9, 0.031, 1.2), rel=1e-4)
    assert error < 1e-6
    with pytest.raises(ValueError):
        params.band_law(bands, frequencies[::-1])


def test_tuning_curve_and_gain_at_both_ends():
    vctrl = np.array(params.TUNE_POINTS)
    x = vctrl - 1.0
    frequencies = 3.0e9 * (1 + 0.09 * x - 0.03 * x * x)
    slope, curve, middle, kv_low, kv_high = params.tuning_curve(vctrl, frequencies)
    print(f"tuning: slope {slope:.4f}/V, curve {curve:.4f}/V^2, Kv {kv_low / 1e6:.1f} and {kv_high / 1e6:.1f} MHz/V")
    assert (slope, curve, middle) == pytest.approx((0.09, -0.03, 3.0e9), rel=1e-6)
    assert kv_low == pytest.approx(3e9 * (0.09 - 0.03 * (-0.6 - 0.4)), rel=1e-6)
    assert kv_high == pytest.approx(3e9 * (0.09 - 0.03 * (0.6 + 0.4)), rel=1e-6)
    assert kv_low > kv_high
    with pytest.raises(ValueError):
        params.tuning_curve(vctrl, frequencies[::-1])


def test_sampler_gain_sign_and_net_charge():
    period = 1 / 3.0375e9
    errors = (np.arange(12) / 12.0 - 0.5) * period
    kd, lock, net = 1.2e-6, 3e-12, 0.3e-15
    charges = -kd * T_REF * np.sin(2 * np.pi * (errors - lock) / period) + net
    helds = 0.05 * np.sin(2 * np.pi * (errors - 1e-12) / period)
    gain, point, stray, slope = params.sampler_fit(errors, charges, helds, period)
    print(f"sampler: Kd {gain * 1e6:.4f} uA/rad, lock {point * 1e12:.3f} ps, net {stray * 1e15:.3f} fC")
    assert gain == pytest.approx(kd, rel=1e-6)
    assert point == pytest.approx(lock, abs=1e-16)
    assert stray == pytest.approx(net, rel=1e-6)
    assert slope == pytest.approx(0.05 * 2 * np.pi / period, rel=1e-6)

    # a phase detector of the wrong sign, or samples bunched at one phase, must fail
    with pytest.raises(ValueError):
        params.sampler_fit(errors, -charges, helds, period)
    with pytest.raises(ValueError):
        params.sampler_fit(errors * 0.05, charges, helds, period)


def test_sampler_law_reads_kd_at_lock_when_the_gm_flattens():
    period = 1 / 3.0375e9
    errors = (np.arange(12) / 12.0 - 0.5) * period + 2e-12
    kd, largest, lock, net = 1.8e-6, 6.0e-15, 4e-12, 0.3e-15
    drive = kd * T_REF * np.sin(2 * np.pi * (errors - lock) / period)
    charges = -largest * np.tanh(drive / largest) + net
    helds = 0.05 * np.sin(2 * np.pi * (errors - lock) / period)
    gain, peak, point, stray, slope, sine = params.sampler_law(errors, charges, helds, period)
    print(f"sampler: Kd {gain * 1e6:.3f} uA/rad from the Gm law, {sine * 1e6:.3f} uA/rad from a sine, "
          f"largest charge {peak * 1e15:.2f} fC")
    assert gain == pytest.approx(kd, rel=0.01)
    assert peak == pytest.approx(largest, rel=0.01)
    assert point == pytest.approx(lock, abs=0.1e-12)
    assert stray == pytest.approx(net, rel=0.02)

    # a sine over the whole period takes the flattened curve's fundamental and reads Kd low
    assert sine < 0.8 * kd
    with pytest.raises(ValueError):
        params.sampler_law(errors, -charges, helds, period)


def test_nearest_edge_errors():
    edges = np.arange(20) * 330e-12
    errors, periods = params.nearest_edge_errors([5 * 330e-12 + 10e-12, 9 * 330e-12 - 40e-12], edges)
    assert errors == pytest.approx([10e-12, -40e-12], abs=1e-18)
    assert periods == pytest.approx([330e-12, 330e-12])
    with pytest.raises(ValueError):
        params.nearest_edge_errors([0.0], edges)


def test_dtc_fit_recovers_the_plant_form():
    plant = PlantParams(dtc_range_s=510e-12, dtc_inl_bow_s=0.8e-12,
                        dtc_bit_error_s=(0, 0, 0, 0, 0, 0.2e-12, -0.5e-12, 1.1e-12))
    codes = [0, 255, 32, 64, 96, 127, 128, 160, 192, 224, 16, 240]
    delays = [dtc_delay(plant, code) for code in codes]
    fit = params.dtc_fit(codes, delays)
    print(f"DTC: LSB {fit['lsb'] * 1e12:.4f} ps, bow {fit['bow'] * 1e12:.3f} ps, bits {fit['bits'][5:]}")
    assert fit["lsb"] == pytest.approx(2e-12, rel=1e-9)
    assert fit["bow"] == pytest.approx(0.8e-12, rel=1e-6)
    assert fit["bits"][5:] == pytest.approx([0.2e-12, -0.5e-12, 1.1e-12], rel=1e-6)
    assert fit["t0"] == pytest.approx(plant.dtc_t0_s[3], rel=1e-9)
    with pytest.raises(ValueError):
        params.dtc_fit(codes[2:], delays[2:])


def test_impulse_sensitivity_of_a_known_gamma():
    period = 330e-12
    quiet = np.arange(400) * period
    charge, capacitance, swing = 2e-15, 200e-15, 0.2
    kicks = 3e-9 + np.arange(36) * (4 + 1 / 36) * period
    shift = np.zeros_like(quiet)
    for at in kicks:
        phase = (at % period) / period
        gamma = 0.1 + 0.4 * np.cos(2 * np.pi * phase)
        shift[quiet > at] += -gamma * charge / (capacitance * swing) * period / (2 * np.pi)
    _, _, gamma_rms, gamma_dc = params.impulse_sensitivity(quiet, quiet + shift, kicks, charge, capacitance, swing)
    print(f"ISF: rms {gamma_rms:.4f}, dc {gamma_dc:.4f}")
    assert gamma_dc == pytest.approx(0.1, abs=2e-3)
    assert gamma_rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.4 ** 2 / 2), rel=1e-2)


def test_kicks_taking_turns_give_each_node_its_own_sensitivity():
    period = 330e-12
    quiet = np.arange(600) * period
    kicks = 3e-9 + np.arange(48) * (4 + 1 / 48) * period
    shift = np.zeros_like(quiet)
    for k, at in enumerate(kicks):
        phase = (at % period) / period
        delay = 2e-12 * np.sin(2 * np.pi * phase) if k % 2 == 0 else 0.5e-12 * np.sin(4 * np.pi * phase)
        shift[quiet > at] += delay
    phases, steps, found = params.kick_steps(quiet, quiet + shift, kicks)
    print(f"kicks: period {found * 1e12:.2f} ps, largest step {np.abs(steps).max() * 1e12:.3f} ps")
    assert found == pytest.approx(period, rel=1e-9)
    assert steps[::2] == pytest.approx(2e-12 * np.sin(2 * np.pi * phases[::2]), abs=1e-18)
    assert steps[1::2] == pytest.approx(0.5e-12 * np.sin(4 * np.pi * phases[1::2]), abs=1e-18)
    grid = np.linspace(0, 1, 9)
    curve = params.periodic_curve(phases[::2], steps[::2], grid)
    assert curve == pytest.approx(2e-12 * np.sin(2 * np.pi * grid), abs=0.05e-12)


def test_white_level_and_flicker_corner():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = np.sqrt(4e-24 * (1 + 2e5 / frequency))
    white, corner = params.white_and_corner(frequency, density)
    print(f"noise: white {white:.3e} A^2/Hz, corner {corner / 1e3:.1f} kHz")
    assert white == pytest.approx(4e-24 * (1 + 2e5 / 1e8), rel=1e-6)
    assert corner == pytest.approx(2e5, rel=2e-2)
    with pytest.raises(ValueError):
        params.white_and_corner(frequency[frequency > 1e5], density[frequency > 1e5])


def write_noise_raw(path, frequency, vectors):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(vectors)]
    lines.append("Values:")
    for row, value in enumerate(frequency):
        lines.append(f" {row}\t{value:.8e}")
        lines += [f"\t{vectors[name][row]:.8e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def ring_deck_vectors(frequency, split=False):
    """Noise plot of a ring deck with one device in each part, each total followed by its generators."""
    gain = 2e3
    devices = {"onoise_q.xring.xqt1.qnpn13g2": 3e-12, "onoise_n.xring.xrd.nr1": 5e-12,
               "onoise_n.xbias.xmpto.nsg13_hv_pmos": 4e-12 * np.sqrt(1 + 1e5 / frequency),
               "onoise_n.xvtoi.xmp3.nsg13_hv_pmos": 6e-12}
    if split:
        tail = devices.pop("onoise_q.xring.xqt1.qnpn13g2")
        devices["onoise_q.xring.xqt1.qnpn13g2"] = tail / math.sqrt(2)
        devices["onoise_q.xring.xqt2.qnpn13g2"] = tail / math.sqrt(2)
    vectors = {}
    total = np.zeros_like(frequency)
    for name, current in devices.items():
        density = gain * current * np.ones_like(frequency)
        vectors[name] = density
        vectors[name + "_ic"] = density * math.sqrt(0.75)
        vectors[name + "_ib thermal noise"] = density * 0.5
        total = total + density ** 2
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / gain
    return vectors


def test_device_noise_parts_and_a_split_source(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 61)
    results = []
    for split in (False, True):
        path = tmp_path / f"split_{split}.raw"
        write_noise_raw(path, frequency, ring_deck_vectors(frequency, split))
        names, data = params.read_noise_raw(path)
        assert names[0] == "frequency" and "onoise_q.xring.xqt1.qnpn13g2_ib thermal noise" in names
        assert data[:, 0] == pytest.approx(frequency)
        parts, gain = params.noise_parts(names, data, params.ring_noise_part)
        results.append(parts)
        assert gain == pytest.approx(2e3, rel=1e-6)
        assert sorted(parts) == ["bias", "own", "tuning", "vtoi"]
        assert np.sqrt(parts["tuning"]) / gain == pytest.approx(5e-12, rel=1e-6)
    print(f"noise: own part {math.sqrt(results[0]['own'][0]) / 2e3 * 1e12:.3f} pA unsplit, "
          f"{math.sqrt(results[1]['own'][0]) / 2e3 * 1e12:.3f} pA split in two halves")
    for part in results[0]:
        assert results[1][part] == pytest.approx(results[0][part], rel=1e-6)

    # the V-to-I deck keeps the V-to-I's own devices only
    assert params.vtoi_noise_part("onoise_n.xvtoi.xmp3.nsg13_hv_pmos") == "vtoi"
    assert params.vtoi_noise_part("onoise_n.xbias.xmpto.nsg13_hv_pmos") == "other"
    assert params.ring_noise_part("onoise_q.xring.xqpd.qnpn13g2") == "bias"
    assert params.ring_noise_part("onoise_r.xbuf.xqan.rsub") == "own"


def test_device_noise_that_misses_the_total_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 61)
    vectors = ring_deck_vectors(frequency)
    del vectors["onoise_n.xring.xrd.nr1"]
    path = tmp_path / "missing.raw"
    write_noise_raw(path, frequency, vectors)
    names, data = params.read_noise_raw(path)
    with pytest.raises(ValueError):
        params.noise_parts(names, data, params.ring_noise_part)
    path.write_text("Title: test\nVariables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1e3\n 1\n")
    with pytest.raises(ValueError):
        params.read_noise_raw(path)
    with pytest.raises(ValueError):
        params.read_noise_raw(tmp_path / "absent.raw")


def test_settling_and_filter_fit():
    time = np.linspace(0, 20e-6, 20001)
    signal = 1.8 * (1 - np.exp(-time / 1e-6))
    assert params.settle_after(time, signal, 2e-6) == pytest.approx(math.log(100) * 1e-6 - 2e-6, abs=2e-9)
    with pytest.raises(ValueError):
        params.settle_after(time, 1.0 + time / 1e-6, 0.0)

    frequency = np.geomspace(1e3, 1e9, 121)
    s = 2j * np.pi * frequency
    r1, c1, c2 = 6e3, 35e-12, 2.5e-12
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    fit = params.filter_fit(frequency, z)
    print(f"filter: R1 {fit[0]:.1f} Ohm, C1 {fit[1] * 1e12:.3f} pF, C2 {fit[2] * 1e12:.3f} pF")
    assert fit[:3] == pytest.approx((r1, c1, c2), rel=1e-4)


def test_garbled_or_missing_runs_fail(tmp_path):
    path = tmp_path / "run.dat"
    with pytest.raises(ValueError):
        params.read_wrdata(path, 1)
    path.write_text("0 1 0\n1e-9 2 1e-9\n")
    with pytest.raises(ValueError):
        params.read_wrdata(path, 2)
    path.write_text("0 nan\n1e-9 2\n")
    with pytest.raises(ValueError):
        params.read_wrdata(path, 1)
    assert params.main(["build", "--dir", str(tmp_path)]) == 1
    assert params.main(["plan", "--dir", str(tmp_path)]) == 1


def test_worst_lock_time_in_both_orders():
    early = {"n20_f0": 21.0, "n28_f0p5": 33.5}
    late = dict(reversed(list(early.items())))
    for times in (early, late):
        assert lock_time_us(times, 1.0, 2.0) == (33.5, "n28_f0p5")
    assert lock_time_us(early, 5.0, 2.0)[0] == pytest.approx(36.5)
    with pytest.raises(ValueError):
        lock_time_us({"n20_f0": 21.0, "n28_f0": None}, 0.0, 2.0)
    with pytest.raises(ValueError):
        lock_time_us({}, 0.0, 2.0)


def test_lock_channels_stay_in_range():
    cases = channels(PlantParams.typical())
    ratios = [nint + word / 2 ** 24 for _, nint, word in cases]
    print("lock channels:", ", ".join(f"{label} {ratio:.6f}" for (label, _, _), ratio in zip(cases, ratios)))
    assert len(cases) == 11
    assert all(20.0 <= ratio <= 28.0003 for ratio in ratios)


def test_measured_supply_paths(tmp_path):
    data = json.loads(TYPICAL.read_text())
    data["supply"] = {"ripple_v": 0.01, "ripple_hz": 10e6, "ring_paths_pkpk_s": {"bias": 4e-12, "reg": 1e-12},
                      "reference_paths_pkpk_s": {"dtc": 2e-12}}
    data["rail_settle_s"] = 1e-6
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(data))
    loaded, plant = load_params(path)
    from model.loop import loop_at, reference_transfer, ring_transfer

    loop = loop_at(plant, 24.3)
    total, parts = supply_figures(loop, loaded["supply"])
    ring = abs(complex(ring_transfer(loop, 10e6)))
    reference = abs(complex(reference_transfer(loop, 10e6)))
    print(f"supply: {total * 1e12:.3f} ps, ring transfer {ring:.3f}, reference transfer {reference:.3f}")
    assert total == pytest.approx(5e-12 * ring + 2e-12 * reference, rel=1e-9)
    assert parts["ring_bias"] == pytest.approx(4e-12 * ring)

    # a path that is not a number must fail
    data["supply"]["ring_paths_pkpk_s"]["bias"] = "4 ps"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_params(path)


def test_dtc_cycle_delays():
    time = np.linspace(0, 40e-9, 400001)
    rises = 4e-9 + 8e-9 * np.arange(5)
    delays = np.array([350e-12, 700e-12, 420e-12, 910e-12, 380e-12])
    ref = np.zeros_like(time)
    sclk = np.full_like(time, 1.2)
    for rise, delay in zip(rises, delays):
        ref[(time >= rise) & (time < rise + 4e-9)] = 1.2
        sclk[(time >= rise + delay) & (time < rise + 4e-9)] = 0.0
    edges, measured = params.cycle_delays(time, ref, sclk, 1.2, 4)
    print("DTC delays:", np.round(measured * 1e12, 2))
    assert measured == pytest.approx(delays[:4], abs=0.2e-12)
    with pytest.raises(ValueError):
        params.cycle_delays(time, ref, np.full_like(time, 1.2), 1.2, 4)


def test_gm_law_is_recovered_from_its_samples():
    period = 1.0 / (24.3 * F_REF)
    errors = np.linspace(-0.5, 0.5, 12, endpoint=False) * period + 3e-12
    kd, largest, lock, net = 1.6e-6, 7.0e-15, 12e-12, 0.2e-15
    drive = kd * T_REF * np.sin(2 * np.pi * (errors - lock) / period)
    charges = -largest * np.tanh(drive / largest) + net
    fitted = params.gm_fit(errors, charges, period)
    print(f"step: Gm law fitted to {fitted[0] * 1e6:.3f} uA/rad and {fitted[1] * 1e15:.2f} fC")
    assert fitted[0] == pytest.approx(kd, rel=0.01)
    assert fitted[1] == pytest.approx(largest, rel=0.01)
    assert fitted[2] == pytest.approx(lock, abs=0.1e-12)

    # an early ring that adds charge has the wrong sign
    with pytest.raises(ValueError):
        params.gm_fit(errors, -charges, period)


def write_ripple_run(directory, label, output_shift, delay_shift, vddd=1.2):
    """The wrdata file of one ripple run, with edge shifts given as functions of time.

    OUTP minus OUTN is a 3 GHz sine. sclk falls 500 ps after each REF edge and rises again with no shift.
    """
    time = np.arange(0, 113e-9, 1e-12)
    output = 0.4 * np.sin(2 * np.pi * 3e9 * (time - output_shift(time)))
    rises = 4e-9 + 8e-9 * np.arange(15)
    ref_t, ref_v, sclk_t, sclk_v = [0.0], [0.0], [0.0], [vddd]
    for rise in rises:
        ref_t += [rise - 0.15e-9, rise + 0.15e-9, rise + 3.85e-9, rise + 4.15e-9]
        ref_v += [0.0, 1.2, 1.2, 0.0]
        fall = rise + 500e-12 + delay_shift(rise)
        sclk_t += [fall - 30e-12, fall + 30e-12, rise + 4.5e-9, rise + 4.56e-9]
        sclk_v += [vddd, 0.0, 0.0, vddd]
    ref = np.interp(time, ref_t, ref_v)
    sclk = np.interp(time, sclk_t, sclk_v)
    np.savetxt(directory / f"ripple_{label}.dat", np.column_stack([time, output, time, ref, time, sclk]))


def ripple_of(amplitude):
    return lambda t: amplitude * np.sin(2 * np.pi * 10e6 * (np.asarray(t) - 5e-9)) * (np.asarray(t) > 5e-9)


def test_ripple_paths_on_each_side(tmp_path):
    write_ripple_run(tmp_path, "quiet", ripple_of(0.0), ripple_of(0.0))
    write_ripple_run(tmp_path, "vdda", ripple_of(3e-12), ripple_of(1.5e-12))
    write_ripple_run(tmp_path, "bias", ripple_of(0.5e-12), ripple_of(0.0))
    ring, reference = params.ripple_paths(str(tmp_path), ["quiet", "vdda", "bias"], 14, 1.2)
    print(f"ripple paths: output {ring['vdda'] * 1e12:.4f} ps, sclk {reference['vdda'] * 1e12:.4f} ps, "
          f"bias alone {ring['bias'] * 1e12:.4f} ps and {reference['bias'] * 1e12:.4f} ps")
    assert ring["vdda"] == pytest.approx(6e-12, rel=0.01)
    assert reference["vdda"] == pytest.approx(3e-12, rel=0.01)
    assert ring["bias"] == pytest.approx(1e-12, rel=0.01)
    assert reference["bias"] < 0.01e-12

    # only the whole rail enters the figure
    section = params.supply_section(0.01, ring, reference)
    assert section["ring_paths_pkpk_s"] == {"vdda": ring["vdda"]}
    assert section["reference_paths_pkpk_s"] == {"vdda": reference["vdda"]}
    with pytest.raises(ValueError):
        params.supply_section(0.01, {"bias": 1e-12}, {"bias": 1e-12})


def test_ripple_paths_refuse_bad_runs(tmp_path):
    write_ripple_run(tmp_path, "quiet", ripple_of(0.0), ripple_of(0.0))
    write_ripple_run(tmp_path, "vdda", ripple_of(3e-12), ripple_of(1.5e-12))

    # no quiet run, no rippled run, a missing run or a garbled one
    with pytest.raises(ValueError):
        params.ripple_paths(str(tmp_path), ["vdda"], 14, 1.2)
    with pytest.raises(ValueError):
        params.ripple_paths(str(tmp_path), ["quiet"], 14, 1.2)
    with pytest.raises(ValueError):
        params.ripple_paths(str(tmp_path), ["quiet", "vdda", "dtc"], 14, 1.2)
    (tmp_path / "ripple_dtc.dat").write_text("0 1.2 0\nnot a number\n")
    with pytest.raises(ValueError):
        params.ripple_paths(str(tmp_path), ["quiet", "dtc"], 14, 1.2)

    # more DTC cycles than the run holds
    with pytest.raises(ValueError):
        params.ripple_paths(str(tmp_path), ["quiet", "vdda"], 40, 1.2)


def test_supply_step_replaces_the_section(tmp_path):
    write_ripple_run(tmp_path, "quiet", ripple_of(0.0), ripple_of(0.0))
    write_ripple_run(tmp_path, "vdda", ripple_of(2e-12), ripple_of(1e-12))
    data = json.loads(TYPICAL.read_text())
    source = tmp_path / "params.json"
    source.write_text(json.dumps(data))
    out = tmp_path / "supply.json"
    arguments = ["supply", "--dir", str(tmp_path), "--params", str(source), "--labels", "quiet,vdda",
                 "--ripple", "0.01", "--ripple-cycles", "14", "--out", str(out)]
    assert params.main(arguments) == 0
    loaded, plant = load_params(out)
    assert loaded["supply"]["ring_paths_pkpk_s"]["vdda"] == pytest.approx(4e-12, rel=0.01)
    assert loaded["supply"]["reference_paths_pkpk_s"]["vdda"] == pytest.approx(2e-12, rel=0.01)
    print(f"supply step: {loaded['supply']}")

    # a missing option or parameter file fails
    assert params.main(arguments[:4] + arguments[6:]) == 1
    source.unlink()
    assert params.main(arguments) == 1
