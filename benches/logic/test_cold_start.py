"""Cold starts of the model bench"""

import cocotb

from benches.logic.analog import T_REF
from benches.logic.harness import Case

# Cycles after enable, 4 us, so a start that takes longer than 3 us still shows
RUN_CYCLES = 1000


async def cold(dut, test, channel_n):
    case = Case(dut, test, f"cold start N = {channel_n:.6f}")
    await case.start()
    await case.channel(channel_n)
    await case.enable()
    start = case.analog.cycle
    await case.cycles(RUN_CYCLES)

    # Report the run's length when lock within 5 ps never holds, so the figure fails
    taken = case.held_lock(start)
    handovers = case.handovers(start)
    detail = f"hand-over in cycle {handovers[0] - start}" if handovers else "no hand-over"
    if taken is None:
        case.figure("coldstart_us", RUN_CYCLES * T_REF * 1e6, f"never locked within 5 ps in {RUN_CYCLES} cycles, {detail}")
    else:
        case.figure("coldstart_us", taken * T_REF * 1e6, f"{taken} cycles, {detail}, band {case.analog.records[-1].outputs.band}")
    case.figure("channel", channel_n)
    case.finish()


@cocotb.test()
async def cold_start_10_0625(dut):
    await cold(dut, "cold_start_10_0625", 10.0625)


@cocotb.test()
async def cold_start_19_1875(dut):
    await cold(dut, "cold_start_19_1875", 19.1875)


@cocotb.test()
async def cold_start_19_9375(dut):
    await cold(dut, "cold_start_19_9375", 19.9375)


@cocotb.test()
async def cold_start_dtc(dut):
    await cold(dut, "cold_start_dtc", 19.1875 + 2 ** -12)
