"""Down-spread around the model"""

import cocotb
import numpy as np

from benches.logic.analog import T_REF
from benches.logic.harness import (FCW_FRAC, FCW_INT, LOSS_COUNT, SPREAD_CTRL, SPREAD_DEPTH, SPREAD_RATE, STATUS, Case,
                                   value)
from wachi import spread

# Register settings at reset and what they mean
DEPTH_CODE = 82
RATE_CODE = 132
DEPTH = DEPTH_CODE / 2 ** 14
RATE_HZ = RATE_CODE / T_REF / 2 ** 20
PERIOD_CYCLES = 2 ** 20 / RATE_CODE

# Share of each setting that the measurement may miss it by
TOLERANCE = 0.10

# Three periods, so that two whole ones lie between falls through the middle
SPREAD_CYCLES = 24000


@cocotb.test()
async def spread_19_1875(dut):
    """Down-spread at the reset settings, enabled after lock on N = 19.1875."""
    channel = 19.1875
    case = Case(dut, "spread_19_1875", "down-spread on N = 19.1875")
    case.log(f"setting: depth {DEPTH * 100:.4f} % at {RATE_HZ / 1e3:.3f} kHz ({PERIOD_CYCLES:.1f} cycles a period)")
    await case.start()
    if await case.cold_start(channel) is None:
        case.finish()
        return

    # Reset settings, spread off
    settings = [await case.read(address) for address in (SPREAD_CTRL, SPREAD_DEPTH, SPREAD_RATE)]
    case.check("spread off at 0.50 % and 31.5 kHz after reset", settings == [0, DEPTH_CODE, RATE_CODE],
               f"SPREAD_CTRL, SPREAD_DEPTH, SPREAD_RATE read {settings}")

    # Enable the spread and run three periods
    await case.write(SPREAD_CTRL, 1)
    start = case.analog.cycle
    await case.cycles(1)
    active = await case.read(SPREAD_CTRL)
    case.check("SPREAD_CTRL shows the triangle running", active == 3, f"read 0x{active:04x}")
    await case.cycles(SPREAD_CYCLES)
    records = case.analog.records[start:]

    # Measure the spread from the ring's phase at each reference edge
    centre = channel / T_REF
    times = np.array([record.time for record in records])
    phases = np.array([record.phase for record in records])
    try:
        result = spread.measure(times, phases)
    except ValueError as error:
        case.check("spread measured over two whole periods", False, str(error))
        result = None
    if result is not None:
        error = result.depth / DEPTH - 1
        peak = result.peak_hz / centre - 1
        below = 1 - result.mean_hz / centre
        case.log(f"measured over {result.periods} periods: peak {result.peak_hz / 1e9:.6f} GHz, trough "
                 f"{result.trough_hz / 1e9:.6f} GHz, mean {result.mean_hz / 1e9:.6f} GHz, channel {centre / 1e9:.6f} GHz")
        case.figure("spread_depth_pct", 100 * result.depth)
        case.figure("spread_error_pct", 100 * error)
        case.figure("spread_rate_khz", result.rate_hz / 1e3)
        case.figure("spread_peak_ppm", 1e6 * peak)
        case.figure("spread_mean_below_pct", 100 * below)
        case.check(f"depth within 10 % of {DEPTH * 100:.4f} %", abs(error) <= TOLERANCE,
                   f"{result.depth * 100:.4f} %, {error * 100:+.2f} %")
        case.check(f"rate within 10 % of {RATE_HZ / 1e3:.3f} kHz", abs(result.rate_hz / RATE_HZ - 1) <= TOLERANCE,
                   f"{result.rate_hz / 1e3:.3f} kHz")
        case.check("peak at the channel, within 10 % of the depth", abs(peak) <= TOLERANCE * DEPTH,
                   f"{peak * 1e6:+.1f} ppm")
        case.check("mean below the channel by half the depth, within 10 %", abs(below / (DEPTH / 2) - 1) <= TOLERANCE,
                   f"{below * 100:.4f} % below")

    # Lock and ratio while spreading
    escapes = sum(record.escape for record in records)
    unlocked = sum(not record.outputs.locked for record in records)
    losses = await case.read(LOSS_COUNT)
    case.figure("spread_losses", losses)
    case.check("lock held through the spread", losses == 0 and unlocked == 0 and escapes == 0,
               f"LOSS_COUNT {losses}, unlocked in {unlocked} cycles, {escapes} escapes")
    ratios = {record.outputs.ratio for record in records}
    case.check("ratio between 10 and 20", min(ratios) >= 10 and max(ratios) <= 20, f"ratios {sorted(ratios)}")
    errors = np.array([record.error for record in records]) * 1e12
    held = np.array([record.error for record in case.analog.records[start - 100:start]]) * 1e12
    case.log(f"sampled error {held.mean():+.2f} ps on average before the spread, {errors.mean():+.2f} ps while "
             f"spreading ({errors.min():+.2f} to {errors.max():+.2f} ps)")

    # Refuse channel words outside N = 10 to 20 while spreading
    for n_int, fraction in ((21, 0), (9, 0xf000)):
        await case.write(FCW_FRAC, fraction)
        await case.write(FCW_INT, n_int)
        status = await case.read(STATUS)
        word = (value(dut.registers.n_int), value(dut.registers.frac))
        case.check(f"N {n_int} with F 0x{fraction:04x} refused while spreading", status & 0x10 and word == (19, 0x3000),
                   f"STATUS 0x{status:04x}, word in use N {word[0]} F 0x{word[1]:04x}")
        await case.write(STATUS, 0x10)

    # Clear the enable and let the period end at the channel
    await case.write(SPREAD_CTRL, 0)
    taken = await case.until(lambda: not value(dut.spread_active), int(PERIOD_CYCLES) + 10)
    case.check("the triangle stops within one period", taken is not None, f"after {taken} cycles")
    await case.cycles(200)
    drift = case.frequency_error(200)
    case.check("ring back on the channel", abs(drift) < 1e-4, f"{drift * 1e6:+.1f} ppm from N = 19.1875")
    tail = case.analog.records[start:]
    case.check("lock kept until the end", case.locked() and await case.read(LOSS_COUNT) == 0
               and all(record.outputs.locked for record in tail), f"LOSS_COUNT {await case.read(LOSS_COUNT)}")
    case.finish()
