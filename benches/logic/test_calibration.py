"""DTC gain calibration around the model"""

import os

import cocotb
import numpy as np

from benches.logic.harness import COLD_START_CYCLES, CTRL, ENABLE, LMS_EN, LOSS_COUNT, STATUS, Case, gain_trace

CHANNEL = float(os.environ.get("CALIBRATION_CHANNEL", 19.1875 + 2 ** -12))

# Calibration is read in blocks, and G is taken as settled once its mean over
# the last KEPT cycles is within SETTLED codes of its mean over the KEPT
# before. On a channel 2^-12 off a multiple of T/16 the fine residue wraps
# once in 128 cycles, which gives one pair, and KEPT is one period of the
# residue, in which the wraps fall once on every tap.
BLOCK = 2048
KEPT = 4096
SETTLED = 0.5
LIMIT = 32768


@cocotb.test()
async def calibration(dut):
    case = Case(dut, "calibration", f"calibration on N = {CHANNEL:.6f}")
    await case.start()

    # Lock with G at its reset code
    await case.channel(CHANNEL)
    await case.enable()
    taken = await case.until(case.locked, 4 * COLD_START_CYCLES)
    if not case.check("lock declared with LMS off", taken is not None,
                      f"{taken} cycles" if taken is not None else f"never in {4 * COLD_START_CYCLES} cycles"):
        case.finish()

    # Calibrate until G settles and keep the G codes of the last period
    await case.write(CTRL, ENABLE | LMS_EN)
    gains = np.array([], dtype=int)
    settled = False
    while not settled and gains.size < LIMIT:
        gains = np.append(gains, await gain_trace(case, BLOCK))
        settled = gains.size >= 2 * KEPT and abs(gains[-KEPT:].mean() - gains[-2 * KEPT:-KEPT].mean()) < SETTLED
    case.log(f"G {'settled' if settled else 'still moving'} after {gains.size} cycles: mean {gains[-KEPT:].mean():.2f} "
             f"over the last {KEPT} cycles, {gains[-2 * KEPT:-KEPT].mean():.2f} before")
    kept = gains[-KEPT:]
    codes, counts = np.unique(kept, return_counts=True)
    case.log(f"G codes held over the last {KEPT} cycles: " + ", ".join(f"{code} ({count})" for code, count in zip(codes, counts)))
    case.figure("cal_gain_mean", kept.mean())
    case.figure("cal_gain_low", kept.min())
    case.figure("cal_gain_high", kept.max())
    case.figure("cal_cycles", gains.size, "settled" if settled else f"still moving after {LIMIT} cycles")
    case.figure("channel", CHANNEL)

    status = await case.read(STATUS)
    case.check("STATUS shows cal_done and no cal_fail", status & 0xc == 0x4, f"STATUS 0x{status:04x}")
    case.check("lock kept while G calibrates", case.locked() and await case.read(LOSS_COUNT) == 0)
    case.finish()
