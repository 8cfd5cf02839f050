"""Cycle loop that closes the logic's loops around the phase-domain plant."""

import heapq
import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.plant import CLR_DELAY_S, Plant, PlantParams

PERIOD = 8000            # ps
HALF = 4000
DECISION = 2700          # comparator decision after sclk falls
DIV_HIGH = 1500
CLK_DELAY = 187          # clk at the PFD after REF, without a plant
APB_CYCLES = 8           # longest register access
PERIOD_EVENTS = 64       # most bench events in one REF period

# register map
NINT, FRAC_LOW, FRAC_HIGH, DTC_RANGE, GAIN_PRESET, GAIN, STATUS, CONTROL, BIAS_HOLD = range(9)
HOLD, BAND, FLL, HANDOVER, CAL, CHECK, LOCKED, FAULT, CALFAIL = range(9)

OUTPUTS = ("band", "code", "dtc_range", "ratio", "cp_k", "gmen", "cpen", "preset", "clr", "lock", "fault")

# Outputs still unknown early in reset reach the plant as these values, because the plant refuses
# a ratio its divider cannot count (0 among them).
RESET_OUTPUTS = {"band": 16, "code": 0, "dtc_range": 3, "ratio": 24, "cp_k": 24, "gmen": 0, "cpen": 0,
                 "preset": 1, "clr": 1, "lock": 0, "fault": 0}


def level(handle):
    value = handle.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def make_params(**fields):
    params = PlantParams.typical()
    for name, value in fields.items():
        setattr(params, name, value)
    return params


def frac_word(fraction):
    return min(int(round(fraction * 2**24)), 2**24 - 1)


class Bench:
    def __init__(self, dut, plant=None, log=None):
        self.dut = dut
        self.plant = plant
        self.log = log or dut._log
        self.now = 0
        self.events = []
        self.order = 0
        self.esc_flag = False
        self.clr_rise = 1
        self.en_rise = 0
        self.clr_level = 1
        self.apb = []
        self.apb_phase = 0
        self.apb_result = None
        self.out = {}
        self.last = None
        self.cycles = 0
        self.plant_escapes = 0
        self.divider_period = None
        self.divider_next = 0
        self.fit = [0.0] * 5
        self.watch = None

    async def start(self):
        dut = self.dut
        for name, value in (("clk", 0), ("sclk", 1), ("div", 0), ("rst_n", 0), ("psel", 0),
                            ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0),
                            ("sign", 0), ("esc", 0)):
            getattr(dut, name).value = value
        await Timer(PERIOD, unit="ps")
        self.now = int(round(get_sim_time(unit="ps")))

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.cycles = 0

    def schedule(self, when, kind, value=0):
        self.order += 1
        heapq.heappush(self.events, (when, self.order, kind, value))

    def _read(self):
        dut = self.dut
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                if not level(dut.rst_n):
                    self.out[name] = RESET_OUTPUTS[name]
                    continue
                raise AssertionError(f"output {name} is {value} at {self.now} ps")
            self.out[name] = value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
        return self.out

    def _apb_fall(self):
        dut = self.dut
        if self.apb_phase == 0 and self.apb:
            kind, address, data, _ = self.apb[0]
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = 1 if kind == "write" else 0
            dut.paddr.value = address
            dut.pwdata.value = data
            self.apb_phase = 1
        elif self.apb_phase == 1:
            dut.penable.value = 1
            self.apb_phase = 2
        elif self.apb_phase == 3:
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.apb_phase = 0

    def _apb_rise(self):
        if self.apb_phase == 2:
            kind, _, _, _ = self.apb.pop(0)
            if kind == "read":
                self.apb_result = self.dut.prdata.value.to_unsigned()
            self.apb_phase = 3

    async def _access(self):
        for _ in range(APB_CYCLES):
            if not self.apb and not self.apb_phase:
                return
            await self.run(1)
        raise AssertionError(f"register access not finished in {APB_CYCLES} cycles")

    async def write(self, address, data):
        self.apb.append(("write", address, data, None))
        await self._access()

    async def read(self, address):
        self.apb.append(("read", address, 0, None))
        await self._access()
        return self.apb_result

    async def status(self):
        word = await self.read(STATUS)
        return {"state": word & 15, "lock": (word >> 4) & 1, "fault": (word >> 5) & 1,
                "calfail": (word >> 6) & 1, "error": (word >> 7) & 1,
                "band": (word >> 8) & 31, "tries": (word >> 13) & 3, "near": word >> 15}

    def _divider_edges(self, start):
        edges = []
        for _ in range(PERIOD_EVENTS):
            if self.divider_next >= start + PERIOD:
                break
            edges.append(self.divider_next - start)
            self.divider_next += self.divider_period
        return edges

    async def run(self, cycles, until=None):
        dut = self.dut
        for done in range(cycles):
            start = self.now
            out = self._read()
            self._apb_rise()
            dut.clk.value = 1

            # clr and en reach the PFD after each clk edge with the levels of the last cycle's edges
            clr = self.clr_rise, out["clr"]
            en = self.en_rise, out["cpen"]
            clk_delay = CLK_DELAY
            if self.plant is not None:
                clk_delay = int(round((self.plant.ref_phase_s + self.plant.params.clk_delay_s) * 1e12))
            clr_delay = clk_delay + int(round(CLR_DELAY_S * 1e12))

            # plant for this REF period
            if self.plant is not None:
                result = self.plant.cycle(band=out["band"], code=out["code"], range_bits=out["dtc_range"],
                                          gmen=bool(out["gmen"]), cpen=bool(out["cpen"]),
                                          preset=bool(out["preset"]), ratio=out["ratio"], cp_k=out["cp_k"],
                                          clr=clr, en=en)
                self.last = result
                delay = int(round(result.sclk_delay_s * 1e12))
                edges = [int(round(t * 1e12)) for t in result.div_edges]
                sign = result.sign
                escape = result.esc_time_s
                self._fit(out["code"], result.sclk_delay_s)
                if self.watch is not None:
                    self.watch(self, out, result)
            else:
                delay, edges, sign, escape = 400, [], 0, None
            if self.divider_period is not None:
                edges = self._divider_edges(start)
            self.plant_escapes += escape is not None

            self.schedule(start + delay, "sclk", 0)
            self.schedule(start + HALF + delay, "sclk", 1)
            self.schedule(start + delay + DECISION, "sign", sign)
            self.schedule(start + HALF, "clk", 0)
            self.schedule(start + clr_delay, "clr", clr[0])
            self.schedule(start + HALF + clr_delay, "clr", clr[1])
            for edge in edges:
                self.schedule(start + edge, "div", 1)
                self.schedule(start + edge + DIV_HIGH, "div", 0)
            if escape is not None:
                self.schedule(start + int(round(escape * 1e12)), "esc", 1)

            # apply the events of this period in time order
            end = start + PERIOD
            for _ in range(PERIOD_EVENTS):
                if not self.events or self.events[0][0] >= end:
                    break
                when, _, kind, value = heapq.heappop(self.events)
                if when > self.now:
                    await Timer(when - self.now, unit="ps")
                    self.now = when
                if kind == "clk":
                    self.clr_rise = level(dut.clr)
                    self.en_rise = level(dut.cpen)
                    dut.clk.value = 0
                    self._apb_fall()
                elif kind == "clr":
                    # the PFD's flag is held clear while clr is high, so an escape then is lost
                    self.clr_level = value
                    if value:
                        self.esc_flag = False
                        dut.esc.value = 0
                elif kind == "esc":
                    if not self.clr_level:
                        self.esc_flag = True
                        dut.esc.value = 1
                else:
                    getattr(dut, kind).value = value
            else:
                raise AssertionError(f"over {PERIOD_EVENTS} bench events in the period at {start} ps")
            await Timer(end - self.now, unit="ps")
            self.now = end
            self.cycles += 1
            if until is not None and until(self.out):
                return done + 1
        return cycles

    def inject_escape(self, offset_ps):
        self.schedule(self.now + offset_ps, "esc", 1)

    def _fit(self, code, delay):
        f = self.fit
        f[0] += 1
        f[1] += code
        f[2] += delay
        f[3] += code * code
        f[4] += code * delay

    def dtc_lsb(self):
        n, sx, sy, sxx, sxy = self.fit
        denominator = n * sxx - sx * sx
        if n < 2 or denominator <= 0:
            return math.nan
        return (n * sxy - sx * sy) / denominator

    def gain_error(self, gain_word):
        """Calibrated gain against one ring period, as a fraction."""
        ideal = 1.0 / self.last.f_ring / self.dtc_lsb()
        return gain_word / 16.0 / ideal - 1.0, ideal
