"""Cases of the logic bench"""

import cocotb
import numpy as np

from benches.logic.analog import COMPARATOR_SIGMA, T_REF, TAPS, Injection, Tuning, load
from benches.logic.harness import (BAND, BAND_OVERRIDE, COLD_START_CYCLES, CTRL, DCC, DIV_SHIFT, DTC_GAIN, ENABLE, FCW_FRAC,
                                   FCW_INT, GAIN_OVERRIDE, LMS_EN, LMS_STEP, LOSS_COUNT, SPREAD_CTRL, SPREAD_DEPTH,
                                   SPREAD_RATE, STATUS, Case, gain_trace, value)
from wachi import model, nonlinearity

GAIN_RESET = model.GAIN_RESET


async def cold(dut, name, channel_n, test):
    case = Case(dut, test, name)
    await case.start()
    await case.cold_start(channel_n)
    status = await case.read(STATUS)
    case.check("STATUS shows locked and band_done", status & 0x3 == 0x3, f"STATUS 0x{status:04x}")
    case.check("no loss of lock counted", await case.read(LOSS_COUNT) == 0)
    case.finish()


@cocotb.test()
async def registers(dut):
    """Every register written and read back, with enable clear."""
    case = Case(dut, "registers", "registers")
    await case.start()
    expected_reset = {FCW_FRAC: 0x3000, FCW_INT: 19, CTRL: 0, DTC_GAIN: GAIN_RESET, STATUS: None, LOSS_COUNT: 0,
                      SPREAD_CTRL: 0, SPREAD_DEPTH: 82, SPREAD_RATE: 132, DIV_SHIFT: 0}
    for address, expected in expected_reset.items():
        if expected is not None:
            got = await case.read(address)
            case.check(f"reset value of register {address}", got == expected, f"read 0x{got:04x}, expected 0x{expected:04x}")

    # Read-write fields, unused bits read 0
    patterns = {FCW_FRAC: (0xffff, 0xa5a5, 0x0000), FCW_INT: (0x000a, 0xffd3, 0x0014),
                BAND: (0xffff, 0x0015), DTC_GAIN: (0xffff, 0x0021), LMS_STEP: (0xffff, 0x0005),
                SPREAD_DEPTH: (0xffff, 0x0052), SPREAD_RATE: (0xffff, 0x0084), DIV_SHIFT: (0xffff, 0x0013, 0x0000)}
    masks = {FCW_FRAC: 0xffff, FCW_INT: 0x1f, BAND: 0x3f, DTC_GAIN: 0x3f, LMS_STEP: 0x7, SPREAD_DEPTH: 0xff, SPREAD_RATE: 0x3ff,
             DIV_SHIFT: 0x1f}
    await case.write(CTRL, BAND_OVERRIDE | GAIN_OVERRIDE)
    for address, values in patterns.items():
        for data in values:
            await case.write(address, data)
            got = await case.read(address)
            case.check(f"register {address} reads back 0x{data:04x}", got == data & masks[address],
                       f"read 0x{got:04x}, expected 0x{data & masks[address]:04x}")
    await case.write(BAND, 0x2a)
    await case.cycles(2)
    case.check("band override drives the band output", value(dut.band) == 0x2a, f"band {value(dut.band)}")
    for data in (0xffff, 0x0000, 0x001f):
        await case.write(CTRL, data & 0x1e)
        got = await case.read(CTRL)
        case.check(f"CTRL reads back 0x{data & 0x1e:04x}", got == data & 0x1e, f"read 0x{got:04x}")

    # Read-only and unlisted addresses
    before = await case.read(STATUS)
    await case.write(STATUS, 0x0007)
    got = await case.read(STATUS)
    case.check("STATUS bits 0 to 2 ignore writes", got & 0x7 == before & 0x7, f"0x{before:04x} then 0x{got:04x}")
    case.check("STATUS reads 0 in unused bits", got & 0xf0e0 == 0, f"0x{got:04x}")
    await case.write(LOSS_COUNT, 0x00ff)
    case.check("LOSS_COUNT is read-only", await case.read(LOSS_COUNT) == 0)
    # Duty loop: enable in bit 8, the code and done read back
    got = await case.read(DCC)
    case.check("DCC reads the middle code, disabled", got == 0x0040, f"read 0x{got:04x}")
    await case.write(DCC, 0x00ff)
    got = await case.read(DCC)
    case.check("DCC ignores writes outside bit 8", got == 0x0040, f"read 0x{got:04x}")
    await case.write(DCC, 0x0100)
    got = await case.read(DCC)
    case.check("DCC enable reads back", got & 0x0380 == 0x0100, f"read 0x{got:04x}")
    await case.write(DCC, 0x0000)
    got = await case.read(DCC)
    case.check("DCC enable clears", got & 0x0300 == 0, f"read 0x{got:04x}")

    for address in sorted(set(range(10, 16)) - {SPREAD_CTRL, SPREAD_DEPTH, SPREAD_RATE}):
        await case.write(address, 0xffff)
        got = await case.read(address)
        case.check(f"unlisted address {address} reads 0", got == 0, f"read 0x{got:04x}")
    case.check("nothing runs with enable clear", not any(record.outputs.bias_en for record in case.analog.records))
    case.finish()


@cocotb.test()
async def cold_start_10_0625(dut):
    """Cold start at the bottom of the range."""
    await cold(dut, "cold start N = 10.0625", 10.0625, "cold_start_10_0625")


@cocotb.test()
async def cold_start_19_1875(dut):
    """Cold start on the working channel."""
    await cold(dut, "cold start N = 19.1875", 19.1875, "cold_start_19_1875")


@cocotb.test()
async def cold_start_19_9375(dut):
    """Cold start at the top of the range."""
    await cold(dut, "cold start N = 19.9375", 19.9375, "cold_start_19_9375")


@cocotb.test()
async def cold_start_dtc(dut):
    """Cold start on a channel that uses the DTC, then the calibration."""
    channel = 19.1875 + 2 ** -12
    case = Case(dut, "cold_start_dtc", "cold start N = 19.1875 + 2^-12")
    await case.start()
    await case.cold_start(channel)

    # Follow the codes over more than four sweeps of the fine bits, every tap boundary included
    start = case.analog.cycle
    await case.cycles(600)
    passed, detail = case.codes_follow_accumulator(case.analog.records[start:], GAIN_RESET)
    case.check("ratio, tap and DTC code follow the accumulator's equations at G 14", passed, detail)

    # Calibrate G and compare with where the model's DTC spans one interpolator step
    target = nonlinearity.span_gain(np.array(load()["dtc_delays_s"]), T_REF / (channel * TAPS))
    await case.write(CTRL, ENABLE | LMS_EN)
    gains = await gain_trace(case, 8000)
    case.check(f"G calibrates from {GAIN_RESET} to within 1 of where the model's DTC spans one interpolator step",
               target is not None and abs(int(gains[-1]) - target) <= 1,
               f"G {gains[-1]} after 8000 cycles against {target:.2f}" if target is not None else "the DTC never spans a step")
    case.check("lock kept while G calibrates", case.locked() and await case.read(LOSS_COUNT) == 0)
    case.finish()


@cocotb.test()
async def band_one_off(dut):
    """A band search that ends one band off, so Vctrl leaves its window during the FLL and the band steps (R5)."""
    parameters = load()
    band = 40
    window = (0.2, parameters["vdd"] - 0.2)

    # Narrow every band to 1.25 band steps over the window, the least overlap that the range allows
    tuning = Tuning(parameters)
    low, high = tuning.middle_frequency(band), tuning.middle_frequency(band + 1)
    shape = tuning.curve(band)
    span = 1.25 * (high / low - 1) / ((float(shape(window[1])) - float(shape(window[0]))) / low)
    case = Case(dut, "band_one_off", "band one off", span=span)
    tuning = case.analog.tuning
    reach = float(tuning.curve(band)(window[1]))

    # Place the channel 0.8 of a band step above the middle of band 40, beyond its reach
    target = low + 0.8 * (high - low)
    channel = round(target * T_REF * 2 ** 16) / 2 ** 16
    case.log(f"band {band} reaches {reach / 1e9:.4f} GHz at the top of the window, channel N = {channel:.6f} "
             f"({channel / T_REF / 1e9:.4f} GHz), band {band + 1} at {high / 1e9:.4f} GHz in the middle")
    await case.start()
    await case.cold_start(channel)
    searched = [record.outputs.band for record in case.analog.records if record.outputs.fll_en]
    case.check(f"the search ends in band {band}, which cannot reach the channel", searched and searched[0] == band,
               f"FLL started in band {searched[0] if searched else None}")
    case.check(f"locked in band {band + 1}, one step up", value(dut.band) == band + 1, f"band {value(dut.band)}")
    case.finish()


@cocotb.test()
async def handover_drift(dut):
    """A hand-over offered at 0.5 % drift must wait until the drift is inside the lock-in range (R10)."""
    channel = 19.1875
    injection = Injection(fll_scale=0.0)
    case = Case(dut, "handover_drift", "hand-over at 0.5 % drift", injection=injection)
    tuning = case.analog.tuning

    # Hold the helper pump off with the preset 0.5 % fast in the channel's band
    band = max(range(64), key=lambda code: code if tuning.middle_frequency(code) <= channel / T_REF else -1)
    case.analog.preset = tuning.vctrl_at(band, 1.005 * channel / T_REF)
    await case.start()
    await case.write(BAND, band)
    await case.channel(channel)
    await case.enable(ENABLE | BAND_OVERRIDE)
    start = case.analog.cycle
    await case.cycles(600)
    drifting = [record for record in case.analog.records[start:] if record.outputs.fll_en]
    drift = case.frequency_error(64)
    case.log(f"drift with the helper pump off: {drift * 100:+.3f} %")
    case.check("drift held near 0.5 % while the helper pump is off", 0.004 < drift < 0.006, f"{drift * 100:+.3f} %")
    case.check("no hand-over at 0.5 % drift", not any(record.outputs.loop_en for record in case.analog.records[start:]),
               f"loop_en in {sum(record.outputs.loop_en for record in case.analog.records[start:])} of "
               f"{len(case.analog.records) - start} cycles, FLL in {len(drifting)}")

    # Let the helper pump work, then require the hand-over and the lock
    injection.fll_scale = 1.0
    released = case.analog.cycle
    taken = await case.until(case.locked, 2 * COLD_START_CYCLES)
    case.check("lock within 3 us once the helper pump works", taken is not None and taken <= COLD_START_CYCLES,
               f"{taken} cycles")
    if taken is not None:
        await case.cycles(21)
        case.judge_lock(released, "after the drift")
    case.finish()


@cocotb.test()
async def long_run(dut):
    """A long run at N = 10 + 2^-12 with the narrowest escape window, without a false loss of lock (R11)."""
    channel = 10 + 2 ** -12
    case = Case(dut, "long_run", "long run N = 10 + 2^-12", injection=Injection(escape_window_s=0.7e-9))
    await case.start()
    await case.cold_start(channel)
    start = case.analog.cycle
    await case.cycles(5000)
    records = case.analog.records[start:]
    case.check("locked through 5000 cycles, more than one residue period (4096)",
               all(record.outputs.locked for record in records), f"unlocked in {sum(not r.outputs.locked for r in records)}")
    case.check("no loss of lock counted", await case.read(LOSS_COUNT) == 0)
    case.check("no escape in 5000 cycles", not any(record.escape for record in records),
               f"{sum(record.escape for record in records)} escapes")
    case.finish()


@cocotb.test()
async def offset_gain_held(dut):
    """A comparator offset of three sigma on N = 19.1875 for 10,000 cycles must leave G where it is (R2)."""
    offset = 3 * COMPARATOR_SIGMA
    case = Case(dut, "offset_gain_held", "offset on N = 19.1875", injection=Injection(comparator_offset=offset))
    case.log(f"comparator offset {offset * 1e3:.1f} mV, three sigma of a 1-fin pair")
    await case.start()
    await case.cold_start(19.1875, ENABLE | LMS_EN)
    gains = await gain_trace(case, 10000)
    case.check(f"G held at {GAIN_RESET} for 10,000 cycles", np.all(gains == GAIN_RESET),
               f"G from {gains.min()} to {gains.max()}")
    case.check("cal_fail clear", not value(dut.cal_fail))
    case.check("lock kept", case.locked() and await case.read(LOSS_COUNT) == 0)
    case.finish()


@cocotb.test()
async def channel_change(dut):
    """A channel change without reset that freezes x at 3/4 or 1/4, under a comparator offset (R12)."""
    offset = 3 * COMPARATOR_SIGMA
    case = Case(dut, "channel_change", "channel change without reset", injection=Injection(comparator_offset=offset))
    await case.start()
    await case.cold_start(19 + 0x3200 / 2 ** 16, ENABLE | LMS_EN)

    # Change to a channel without fine bits until x freezes away from 1/2
    for attempt in range(8):
        await case.channel(19.1875)
        await case.cycles(4)
        gain, code = await case.read(DTC_GAIN), value(dut.dtc_code)
        share = code / gain if gain else 0.0
        if 0.7 <= share <= 0.8 or 0.2 <= share <= 0.3:
            break
        await case.channel(19 + 0x3200 / 2 ** 16)
        await case.cycles(attempt + 1)
    case.log(f"x frozen near {share:.2f} (DTC code {code} at G {gain}) after {attempt + 1} changes")
    case.check("the change froze x at 3/4 or 1/4", 0.7 <= share <= 0.8 or 0.2 <= share <= 0.3, f"x {share:.2f}")
    gains = await gain_trace(case, 3000)
    case.check("G held for 3000 cycles on the frozen residue", np.all(gains == gains[0]), f"G from {gains.min()} to {gains.max()}")
    case.check("lock kept through the change", case.locked())
    drift = case.frequency_error(200)
    case.check("ring on the new channel", abs(drift) < 1e-4, f"{drift * 1e6:+.1f} ppm from N = 19.1875")

    case.finish()


@cocotb.test()
async def fraction_one(dut):
    """F = 1 from reset keeps x on one side for hundreds of cycles, so G must hold under an offset (R12)."""
    case = Case(dut, "fraction_one", "F = 1 from reset", injection=Injection(comparator_offset=3 * COMPARATOR_SIGMA))
    await case.start()
    await case.cold_start(19 + 2 ** -16, ENABLE | LMS_EN)
    gains = await gain_trace(case, 2000)
    case.check("G held while x stays on one side", np.all(gains == GAIN_RESET), f"G from {gains.min()} to {gains.max()}")
    case.finish()


@cocotb.test()
async def calibration_fails(dut):
    """A DTC too weak for any G: calibration must set cal_fail and keep the lock."""
    channel = 19 + 0x3300 / 2 ** 16
    case = Case(dut, "calibration_fails", "calibration that cannot succeed", injection=Injection(dtc_scale=0.2))
    case.log("DTC delays scaled to 0.2, so 63 codes cover less than one interpolator step")
    await case.start()
    await case.cold_start(channel)
    await case.write(CTRL, ENABLE | LMS_EN)
    taken = await case.until(lambda: bool(value(dut.cal_fail)), 20000)
    case.check("cal_fail set", taken is not None, f"after {taken} cycles" if taken is not None else "never in 20,000 cycles")
    status = await case.read(STATUS)
    case.check("STATUS shows cal_fail", status & 0x8, f"STATUS 0x{status:04x}")
    case.check("G at its top rail", await case.read(DTC_GAIN) == 63)
    await case.cycles(500)
    case.check("lock kept", case.locked() and await case.read(LOSS_COUNT) == 0)
    await case.write(STATUS, 0x8)
    case.log(f"STATUS after writing 1 to bit 3: 0x{await case.read(STATUS):04x}")
    case.finish()


@cocotb.test()
async def loss_recovered(dut):
    """Three escapes in 16 cycles keep the lock, four lose it, and the sequencer locks again."""
    injection = Injection()
    case = Case(dut, "loss_recovered", "loss of lock recovered", injection=injection)
    await case.start()
    await case.cold_start(19.1875)
    now = case.analog.cycle
    injection.forced_escapes = {now + 2, now + 7, now + 12}
    await case.cycles(40)
    case.check("three escapes in 16 cycles keep the lock", case.locked() and await case.read(LOSS_COUNT) == 0)
    now = case.analog.cycle
    injection.forced_escapes = {now + 2, now + 5, now + 9, now + 13}
    await case.cycles(20)
    records = case.analog.records[now:]
    case.check("four escapes in 16 cycles lose the lock", not all(record.outputs.locked for record in records))
    case.check("the loss is counted", await case.read(LOSS_COUNT) == 1, f"LOSS_COUNT {await case.read(LOSS_COUNT)}")

    # Hold the relock off with one escape every 40 cycles of the sampling loop
    injection.escape_every = 40
    await case.cycles(400)
    running = [record for record in case.analog.records[now + 20:] if record.outputs.loop_en]
    case.check("no lock declared with an escape every 40 cycles of the sampling loop",
               running and not any(record.outputs.locked for record in case.analog.records[now + 20:]),
               f"sampling loop on for {len(running)} cycles, locked in "
               f"{sum(record.outputs.locked for record in case.analog.records[now + 20:])}")
    injection.escape_every = 0
    taken = await case.until(case.locked, 2 * COLD_START_CYCLES)
    case.check("locked within 3 us once the escapes stop", taken is not None and taken <= COLD_START_CYCLES, f"{taken} cycles")
    if taken is not None:
        await case.cycles(21)
        case.judge_lock(now, "relock")
    await case.write(LOSS_COUNT, 0)
    case.check("a write clears LOSS_COUNT", await case.read(LOSS_COUNT) == 0)
    case.finish()


@cocotb.test()
async def fcw_refused(dut):
    """An FCW outside N = 10 to 20 is refused with the lock and the channel kept."""
    case = Case(dut, "fcw_refused", "out-of-range FCW")
    await case.start()
    await case.cold_start(19.1875)
    for n_int, fraction in ((21, 0), (9, 0x3000), (20, 1), (0, 0), (31, 0xffff)):
        await case.write(FCW_FRAC, fraction)
        await case.write(FCW_INT, n_int)
        await case.cycles(200)
        status = await case.read(STATUS)
        drift = case.frequency_error(200)
        case.check(f"N {n_int} with F 0x{fraction:04x} refused with fcw_error", status & 0x10, f"STATUS 0x{status:04x}")
        case.check(f"lock and channel kept after N {n_int}",
                   case.locked() and abs(drift) < 1e-4 and all(r.outputs.locked for r in case.analog.records[-200:]),
                   f"ring {drift * 1e6:+.3f} ppm from N = 19.1875")
        await case.write(STATUS, 0x10)
        case.check("writing 1 to bit 4 clears fcw_error", not await case.read(STATUS) & 0x10)
    case.check("no loss of lock counted", await case.read(LOSS_COUNT) == 0)
    case.finish()
