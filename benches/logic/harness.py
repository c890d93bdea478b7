"""pll_logic in Icarus around the analog side"""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.logic.analog import T_REF, Analog, Outputs, load
from wachi import cycle_measure, model

PERIOD_PS = round(T_REF * 1e12)
LEVELS_AT_PS = 1500

# Registers
FCW_FRAC, FCW_INT, CTRL, BAND, DTC_GAIN, LMS_STEP, STATUS, LOSS_COUNT, DCC = range(9)
DIV_SHIFT = 0x9
SPREAD_CTRL, SPREAD_DEPTH, SPREAD_RATE = 0xc, 0xd, 0xe
ENABLE, LMS_EN, BAND_OVERRIDE, GAIN_OVERRIDE, MANUAL = 1, 2, 4, 8, 16

# Rules that the checks hold the logic to
COLD_START_CYCLES = 750
LOCK_ERROR_S = 5e-12
LOCK_IN_RANGE = 5e-4
LOCK_CYCLES = 64


def value(handle):
    """Integer value of a logic output; an unknown bit raises ValueError."""
    return int(handle.value)


class Case:
    """One case of the bench: its checks, each printed as it is made and kept for the summary."""

    def __init__(self, dut, test, name, span=1.0, injection=None):
        self.dut = dut
        self.test = test
        self.name = name
        self.failed = 0
        self.analog = Analog(load(), span, injection)
        self.actions = []
        self.driver = None
        self.enabled_at = None
        self.log(f"case {name} starts")

    def log(self, text):
        print(f"[logic] {self.name}: {text}", flush=True)

    def check(self, what, passed, detail=""):
        passed = bool(passed)
        self.failed += not passed
        self.log(f"check {what}: {'pass' if passed else 'FAIL'}{f' ({detail})' if detail else ''}")
        path = os.environ.get("LOGIC_CHECKS")
        if path:
            with open(path, "a") as out:
                out.write(json.dumps({"test": self.test, "case": self.name, "check": what, "passed": passed, "detail": detail}) + "\n")
        return passed

    def figure(self, name, amount, detail=""):
        """Keep a figure of the case for the bench that runs it."""
        self.log(f"figure {name} = {amount:.6g}{f' ({detail})' if detail else ''}")
        path = os.environ.get("LOGIC_CHECKS")
        if path:
            with open(path, "a") as out:
                out.write(json.dumps({"test": self.test, "case": self.name, "figure": name, "value": float(amount), "detail": detail}) + "\n")

    def trace(self):
        """Write the analog record of the case to the trace folder, when one is given."""
        folder = os.environ.get("LOGIC_TRACE")
        if not folder:
            return
        names = ["cycle", "vctrl", "zero", "frequency", "error_ps", "sign", "escape", "div_late", "pulse_ns", "band", "ratio", "tap",
                 "dtc", "div_rst", "preset", "fll", "loop", "locked", "cal_fail"]
        with open(os.path.join(folder, f"{self.test}.txt"), "w") as out:
            out.write(" ".join(names) + "\n")
            for index, record in enumerate(self.analog.records):
                o = record.outputs
                row = [index, f"{record.vctrl:.5f}", f"{record.zero:.5f}", f"{record.frequency / 1e9:.6f}", f"{record.error * 1e12:.2f}",
                       int(record.sign), int(record.escape), int(record.div_late), f"{record.pulse * 1e9:.3f}", o.band,
                       o.ratio, o.tap, o.dtc_code, int(o.div_rst), int(o.preset_en), int(o.fll_en), int(o.loop_en),
                       int(o.locked), int(o.cal_fail)]
                out.write(" ".join(str(item) for item in row) + "\n")

    def finish(self):
        self.trace()
        self.log(f"case {self.name} ends with {self.failed} failed check{'s' if self.failed != 1 else ''}")
        path = os.environ.get("LOGIC_CHECKS")
        if path:
            with open(path, "a") as out:
                out.write(json.dumps({"test": self.test, "case": self.name, "finished": True}) + "\n")
        assert self.failed == 0, f"{self.failed} failed checks"

    # Clock, reset and the analog side

    async def start(self):
        dut = self.dut
        for name, level in (("rst_n", 0), ("div_clk", 0), ("sign", 0), ("escape", 0), ("div_late", 0),
                            ("vctrl_low", 0), ("vctrl_high", 0), ("duty_sign", 0), ("bus_addr", 0), ("bus_wdata", 0),
                            ("bus_we", 0)):
            getattr(dut, name).value = level
        Clock(dut.ref_clk, PERIOD_PS, unit="ps").start()
        await Timer(3 * PERIOD_PS + 700, unit="ps")
        dut.rst_n.value = 1
        await RisingEdge(dut.ref_clk)
        self.driver = cocotb.start_soon(self.drive())
        await RisingEdge(dut.ref_clk)

    def outputs(self):
        dut = self.dut
        return Outputs(ratio=value(dut.ratio), tap=8 * value(dut.quad) + value(dut.pi_code), dtc_code=value(dut.dtc_code),
                       div_rst=bool(value(dut.div_rst)), chop=bool(value(dut.chop)), band=value(dut.band),
                       bias_en=bool(value(dut.bias_en)), preset_en=bool(value(dut.preset_en)), fll_en=bool(value(dut.fll_en)),
                       fll_bypass=bool(value(dut.fll_bypass)), loop_en=bool(value(dut.loop_en)),
                       locked=bool(value(dut.locked)), cal_fail=bool(value(dut.cal_fail)))

    async def run_actions(self, until_ps):
        """Apply the timed level changes due before until_ps, in order."""
        self.actions.sort(key=lambda action: action[0])
        while self.actions and self.actions[0][0] < until_ps:
            when, name, level = self.actions.pop(0)
            now = cocotb.utils.get_sim_time("ps")
            if when > now:
                await Timer(when - now, unit="ps")
            getattr(self.dut, name).value = int(level)

    def divider_actions(self, edges, origin_ps, origin_s, ratio, frequency):
        high = max(1, round(ratio / (2 * frequency) * 1e12))
        for edge in edges:
            when = origin_ps + round((edge - origin_s) * 1e12)
            self.actions += [(when, "div_clk", 1), (when + high, "div_clk", 0)]

    async def drive(self):
        dut = self.dut
        while True:
            await ReadOnly()
            start_ps = cocotb.utils.get_sim_time("ps")
            outputs = self.outputs()
            origin_s = self.analog.time
            levels, first = self.analog.rising(outputs)
            frequency = self.analog.record.frequency
            self.divider_actions(first, start_ps, origin_s, outputs.ratio, frequency)
            self.actions += [(start_ps + LEVELS_AT_PS, name, level) for name, level in levels.items()]
            await Timer(1, unit="ps")
            await self.run_actions(start_ps + PERIOD_PS // 2)
            await FallingEdge(dut.ref_clk)
            await ReadOnly()
            ratio, div_rst = value(dut.ratio), bool(value(dut.div_rst))
            second = self.analog.falling(ratio, div_rst)
            self.divider_actions(second, start_ps, origin_s, ratio, frequency)
            await Timer(1, unit="ps")
            await self.run_actions(start_ps + PERIOD_PS)
            await RisingEdge(dut.ref_clk)

    # Host bus

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        dut.bus_we.value = 1
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.bus_we.value = 0

    async def read(self, address):
        self.dut.bus_addr.value = address
        await Timer(1, unit="ps")
        return value(self.dut.bus_rdata)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    # Start-up

    async def channel(self, channel_n):
        n_int, fraction = model.fraction_word(channel_n)
        await self.write(FCW_FRAC, fraction)
        await self.write(FCW_INT, n_int)
        self.channel_n = channel_n

    async def enable(self, control=ENABLE):
        await self.write(CTRL, control)
        self.enabled_at = self.analog.cycle

    async def until(self, condition, limit):
        """Cycles until condition() holds, at most limit; None when it never does."""
        for count in range(limit + 1):
            if condition():
                return count
            await RisingEdge(self.dut.ref_clk)
        return None

    def locked(self):
        return bool(value(self.dut.locked))

    # Measurements from the analog side

    def window(self, cycles, end=None):
        records = self.analog.records[:end][-cycles:]
        return (np.array([record.time for record in records]), np.array([record.phase for record in records]),
                np.array([record.frequency for record in records]))

    def lock_error(self, cycles=20, end=None):
        times, phases, frequencies = self.window(cycles + 1, end)
        return cycle_measure.lock_error_s(times, phases, frequencies, self.channel_n, cycles)

    def frequency_error(self, cycles=16, end=None):
        _, phases, _ = self.window(cycles + 1, end)
        return cycle_measure.frequency_error(phases, self.channel_n)

    def held_lock(self, since, cycles=20):
        """Cycles after since until lock is declared and the output edges stay within 5 ps of the grid.

        Each cycle is judged on the window of cycles that it starts, and the
        hold must last a window's length before the end of the run; None when
        it never does.
        """
        records = self.analog.records
        starts = range(since, len(records) - cycles)
        passing = [records[start].outputs.locked and self.lock_error(cycles, start + cycles + 1) <= LOCK_ERROR_S
                   for start in starts]
        held = cycle_measure.held_from(np.array(passing, dtype=bool), cycles)
        return None if held is None else starts[held] - since

    def handovers(self, since=0):
        """Cycles at which loop_en rose."""
        records = self.analog.records
        return [index for index in range(max(since, 1), len(records))
                if records[index].outputs.loop_en and not records[index - 1].outputs.loop_en]

    # Checks shared by the cases

    def codes_follow_accumulator(self, records, gain):
        """Whether ratio, tap and DTC code of every record follow frac_acc's equations from one residue.

        The residue is not visible, so every 16-bit start is carried through
        the records and those that every record fits are kept.
        """
        n_int, fraction = model.fraction_word(self.channel_n)
        size = 1 << model.FRACTION_BITS
        starts = np.arange(size)
        for index, record in enumerate(records):
            before = (starts + (index - 1) * fraction) % size
            residues = (before + fraction) % size
            fine = residues & ((1 << model.FINE_BITS) - 1)
            taps = ((residues >> model.FINE_BITS) + (fine != 0) + model.TAP_OFFSET) % model.TAPS
            codes = model.dtc_code(fine, gain)
            fits = (taps == record.outputs.tap) & (codes == record.outputs.dtc_code)
            if index:
                fits &= n_int + (before + fraction >= size) == record.outputs.ratio
            starts = starts[fits]
            if starts.size == 0:
                return False, f"no residue fits cycles 0 to {index} (cycle {index}: ratio {record.outputs.ratio}, " \
                              f"tap {record.outputs.tap}, DTC {record.outputs.dtc_code})"
        return True, f"{len(records)} cycles fit from {starts.size} start residues, 0x{int(starts[0]):04x} the first"

    async def cold_start(self, channel_n, control=ENABLE, what="cold start"):
        """Enable on a channel and hold the start-up to the cold-start rules; returns the cycles to lock."""
        await self.channel(channel_n)
        await self.enable(control)
        start = self.analog.cycle
        taken = await self.until(self.locked, 4 * COLD_START_CYCLES)
        self.check(f"{what}: lock declared within 3 us ({COLD_START_CYCLES} cycles)",
                   taken is not None and taken <= COLD_START_CYCLES,
                   f"never in {4 * COLD_START_CYCLES} cycles" if taken is None else f"{taken} cycles, {taken * T_REF * 1e6:.2f} us")
        if taken is None:
            return None
        await self.cycles(max(0, COLD_START_CYCLES - taken) + 21)
        self.judge_lock(start, what)
        return taken

    def judge_lock(self, since, what):
        """Hand-over drift, lock declared after 64 clean cycles, helper pump off and lock error within 5 ps."""
        records = self.analog.records
        handovers = self.handovers(since)
        if not self.check(f"{what}: hand-over made", handovers, "" if handovers else "loop_en never rose"):
            return
        for index in handovers:
            drift = self.frequency_error(16, index)
            self.check(f"{what}: drift at the hand-over in cycle {index - since} inside the lock-in range (0.05 %)",
                       abs(drift) <= LOCK_IN_RANGE, f"{drift * 100:+.4f} %")
        rise = next((index for index in range(since + 1, len(records))
                     if records[index].outputs.locked and not records[index - 1].outputs.locked), None)
        if rise is not None:
            running = [index for index in range(since, rise) if records[index].outputs.loop_en]
            clean = 0
            for index in range(rise - 1, since, -1):
                if records[index].escape or not records[index].outputs.loop_en:
                    break
                clean += 1
            self.check(f"{what}: lock declared only after {LOCK_CYCLES} escape-free cycles of the sampling loop",
                       clean >= LOCK_CYCLES, f"{clean} clean cycles before lock, loop on for {len(running)}")
        after = records[rise:] if rise is not None else []
        self.check(f"{what}: helper pump off while the sampling loop runs",
                   not any(record.outputs.fll_en for record in records[since:] if record.outputs.loop_en))
        steady = [(records[index - 1].outputs.chop, records[index].outputs.chop) for index in range(since + 1, len(records))
                  if records[index - 1].outputs.loop_en and records[index].outputs.loop_en]
        self.check(f"{what}: chop toggles every cycle while the sampling loop runs",
                   steady and all(before != after for before, after in steady),
                   f"{sum(before == after for before, after in steady)} of {len(steady)} cycles without a toggle")
        error = self.lock_error(20)
        self.check(f"{what}: lock error over the last 20 cycles within 5 ps", error <= LOCK_ERROR_S, f"{error * 1e12:.2f} ps")
        self.check(f"{what}: no escape once locked", not any(record.escape for record in after),
                   f"{sum(record.escape for record in after)} escapes in {len(after)} cycles")


async def gain_trace(case, count):
    """G in use at every cycle for count cycles."""
    gains = []
    for _ in range(count):
        gains.append(await case.read(DTC_GAIN))
        await case.cycles(1)
    return np.array(gains)
