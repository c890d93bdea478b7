#!/usr/bin/env python3
"""Band and vctrl search of the pidtc bench for one corner and seed, run from the repository root.

Usage: pidtc_search.py CORNER SEED
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pidtc_env  # noqa: E402
from wachi import pidtc, spice  # noqa: E402


def main():
    corner, seed = sys.argv[1], int(sys.argv[2])
    folder = Path(f"/tmp/pidtc/search/{corner}_{seed}")
    settings = pidtc_env.settings(corner, folder)
    found, measured = pidtc.find_setting(settings, folder, (5.0e9, 2.5e9), seed, 0.02,
                                         log=lambda text: print("  " + text, flush=True))
    print(f"{corner} seed {seed}: {found}, {[round(value / 1e9, 4) for value in measured]} GHz, "
          f"{spice.cpu_seconds():.0f} s of CPU")


if __name__ == "__main__":
    main()
