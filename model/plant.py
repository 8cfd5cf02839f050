"""Cycle-by-cycle plant of the PLL"""

import dataclasses
import math

import numpy as np

F_REF = 125e6
T_REF = 1.0 / F_REF
ROOM_C = 27.0
VCTRL_LOW = 0.2
VCTRL_HIGH = 1.8
RATIO_MIN = 20
RATIO_MAX = 29

# clr and en act on the PFD's flip-flops this long after a clk edge: the logic's register and
# buffer (about 0.25 ns) and the PFD's own delayed reset (about 0.35 ns)
CLR_DELAY_S = 0.6e-9


@dataclasses.dataclass
class PlantParams:
    """Figures of the blocks at one corner, in SI units."""

    temp_c: float = ROOM_C

    # ring: f = f_band0 / (1 + band_step b)^band_power * tune(vctrl) * (1 + drift (T - 27))
    f_band0_hz: float = 4.358e9
    band_step: float = 0.02994
    band_power: float = 1.1756
    tune_slope_per_v: float = 0.09355
    tune_curve_per_v2: float = -0.02558
    tune_center_v: float = 1.0
    drift_per_k: float = -117e-6
    swing_v: tuple = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
    swing_amplitude_v: tuple = (0.1565, 0.174, 0.1825, 0.1865, 0.189, 0.1905, 0.1915)
    ring_walk_s: float = 0.2e-12

    # loop filter
    r1_ohm: float = 5.92e3
    c1_f: float = 34.97e-12
    c2_f: float = 2.53e-12
    preset_v: float = 1.0
    preset_ohm: float = 15.8e3
    vctrl_init_v: float = 1.0

    # sampler and Gm
    kd_a_per_rad_per_v: float = 1.39e-6 / 0.25
    gm_charge_max_c: float = 7.4e-15
    gm_window_start_s: float = 0.57e-9
    gm_window_s: float = 0.93e-9
    held_slope_v_per_s_per_v: float = 5.74e-3 / 1e-12 / 0.25
    sampler_skew_s: float = 2.80e-12
    sampler_offset_s: float = 0.71e-12
    sample_jitter_s: float = 0.3e-12

    # comparator
    comparator_offset_v: float = 0.0
    comparator_noise_v: float = 0.5e-3

    # DTC: delay = t0 + lsb code + inl(code), lsb of range 11 from the range
    dtc_range_s: float = 540e-12
    dtc_t0_s: tuple = (377e-12, 385e-12, 414e-12, 411e-12)
    dtc_lsb_ratio: tuple = (1.31 / 2.12, 1.54 / 2.12, 1.93 / 2.12, 1.0)
    dtc_inl_bow_s: float = 0.5e-12
    dtc_bit_error_s: tuple = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.9e-12, 0.0)

    # divider, PFD and charge pump
    clk_delay_s: float = 187e-12
    div_delay_s: float = 0.6e-9
    dead_zone_s: float = 0.43e-9
    escape_window_s: float = 1.2e-9
    cp_up_unit_a: float = 170.7e-6 / 20
    cp_dn_unit_a: float = 167.6e-6 / 20

    @classmethod
    def typical(cls):
        # First-cut figures of the block notes at typical (schematic block benches), the ring from
        # the band-12 tuning curve of the ring bench, the ring swing from its sampler branch, Kd
        # scaled from the sampler bench's 0.25 V drive, and the DTC from its bench at s1 s0 = 11.
        # The random terms (ring walk, sampling jitter, comparator noise), the divider delay and the
        # preset source resistance (fitted to the 4.86 us preset settling) are estimates.
        return cls()

    @classmethod
    def from_json(cls, path):
        """Plant figures from the plant section of a parameter file."""
        import json
        with open(path) as handle:
            plant = json.load(handle)["plant"]
        fields = {field.name for field in dataclasses.fields(cls)}
        if set(plant) != fields:
            raise ValueError(f"{path}: plant section lacks {sorted(fields - set(plant))} "
                             f"or has unknown {sorted(set(plant) - fields)}")
        return cls(**{key: tuple(value) if isinstance(value, list) else value for key, value in plant.items()})

    @property
    def dtc_lsb_s(self):
        return self.dtc_range_s / 255.0


@dataclasses.dataclass
class CycleResult:
    sign: int
    div_edges: list
    esc: bool
    vctrl: float
    f_ring: float
    phase_error_s: float
    sclk_delay_s: float
    esc_time_s: float = None

    def __getitem__(self, name):
        return getattr(self, name)


def ring_scale(params, band, temp_c):
    """Ring frequency (Hz) at the centre of the tuning curve, from the band table and the drift."""
    band_factor = (1.0 + params.band_step * band) ** -params.band_power
    return params.f_band0_hz * band_factor * (1.0 + params.drift_per_k * (temp_c - ROOM_C))


def ring_tuning(params, vctrl):
    """Tuning curve, the ring frequency relative to its centre, held flat outside 0.2 to 1.8 V."""
    x = min(max(vctrl, VCTRL_LOW), VCTRL_HIGH) - params.tune_center_v
    return 1.0 + params.tune_slope_per_v * x + params.tune_curve_per_v2 * x * x


def ring_frequency(params, band, vctrl, temp_c):
    """Ring frequency (Hz) from the band table, the tuning curve and the drift."""
    return ring_scale(params, band, temp_c) * ring_tuning(params, vctrl)


def ring_kv(params, band, vctrl, temp_c):
    """Ring gain Kv (Hz/V), the slope of ring_frequency against vctrl."""
    x = vctrl - params.tune_center_v
    band_factor = (1.0 + params.band_step * band) ** -params.band_power
    slope = params.tune_slope_per_v + 2.0 * params.tune_curve_per_v2 * x
    return params.f_band0_hz * band_factor * slope * (1.0 + params.drift_per_k * (temp_c - ROOM_C))


def ring_amplitude(params, vctrl):
    """Ring amplitude (V a side) at the sampler's switches."""
    return float(np.interp(vctrl, params.swing_v, params.swing_amplitude_v))


def sampler_kd(params, vctrl):
    """Phase detector gain Kd (A/rad), in proportion to the ring amplitude."""
    return params.kd_a_per_rad_per_v * ring_amplitude(params, vctrl)


def dtc_inl(params, code):
    """Analytic DTC INL (s): a bow over the code range plus the weight errors of the bits."""
    x = code / 255.0
    bow = params.dtc_inl_bow_s * 4.0 * x * (1.0 - x)
    bits = sum(error for bit, error in enumerate(params.dtc_bit_error_s) if (int(code) >> bit) & 1)

    # Remove the straight line through codes 0 and 255 so that the LSB stays the mean LSB
    bits -= x * sum(params.dtc_bit_error_s)
    return bow + bits


def dtc_delay(params, code, range_bits=3):
    """Delay (s) from REF's rising edge at the pin to sclk's falling 50% point."""
    if not 0 <= code <= 255 or not 0 <= range_bits <= 3:
        raise ValueError(f"DTC code {code} or range {range_bits} out of range")
    lsb = params.dtc_lsb_s * params.dtc_lsb_ratio[range_bits]
    return params.dtc_t0_s[range_bits] + lsb * code + dtc_inl(params, code)


def check_ratio(ratio):
    """Divider ratio as an integer, refused outside the counters' 20 to 29."""
    if not RATIO_MIN <= ratio <= RATIO_MAX or ratio != int(ratio):
        raise ValueError(f"divider ratio {ratio} is outside {RATIO_MIN} to {RATIO_MAX}; "
                         "the plant's divider cannot count it")
    return int(ratio)


def _decay_integral(rate, t):
    """Integral of exp(-rate u) for u from 0 to t."""
    return -math.expm1(-rate * t) / rate


def _ramp_decay_integral(rate, t):
    """Integral of u exp(-rate u) for u from 0 to t."""
    x = rate * t

    # Take the series over a short span, where the closed form cancels
    if x < 1e-2:
        return t * t * (0.5 - x / 3.0 + x * x / 8.0 - x * x * x / 30.0)
    return (-math.expm1(-x) - x * math.exp(-x)) / (rate * rate)


class Course:
    """Filter voltages over a span of constant current, t from the start of the span.

    v2(t) = level2 + slope t + sum(amplitude2 exp(-rate t)), and v1(t) likewise with level1 and
    amplitude1. v2 is vctrl.
    """

    __slots__ = ("level2", "level1", "slope", "rates", "amplitudes2", "amplitudes1")

    def __init__(self, level2, level1, slope, rates, amplitudes2, amplitudes1):
        self.level2 = level2
        self.level1 = level1
        self.slope = slope
        self.rates = rates
        self.amplitudes2 = amplitudes2
        self.amplitudes1 = amplitudes1

    def state(self, t):
        v2 = self.level2 + self.slope * t
        v1 = self.level1 + self.slope * t
        for rate, amplitude2, amplitude1 in zip(self.rates, self.amplitudes2, self.amplitudes1):
            decay = math.exp(-rate * t)
            v2 += amplitude2 * decay
            v1 += amplitude1 * decay
        return v2, v1

    def vctrl(self, t):
        v2 = self.level2 + self.slope * t
        for rate, amplitude in zip(self.rates, self.amplitudes2):
            v2 += amplitude * math.exp(-rate * t)
        return v2

    def bounds(self, t):
        """Lowest and highest vctrl over 0 to t, bounded term by term (each term is monotonic)."""
        low = high = self.level2
        ramp = self.slope * t
        low += min(ramp, 0.0)
        high += max(ramp, 0.0)
        for rate, amplitude in zip(self.rates, self.amplitudes2):
            end = amplitude * math.exp(-rate * t)
            low += min(amplitude, end)
            high += max(amplitude, end)
        return low, high

    def moments(self, center, t):
        """Integrals over 0 to t of x and x^2, where x = vctrl - center."""
        c = self.level2 - center
        s = self.slope
        first = c * t + s * t * t / 2.0
        second = c * c * t + c * s * t * t + s * s * t * t * t / 3.0
        terms = tuple(zip(self.rates, self.amplitudes2))
        for rate, amplitude in terms:
            decay = _decay_integral(rate, t)
            first += amplitude * decay
            second += 2.0 * amplitude * (c * decay + s * _ramp_decay_integral(rate, t))
        for rate_i, amplitude_i in terms:
            for rate_j, amplitude_j in terms:
                second += amplitude_i * amplitude_j * _decay_integral(rate_i + rate_j, t)
        return first, second


class LoopFilter:
    """R1 in series with C1, C2 at vctrl, and the preset switch to the preset voltage."""

    def __init__(self, params):
        self.params = params
        self.v2 = params.vctrl_init_v
        self.v1 = params.vctrl_init_v
        self.total = params.c1_f + params.c2_f
        self.tau = params.r1_ohm * params.c1_f * params.c2_f / self.total

        # modes of the filter with the preset switch closed
        g1 = 1.0 / params.r1_ohm
        gp = 1.0 / params.preset_ohm
        system = np.array([
            [-(g1 + gp) / params.c2_f, g1 / params.c2_f],
            [g1 / params.c1_f, -g1 / params.c1_f],
        ])
        values, vectors = np.linalg.eig(system)
        self.preset_rates = tuple(float(-value) for value in values.real)
        self.preset_vectors = vectors.real.tolist()
        self.preset_inverse = np.linalg.inv(vectors.real).tolist()

    def course(self, current, preset):
        """Voltages from the present state under a constant current into vctrl."""
        p = self.params
        if preset:
            # Both capacitors settle to the preset voltage plus the current's drop on the switch
            settled = p.preset_v + current * p.preset_ohm
            offset2 = self.v2 - settled
            offset1 = self.v1 - settled
            inverse = self.preset_inverse
            vectors = self.preset_vectors
            weights = [inverse[k][0] * offset2 + inverse[k][1] * offset1 for k in range(2)]
            return Course(settled, settled, 0.0, self.preset_rates,
                          (vectors[0][0] * weights[0], vectors[0][1] * weights[1]),
                          (vectors[1][0] * weights[0], vectors[1][1] * weights[1]))

        # The charge ramps with the current and the difference across R1 relaxes with tau
        charge = p.c2_f * self.v2 + p.c1_f * self.v1
        settled = current * self.tau / p.c2_f
        relaxing = self.v2 - self.v1 - settled
        level2 = (charge + p.c1_f * settled) / self.total
        return Course(level2, level2 - settled, current / self.total, (1.0 / self.tau,),
                      (p.c1_f * relaxing / self.total,), (-p.c2_f * relaxing / self.total,))

    def follow(self, course, t):
        """Move the state along a course by t, within the rails."""
        v2, v1 = course.state(t)
        self.v2 = min(max(v2, 0.0), 2.5)
        self.v1 = min(max(v1, 0.0), 2.5)

    def advance(self, current, dt, preset):
        """Advance the filter by dt with a constant current into vctrl."""
        if dt > 0:
            self.follow(self.course(current, preset), dt)


class Plant:
    """Ring, filter, sampler, comparator, DTC, divider, PFD and charge pump, one REF cycle a call.

    Times inside a cycle run from REF's rising edge. phase_error_s is the sampling edge minus the
    nearest rising ring crossing, so it is positive when the ring is early. sign follows the
    comparator: 1 when the held voltage is positive, which is when the ring is early, and a 1 pulls
    charge out of vctrl. The ratio passed to a cycle reaches the divider at REF's falling edge of
    that cycle and is captured at the next divider edge. clr and en are the levels that the logic
    gives clr and the pump's enable after clk's rising and falling edges (en defaults to cpen). Each
    pair reaches the PFD CLR_DELAY_S after its clk edge, and while clr is high and en low the PFD's
    flip-flops are held in reset and ignore both inputs. cpen alone gates the pump over the cycle.

    The cycle runs from event to event (REF at the PFD, the sampling edge, the Gm window, the
    pump's dead zone and escape, the divider's terminal counts and edges). Between two events the
    current into vctrl is constant, so the filter follows its closed-form course and the ring's
    phase is the integral of the tuning curve along that course.
    """

    # Bound the spans of one cycle, which has about ten
    MAX_SPANS = 1000
    CLAMP_PIECES = 64
    ROOT_STEPS = 60

    def __init__(self, params=None, seed=1):
        self.params = params if params is not None else PlantParams.typical()
        self.random = np.random.default_rng(seed)
        self.temp_c = self.params.temp_c
        self.filter = LoopFilter(self.params)
        self.ref_phase_s = 0.0
        self.cycle_index = 0

        # ring phase in cycles, kept in [0, 1), and the divider count of whole ring cycles
        self.ring_phase = float(self.random.uniform())
        self.count = 0
        self.ratio_bus = None
        self.ratio_now = None
        self.pending_div = []

        # PFD state: +1 up, -1 down, with the absolute time it was entered, and its reset
        self.pfd_state = 0
        self.pfd_since = 0.0
        self.pfd_clear = False

    @property
    def vctrl(self):
        return self.filter.v2

    def frequency(self, band, vctrl=None):
        return ring_frequency(self.params, band, self.vctrl if vctrl is None else vctrl, self.temp_c)

    def cycle(self, band, code, range_bits=3, gmen=False, cpen=False, preset=False, ratio=24, cp_k=24,
              clr=(False, False), en=None):
        p = self.params
        ratio = check_ratio(ratio)
        start = self.cycle_index * T_REF
        if self.ratio_now is None:
            self.ratio_now = ratio
            self.ratio_bus = ratio
        sclk_delay = dtc_delay(p, int(code), int(range_bits))
        scale = ring_scale(p, band, self.temp_c)
        pump = cp_k * p.cp_up_unit_a, -cp_k * p.cp_dn_unit_a

        # place this cycle's edges
        clk_time = self.ref_phase_s + p.clk_delay_s
        sample_time = self.ref_phase_s + sclk_delay + p.sample_jitter_s * self.random.standard_normal()
        fixed_events = sorted(self._events(clk_time, sample_time, clr, en or (cpen, cpen)))
        gm_start = sample_time + p.gm_window_start_s
        gm_end = gm_start + p.gm_window_s
        gm_current = 0.0

        # advance the ring's own random walk once a cycle
        frequency = self.frequency(band)
        self.ring_phase += p.ring_walk_s * frequency * self.random.standard_normal()
        self._wrap(start, frequency)

        div_edges = []
        escaped = None
        phase_error = 0.0
        sign = 0
        t = 0.0
        previous = 0.0
        event_index = 0

        for _ in range(self.MAX_SPANS):
            now = start + t

            # flag an error that outlasts the escape window, once
            if (escaped is None and self.pfd_state != 0
                    and start + previous < self.pfd_since + p.escape_window_s <= now + 1e-18):
                escaped = self.pfd_since + p.escape_window_s - start

            # release divider edges that are due
            for when in sorted(w for w in self.pending_div if w <= now + 1e-18):
                self.pending_div.remove(when)
                div_edges.append(when - start)
                self._pfd_edge(when, "div")
            if t >= T_REF:
                break

            # handle the events due now
            while event_index < len(fixed_events) and fixed_events[event_index][0] <= t + 1e-18:
                _, kind, level = fixed_events[event_index]
                if kind == "clk":
                    self._pfd_edge(now, "clk")
                elif kind == "clr":
                    self._pfd_reset(level)
                elif kind == "ratio":
                    self.ratio_bus = ratio
                else:
                    phase_error, sign, gm_current = self._sample(scale * ring_tuning(p, self.vctrl))
                event_index += 1

            # choose the end of this span
            candidates = [T_REF]
            if event_index < len(fixed_events):
                candidates.append(fixed_events[event_index][0])
            if gmen:
                candidates += [edge for edge in (gm_start, gm_end) if edge > t]
            if self.pfd_state != 0:
                candidates += [edge - start for edge in (self.pfd_since + p.dead_zone_s,
                                                         self.pfd_since + p.escape_window_s) if edge > now + 1e-18]
            candidates += [when - start for when in self.pending_div if when > now + 1e-18]
            end = max(min(candidates), t)
            previous = t

            # current into vctrl over the span
            current = 0.0
            if gmen and gm_start <= t < gm_end:
                current += gm_current
            if cpen and self.pfd_state != 0 and now >= self.pfd_since + p.dead_zone_s - 1e-18:
                current += pump[0] if self.pfd_state > 0 else pump[1]
            course = self.filter.course(current, preset)

            # advance ring and filter, stopping at a terminal count of the divider
            span = end - t
            remaining = self.ratio_now - self.count - self.ring_phase
            gained = self._ring_cycles(course, scale, span)
            if gained < remaining:
                self.filter.follow(course, span)
                self.ring_phase += gained
                whole = math.floor(self.ring_phase)
                self.count += whole
                self.ring_phase -= whole
                t = end
                continue
            span = self._time_to_cycles(course, scale, remaining, span)
            self.filter.follow(course, span)
            t = min(t + span, end)
            self.ring_phase = 0.0
            self.count = 0
            self.pending_div.append(start + t + p.div_delay_s)
            self.ratio_now = self.ratio_bus
        else:
            raise RuntimeError(f"plant cycle {self.cycle_index} did not finish in {self.MAX_SPANS} spans")

        self.cycle_index += 1
        return CycleResult(
            sign=int(sign),
            div_edges=div_edges,
            esc=escaped is not None,
            vctrl=self.vctrl,
            f_ring=self.frequency(band),
            phase_error_s=float(phase_error),
            sclk_delay_s=float(sclk_delay),
            esc_time_s=escaped,
        )

    def _events(self, clk_time, sample_time, clr, en):
        """Fixed events of a cycle as (time, kind, level), with the PFD's reset only where it changes."""
        events = [(clk_time, "clk", None), (sample_time, "sample", None), (T_REF / 2, "ratio", None)]
        rise, fall = (bool(level and not enable) for level, enable in zip(clr, en))
        if rise != self.pfd_clear:
            events.append((clk_time + CLR_DELAY_S, "clr", rise))
        if fall != rise:
            events.append((clk_time + T_REF / 2 + CLR_DELAY_S, "clr", fall))
        return events

    def _wrap(self, now, frequency):
        """Move whole ring cycles into the count, with an edge for a terminal count already passed."""
        for _ in range(4):
            target = self.ratio_now - self.count
            if self.ring_phase < target:
                break
            self.ring_phase -= target
            self.count = 0
            self.pending_div.append(now - self.ring_phase / frequency + self.params.div_delay_s)
            self.ratio_now = self.ratio_bus
        whole = math.floor(self.ring_phase)
        self.count += whole
        self.ring_phase -= whole

    def _ring_cycles(self, course, scale, t):
        """Ring cycles over 0 to t along a filter course, the tuning curve integrated in closed form."""
        p = self.params
        low, high = course.bounds(t)
        if VCTRL_LOW <= low and high <= VCTRL_HIGH:
            first, second = course.moments(p.tune_center_v, t)
            return scale * (t + p.tune_slope_per_v * first + p.tune_curve_per_v2 * second)
        if high <= VCTRL_LOW or low >= VCTRL_HIGH:
            return scale * ring_tuning(p, low) * t

        # A course across an end of the tuning curve is summed by midpoints instead
        step = t / self.CLAMP_PIECES
        total = sum(ring_tuning(p, course.vctrl((k + 0.5) * step)) for k in range(self.CLAMP_PIECES))
        return scale * step * total

    def _time_to_cycles(self, course, scale, cycles, limit):
        """Time along a course at which the ring has run the given cycles, by safeguarded Newton."""
        p = self.params
        low, high = 0.0, limit
        t = min(cycles / (scale * ring_tuning(p, course.vctrl(0.0))), limit)
        for _ in range(self.ROOT_STEPS):
            error = self._ring_cycles(course, scale, t) - cycles
            if error > 0:
                high = t
            else:
                low = t
            following = t - error / (scale * ring_tuning(p, course.vctrl(t)))
            if not low <= following <= high:
                following = 0.5 * (low + high)
            if abs(following - t) < 1e-20:
                return following
            t = following
        return t

    def _sample(self, frequency):
        """Phase error at the sampling edge, comparator sign and the Gm current for the window."""
        p = self.params
        period = 1.0 / frequency

        # wrap the ring phase to the nearest rising crossing
        error = ((self.ring_phase + 0.5) % 1.0 - 0.5) * period

        # The held zero lies where the edge trails the crossing by the skew and the Gm offset
        lock_point = p.sampler_skew_s + p.sampler_offset_s
        angle = 2.0 * math.pi * (error - lock_point) / period

        # held voltage and comparator decision
        amplitude = ring_amplitude(p, self.vctrl)
        held = p.held_slope_v_per_s_per_v * amplitude * period / (2.0 * math.pi) * math.sin(angle)
        decision = held + p.comparator_offset_v + p.comparator_noise_v * self.random.standard_normal()
        sign = 1 if decision > 0 else 0

        # Gm charge, limited by its tail and steered out of vctrl when the ring is early
        charge = sampler_kd(p, self.vctrl) * T_REF * math.sin(angle)
        charge = p.gm_charge_max_c * math.tanh(charge / p.gm_charge_max_c)
        return error, sign, -charge / p.gm_window_s

    def _pfd_reset(self, level):
        """Reset of the PFD's flip-flops (clr while en is low): high resets them and holds them there."""
        self.pfd_clear = level
        if level:
            self.pfd_state = 0

    def _pfd_edge(self, when, kind):
        """Tri-state PFD: clk sets up, div sets down, and the second edge resets both."""
        if self.pfd_clear:
            return
        if kind == "clk":
            if self.pfd_state < 0:
                self.pfd_state = 0
            elif self.pfd_state == 0:
                self.pfd_state = 1
                self.pfd_since = when
        else:
            if self.pfd_state > 0:
                self.pfd_state = 0
            elif self.pfd_state == 0:
                self.pfd_state = -1
                self.pfd_since = when


class SteppedPlant(Plant):
    """The plant in small time steps with the ring's frequency held over each step.

    It serves as the reference for the event-driven cycle. The filter is still solved exactly for
    the current of each step, so the pump's pulse is integrated and not applied as one charge.
    """

    MAX_STEP_S = 0.5e-9
    MAX_STEPS = 10000

    def cycle(self, band, code, range_bits=3, gmen=False, cpen=False, preset=False, ratio=24, cp_k=24,
              clr=(False, False), en=None):
        p = self.params
        ratio = check_ratio(ratio)
        start = self.cycle_index * T_REF
        if self.ratio_now is None:
            self.ratio_now = int(ratio)
            self.ratio_bus = int(ratio)
        sclk_delay = dtc_delay(p, int(code), int(range_bits))

        # place this cycle's edges
        clk_time = self.ref_phase_s + p.clk_delay_s
        sample_time = self.ref_phase_s + sclk_delay + p.sample_jitter_s * self.random.standard_normal()
        fixed_events = sorted(self._events(clk_time, sample_time, clr, en or (cpen, cpen)))
        gm_start = sample_time + p.gm_window_start_s
        gm_end = gm_start + p.gm_window_s
        gm_current = 0.0

        div_edges = []
        escaped = None
        phase_error = 0.0
        sign = 0
        t = 0.0
        event_index = 0

        # advance the ring's own random walk once a cycle
        frequency_now = self.frequency(band)
        self.ring_phase += p.ring_walk_s * frequency_now * self.random.standard_normal()

        for _ in range(self.MAX_STEPS):
            if t >= T_REF:
                break
            frequency_now = self.frequency(band)

            # handle the events due now
            while event_index < len(fixed_events) and fixed_events[event_index][0] <= t + 1e-18:
                _, kind, level = fixed_events[event_index]
                if kind == "clk":
                    self._pfd_edge(start + t, "clk")
                elif kind == "clr":
                    self._pfd_reset(level)
                elif kind == "ratio":
                    self.ratio_bus = int(ratio)
                else:
                    phase_error, sign, gm_current = self._sample(frequency_now)
                event_index += 1

            # choose the next breakpoint
            candidates = [T_REF, t + self.MAX_STEP_S]
            if event_index < len(fixed_events):
                candidates.append(fixed_events[event_index][0])
            for edge in (gm_start, gm_end):
                if edge > t:
                    candidates.append(edge)
            if self.pfd_state != 0:
                for edge in (self.pfd_since + p.dead_zone_s, self.pfd_since + p.escape_window_s):
                    if edge - start > t:
                        candidates.append(edge - start)
            for when in self.pending_div:
                if when - start > t:
                    candidates.append(when - start)
            remaining = self.ratio_now - self.count
            to_edge = (remaining - self.ring_phase) / frequency_now
            if to_edge > 0:
                candidates.append(t + to_edge)
            # A floor of 1 fs keeps rounding from stalling the walk on a breakpoint that was just reached
            step = max(min(candidates) - t, 1e-15)

            # current into vctrl over the step
            current = 0.0
            if gmen and gm_start <= t < gm_end:
                current += gm_current
            if cpen and self.pfd_state != 0 and start + t >= self.pfd_since + p.dead_zone_s - 1e-18:
                current += cp_k * (p.cp_up_unit_a if self.pfd_state > 0 else -p.cp_dn_unit_a)

            # advance ring and filter
            escape_due = self.pfd_since + p.escape_window_s if self.pfd_state != 0 else None
            self.ring_phase += frequency_now * step
            self.filter.advance(current, step, preset)
            t += step

            # flag an error that outlasts the escape window, once
            if escaped is None and escape_due is not None and start + t - step < escape_due <= start + t + 1e-18:
                escaped = escape_due - start

            # count ring cycles and form divider edges
            while self.ring_phase >= self.ratio_now - self.count:
                overshoot = (self.ring_phase - (self.ratio_now - self.count)) / frequency_now
                self.ring_phase -= self.ratio_now - self.count
                self.count = 0
                self.pending_div.append(start + t - overshoot + p.div_delay_s)
                self.ratio_now = self.ratio_bus
            whole = int(math.floor(self.ring_phase))
            if whole > 0:
                self.count += whole
                self.ring_phase -= whole

            # release divider edges that are due
            for when in sorted(w for w in self.pending_div if w <= start + t + 1e-18):
                self.pending_div.remove(when)
                div_edges.append(when - start)
                self._pfd_edge(when, "div")

        self.cycle_index += 1
        return CycleResult(
            sign=int(sign),
            div_edges=div_edges,
            esc=escaped is not None,
            vctrl=self.vctrl,
            f_ring=self.frequency(band),
            phase_error_s=float(phase_error),
            sclk_delay_s=float(sclk_delay),
            esc_time_s=escaped,
        )
