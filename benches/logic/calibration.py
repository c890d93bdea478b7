"""The logic's DTC gain calibration around the model, for the benches that judge the G it reaches"""

import json
import os
from pathlib import Path

from benches import logic_bench

MODULE = "benches.logic.test_calibration"


def held_gains(folder, parameters, channel, log=print):
    """Lowest, highest and mean G that pll_logic's calibration holds once settled on a channel, around the model of parameters.

    Raises RuntimeError when the case did not run to its end or a check of
    it failed, because its G codes then say nothing of the calibration.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "calibration_parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    os.environ["LOGIC_PARAMETERS"] = str(path)
    os.environ["CALIBRATION_CHANNEL"] = repr(float(channel))
    log(f"calibration in Icarus on N = {channel:.6f}, parameters in {path}")
    tests, rows = logic_bench.simulate(folder / "calibration", MODULE)

    own = [row for row in rows if row.get("test") == "calibration"]
    failed = [f"{row['check']} ({row['detail']})" for row in own if "check" in row and not row["passed"]]
    figures = {row["figure"]: row["value"] for row in own if "figure" in row}
    if "calibration" not in tests or not any(row.get("finished") for row in own):
        raise RuntimeError("the calibration case did not run to its end")
    if failed:
        raise RuntimeError("the calibration case failed: " + "; ".join(failed))
    missing = {"cal_gain_low", "cal_gain_high", "cal_gain_mean", "cal_cycles"} - set(figures)
    if missing:
        raise RuntimeError(f"the calibration case gave no {', '.join(sorted(missing))}")
    cycles = next(row for row in own if row.get("figure") == "cal_cycles")
    log(f"calibration ran {cycles['value']:.0f} cycles, {cycles['detail']}")
    return int(figures["cal_gain_low"]), int(figures["cal_gain_high"]), float(figures["cal_gain_mean"])
