"""Unknown outputs in the log of the logic's reset test"""

import re

# Output ports of pll_logic and their widths, bus_rdata apart
PORTS = {
    "ratio": 5, "quad": 2, "pi_code": 3, "dtc_code": 6, "div_rst": 1, "chop": 1, "band": 6,
    "bias_en": 1, "preset_en": 1, "fll_en": 1, "fll_bypass": 1, "loop_en": 1, "locked": 1, "cal_fail": 1,
    "dcc_code": 7, "duty_chop": 1, "state": 4,
}
ADDRESSES = 16
READ_WIDTH = 16
DONE = "reset test done"

LINE = re.compile(r"^(output|read) (\S+) (\d+) ([01xzXZ]+)$")


def count_unknown(text):
    """Count the X and Z bits of every output and of bus_rdata at every address.

    Returns (unknown bits, bits read). Raises ValueError when a port or an
    address is missing, repeated or of the wrong width, when a line that
    looks like a result does not parse, or when the test did not finish.
    """
    seen = {}
    finished = False
    for raw in text.splitlines():
        line = raw.strip()
        if line == DONE:
            finished = True
            continue
        if not line.startswith(("output", "read")):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unreadable result line: {line!r}")
        kind, name, width, bits = match.groups()
        if kind == "output":
            if name not in PORTS:
                raise ValueError(f"unknown output port {name}")
            expected = PORTS[name]
        else:
            if not name.isdigit() or int(name) >= ADDRESSES:
                raise ValueError(f"address {name} lies outside 0 to {ADDRESSES - 1}")
            expected = READ_WIDTH
        if int(width) != expected or len(bits) != expected:
            raise ValueError(f"{kind} {name}: {len(bits)} bits, expected {expected}")
        key = (kind, name if kind == "output" else int(name))
        if key in seen:
            raise ValueError(f"{kind} {name} appears twice")
        seen[key] = bits

    if not finished:
        raise ValueError("the reset test did not finish")
    missing = [name for name in PORTS if ("output", name) not in seen]
    missing += [f"read {address}" for address in range(ADDRESSES) if ("read", address) not in seen]
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")

    unknown = sum(bits.lower().count("x") + bits.lower().count("z") for bits in seen.values())
    total = sum(len(bits) for bits in seen.values())
    return unknown, total
