"""Threshold mismatch, pump null and comparator offset"""

import re

import numpy as np

from wachi import measure

NODES = {"n": 4, "r": 2, "c": 2, "v": 2, "i": 2, "l": 2}


def _logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Subcircuit definitions as {name: (ports, element lines)}."""
    cells = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt in {current}")
            if any("params:" in word.lower() or "=" in word for word in words[2:]):
                raise ValueError(f"subcircuit {words[1]} has parameters, which flattening does not handle")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise ValueError(f"control line {words[0]} inside subcircuit {current}")
            cells[current][1].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    if not cells:
        raise ValueError("no subcircuit found")
    return cells


def flatten(cells, name, instance, nodes):
    """Element lines of one instance of a subcircuit, with every inner device and net renamed.

    Inner nets become INSTANCE.NET and devices keep their first letter, so that every
    instance of a cell carries devices of its own. Ground (0) is kept.
    """
    key = name.lower()
    if key not in cells:
        raise ValueError(f"subcircuit {name} is not defined")
    ports, body = cells[key]
    if len(nodes) != len(ports):
        raise ValueError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nodes))

    def net(node):
        node = node.lower()
        if node == "0":
            return "0"
        return mapping.get(node, f"{instance}.{node}")

    lines = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        label = f"{words[0][0]}{instance}.{words[0][1:]}"
        if kind == "x":
            inner = [word for word in words[1:] if "=" not in word]
            lines += flatten(cells, inner[-1], f"{instance}.{words[0][1:]}", [net(n) for n in inner[:-1]])
            continue
        if kind not in NODES:
            raise ValueError(f"element {words[0]} of {name} cannot be flattened")
        count = NODES[kind]
        if len(words) < count + 2:
            raise ValueError(f"element {words[0]} of {name} is short: {line}")
        lines.append(" ".join([label] + [net(n) for n in words[1:count + 1]] + words[count + 1:]))
    return lines


def apply_mismatch(lines, seed, sigma):
    """Add delvtrand to every device line, drawn from one seed with sigma/sqrt(nfin).

    Devices are drawn in the order of their sorted names, so a seed always gives a
    device the same offset whatever the order of the lines. Returns the lines and the
    offsets by device name.
    """
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    devices = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[0][0].lower() != "n":
            continue
        fins = re.search(r"\bnfin\s*=\s*([0-9.]+)", line, re.I)
        if fins is None:
            raise ValueError(f"device {words[0]} has no nfin")
        if "delvtrand" in line.lower():
            raise ValueError(f"device {words[0]} already carries delvtrand")
        if words[0].lower() in devices:
            raise ValueError(f"device {words[0]} appears twice")
        devices[words[0].lower()] = (index, float(fins.group(1)))
    if not devices:
        raise ValueError("no device to apply mismatch to")
    rng = np.random.default_rng(int(seed))
    offsets = {}
    out = list(lines)
    for name in sorted(devices):
        index, fins = devices[name]
        offsets[name] = float(rng.normal(0.0, sigma / np.sqrt(fins)))
        out[index] = f"{out[index]} delvtrand={offsets[name]:.6g}"
    return out, offsets


def zero_crossing(x, y):
    """The x where y crosses zero, interpolated between the two points that bracket it.

    x must rise; y must change sign exactly once over the points.
    """
    x, y = measure.paired(x, y, 2, "x and y")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise")
    sign = np.sign(y)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    zeros = np.flatnonzero(sign == 0)
    if changes.size + zeros.size != 1:
        raise ValueError(f"y changes sign {changes.size + zeros.size} times, expected once")
    if zeros.size:
        return float(x[zeros[0]])
    k = changes[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def null_and_gm(vhold, charge, pulse_width):
    """Null of the pump and its transconductance there.

    charge is the net charge that the pump delivers in one pulse at each hold voltage.
    The null is where it crosses zero; gm is the slope of a straight line through the
    two points on each side of the null, divided by the pulse width.
    """
    if not pulse_width > 0:
        raise ValueError("pulse width must be positive")
    vhold = np.asarray(vhold, dtype=float)
    charge = np.asarray(charge, dtype=float)
    null = zero_crossing(vhold, charge)
    k = int(np.searchsorted(vhold, null))
    low, high = max(k - 2, 0), min(k + 2, vhold.size)
    if high - low < 3:
        raise ValueError("too few points around the null for a slope")
    slope = np.polyfit(vhold[low:high], charge[low:high], 1)[0]
    return null, slope / pulse_width


def chopped_null(held_a, charge_a, held_b, charge_b, pulse_width):
    """Null and gm of a chopped pump as the loop sees them, and the null of each chop state.

    held_x and charge_x are the hold voltages and the charge per pulse in one chop
    state. A straight line is fitted to each state. The loop integrates the two
    states in turn, so its null is where the sum of the two lines is zero, and its
    gm is their mean slope over the pulse width. That null must lie within the hold
    voltages of both states.
    """
    if not pulse_width > 0:
        raise ValueError("pulse width must be positive")
    lines = []
    for held, charge in ((held_a, charge_a), (held_b, charge_b)):
        held, charge = measure.paired(held, charge, 3, "each chop state's hold voltages and charges")
        if np.any(np.diff(held) <= 0):
            raise ValueError("hold voltages must rise")
        slope, intercept = np.polyfit(held, charge, 1)
        if slope == 0 or np.any(np.sign(np.diff(charge)) != np.sign(slope)):
            raise ValueError("the charge of a chop state does not change monotonically with the hold voltage")
        lines.append((slope, intercept, held))
    (slope_a, intercept_a, held_a), (slope_b, intercept_b, held_b) = lines
    if np.sign(slope_a) != np.sign(slope_b):
        raise ValueError("the two chop states have gm of opposite sign")
    null = -(intercept_a + intercept_b) / (slope_a + slope_b)
    low = max(held_a[0], held_b[0])
    high = min(held_a[-1], held_b[-1])
    if not low <= null <= high:
        raise ValueError(f"the chopped null {null:.4g} V lies outside the hold voltages {low:.4g} to {high:.4g} V")
    gm = (slope_a + slope_b) / 2 / pulse_width
    return float(null), float(gm), float(-intercept_a / slope_a), float(-intercept_b / slope_b)


def comparator_threshold(levels, decisions, slips=0):
    """Input level at which a comparator's decisions turn from 0 to 1.

    levels are the differential inputs, rising; decisions are 0 or 1. The threshold
    is midway between the two levels where a single turn from 0 to 1 disagrees with
    the fewest decisions (the mean of such places if several tie). Up to slips decisions may disagree, for a comparator whose
    decisions near its threshold depend on its history; more, or no turn, raises.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("need two or more levels with one decision each")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must be finite and rising")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    decisions = decisions.astype(int)
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum(1 - decisions[::-1])[::-1], [0]))
    disagree = ones_below + zeros_above
    zeros_below = np.arange(levels.size + 1) - ones_below
    ones_above = (levels.size - np.arange(levels.size + 1)) - zeros_above
    disagree[(zeros_below == 0) | (ones_above == 0)] = levels.size + 1
    best = int(disagree.min())
    if best > slips:
        raise ValueError(f"decisions do not turn once from 0 to 1 ({best} disagree at best)")
    turns = np.flatnonzero(disagree == best)
    return float(np.mean(0.5 * (levels[turns - 1] + levels[turns])))


def applied_level(applied, measured, target):
    """Applied level at which the measured input reaches target, interpolated.

    A comparator's input is measured on its own nodes, which the sampler's charge
    injection and the comparator's start move away from the level applied at the
    source. measured must rise with applied, and target must lie within it.
    """
    applied, measured = measure.paired(applied, measured, 2, "applied and measured levels")
    order = np.argsort(applied)
    applied, measured = applied[order], measured[order]
    if np.any(np.diff(applied) <= 0) or np.any(np.diff(measured) <= 0):
        raise ValueError("measured levels must rise with distinct applied levels")
    if not np.isfinite(target) or not measured[0] <= target <= measured[-1]:
        raise ValueError(f"target {target:.4g} lies outside the measured levels {measured[0]:.4g} to {measured[-1]:.4g}")
    return float(np.interp(target, measured, applied))


def chopped_offset(offset_plain, offset_chopped):
    """Offset that is left when the two chop states are averaged."""
    values = np.array([offset_plain, offset_chopped], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("offset is not finite")
    return float(values.mean())


def gain_signature(period, slope, share=0.1, steps=32):
    """Held-voltage signature of a DTC gain error of share over one tap step of period/steps."""
    if not (period > 0 and slope > 0 and share > 0 and steps > 0):
        raise ValueError("period, slope, share and steps must be positive")
    return share * period / steps * slope
