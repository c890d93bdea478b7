"""Block runs that fit the loop model"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wachi import measure, spice
from wachi.startup import RING_LEVELS, open_plate

F_REF = 250e6
T_REF = 1 / F_REF
BANDS = 64
PHY_LOAD = "100f"


@dataclass
class Settings:
    header: str
    netlist: str
    folder: Path
    vdd: float
    corner: str
    temp: float
    rscale: float = 1.0
    cscale: float = 1.0
    wire: float = 0.15e-15
    runs: list = field(default_factory=list)
    steps: dict = field(default_factory=dict)

    def __getitem__(self, key):
        """Dict-style access, as the other measurement modules read their settings."""
        return getattr(self, key)

    def get(self, key, default=None):
        return getattr(self, key, default)

    @property
    def window(self):
        """The usable vctrl window."""
        return 0.2, self.vdd - 0.2


def settings_from_environment(folder=None):
    """Corner settings from the sign-off tool; header and netlist are required."""
    base = spice.environment()
    if not base["header"] or not base["netlist"]:
        raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for name in ("header", "netlist"):
        if not Path(base[name]).is_file():
            raise spice.SimulationError(f"{base[name]} does not exist")
    settings = Settings(
        header=base["header"], netlist=base["netlist"], folder=Path(folder or base["folder"]),
        vdd=base["vdd"], corner=base["corner"], temp=base["temp"],
        rscale=float(os.environ.get("SIGNOFF_RSCALE", "1")),
        cscale=float(os.environ.get("SIGNOFF_CSCALE", "1")),
        wire=float(os.environ.get("SIGNOFF_WIRE", "0.15e-15")))
    settings.folder.mkdir(parents=True, exist_ok=True)
    return settings


def as_settings(settings, folder=None):
    """Settings from a Settings, from the dict of spice.environment(), or from the environment when None."""
    if isinstance(settings, Settings):
        if folder is not None and Path(folder) != settings.folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            settings.folder = Path(folder)
        return settings
    if settings is None:
        return settings_from_environment(folder)
    converted = Settings(header=settings["header"], netlist=settings["netlist"], folder=Path(folder or settings["folder"]),
                         vdd=float(settings["vdd"]), corner=settings["corner"], temp=float(settings["temp"]),
                         rscale=float(os.environ.get("SIGNOFF_RSCALE", "1")),
                         cscale=float(os.environ.get("SIGNOFF_CSCALE", "1")),
                         wire=float(os.environ.get("SIGNOFF_WIRE", "0.15e-15")))
    converted.folder.mkdir(parents=True, exist_ok=True)
    return converted


def progress(text):
    print(f"[model] {text}", flush=True)


# Netlist reading

def _logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def subckt(path, name):
    """Ports and body lines of the first definition of a subcircuit."""
    lines = _logical_lines(path)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise spice.SimulationError(f"subcircuit {name} has no .ends in {path}")
    raise spice.SimulationError(f"subcircuit {name} is not in {path}")


def instances(path, parent):
    """(name, nets, cell) of every subcircuit instance inside parent."""
    _, body = subckt(path, parent)
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            found.append((words[0], words[1:-1], words[-1]))
    return found


def instance_of(path, parent, cell):
    """Name of the one instance of cell inside parent."""
    names = [name for name, _, kind in instances(path, parent) if kind.lower() == cell.lower()]
    if len(names) != 1:
        raise spice.SimulationError(f"{parent} holds {len(names)} instances of {cell}, expected one")
    return names[0]


def element_value(path, cell, element):
    """Value of a resistor or capacitor in a cell, without its corner scale (e.g. {29p*cscale} gives 29e-12)."""
    _, body = subckt(path, cell)
    for line in body:
        words = line.split()
        if words[0].lower() == element.lower():
            text = words[3].strip("{}'").lower()
            text = re.sub(r"\*\s*(rscale|cscale)", "", text)
            return spice_number(text)
    raise spice.SimulationError(f"{element} is not in {cell}")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise spice.SimulationError(f"cannot read the number '{text}'")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


# Deck pieces

def deck_head(settings, title):
    return [f"* {title}", f'.include "{settings.header}"', f'.include "{settings.netlist}"', "", "Vdd vdd 0 {vdd}"]


def level(settings, bit):
    return settings.vdd if bit else 0.0


def tied(settings, net, value, name=None):
    """A static logic level through 1 kOhm."""
    name = name or net
    return [f"Vtie_{name} tie_{name} 0 {value:.6g}", f"Rtie_{name} tie_{name} {net} 1k"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def code_level(settings, port, codes):
    """Level of a code port such as band3 or ratio0, or None for a port that is not a code."""
    found = re.fullmatch(r"([a-z_]+?)(\d+)", port.lower())
    if not found or found.group(1) not in codes:
        return None
    return level(settings, (codes[found.group(1)] >> int(found.group(2))) & 1)


def run_deck(settings, lines, name):
    text = "\n".join(lines) + "\n"
    started = spice.cpu_seconds()
    try:
        return spice.run(text, settings.folder, name)
    finally:
        settings.runs.append((name, spice.cpu_seconds() - started))


def run_stepped(settings, build, steps, name, memory=None):
    """Run the deck that build(step) makes, at the next maximum step when ngspice stalls on a step too small.

    ASAP7 decks stall now and then at one maximum step and run at another, so
    each deck gets a short list of steps to try. Any other failure raises.
    Decks of one kind share a memory dict, and a deck starts at the step
    where the last one of its kind ran, so that the points of one fit share
    their step and a stall is not met again on every point.
    """
    memory = {} if memory is None else memory
    for index in range(memory.get("first", 0), len(steps)):
        step = steps[index]
        lines, stop = build(step)
        try:
            run_deck(settings, lines, name)
            memory["first"] = index
            return stop
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(steps) - 1:
                raise
            progress(f"{name}: time step too small at a maximum step of {step * 1e12:.1f} ps; run again at {steps[index + 1] * 1e12:.1f} ps")


# Ring with its top-level loads

def ring_start(settings, ring_path):
    """Initial levels that start the ring at once, where the ring cell has the nets they name."""
    _, body = subckt(settings.netlist, "ring")
    nets = {word.lower() for line in body for word in line.split()[1:] if "=" not in word}
    return {f"{ring_path}.{node}": high * settings.vdd for node, high in RING_LEVELS.items() if node in nets}


def plate_start(settings, cell, path, band, levels):
    """Start level of every band plate under cell: vdd behind a closed switch, else where the open plate settles.

    levels gives the start level of the nets that the plates hang on; a net
    without one (an interpolator ramp) starts at 0 V.
    """
    start = {}
    for plate, node in bank_plates(settings, cell, path).items():
        closed = not band >> int(plate[-1]) & 1
        start[plate] = settings.vdd if closed else open_plate(settings.vdd, levels.get(node, 0.0))
    return start


def bank_plates(settings, cell, path, nets=None):
    """{plate of every switched bank under cell: the net its capacitor hangs on}, both by their full path.

    A bank is an instance of a subcircuit named *_bank, whose plates are its
    nets s0, s1 and so on, and whose port node is the net its capacitors
    hang on. nets maps the ports of cell to full net paths; its other nets
    are path's own.
    """
    nets = nets or {}
    found = {}
    for name, inner_nets, kind in instances(settings.netlist, cell):
        # Kit cells such as the PFD's flip-flops are not in the netlist and hold no bank
        try:
            inner_ports, inner_body = subckt(settings.netlist, kind)
        except spice.SimulationError:
            continue
        mapping = {port.lower(): nets.get(net.lower(), f"{path}.{net.lower()}") for port, net in zip(inner_ports, inner_nets)}
        inner_path = f"{path}.{name.lower()}"
        if kind.lower().endswith("_bank"):
            plates = {word.lower() for line in inner_body for word in line.split()[1:3] if re.fullmatch(r"s\d", word.lower())}
            found |= {f"{inner_path}.{plate}": mapping["node"] for plate in sorted(plates)}
        else:
            found |= bank_plates(settings, kind, inner_path, mapping)
    return found


def ring_load_cell(settings):
    """The ring and its loads as the top level wires them, as a cell with the top level's ports.

    Kept are the ring, every element on a ring phase, and every element on an
    internal net of those (the interpolator behind the mux, the balance
    loads). Nets that are ports of the top level are driven by the testbench,
    and nothing beyond the second level is kept.
    """
    ports, body = subckt(settings.netlist, "pll")
    port_set = {port.lower() for port in ports}
    ring = instance_of(settings.netlist, "pll", "ring").lower()
    elements = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        nets = words[1:-1] if words[0][0].lower() == "x" else words[1:3] if words[0][0].lower() in "rc" else words[1:5]
        elements.append((words[0].lower(), [net.lower() for net in nets], line))
    phases = {net for name, nets, _ in elements if name == ring for net in nets if re.fullmatch(r"p\d", net)}
    if not phases:
        raise spice.SimulationError("the top level's ring drives no phase net p0..p7")
    supplies = {"vdd", "vss", "0"}
    first = {name for name, nets, _ in elements if name != ring and phases & set(nets)}
    reached = {net for name, nets, _ in elements if name in first for net in nets} - supplies - port_set - phases
    second = {name for name, nets, _ in elements if name != ring and name not in first and reached & set(nets)}
    kept = [line for name, _, line in elements if name in first | second | {ring}]
    for line in kept:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x" and len(subckt(settings.netlist, words[-1])[0]) != len(words) - 2:
            raise spice.SimulationError(f"{words[0]} has {len(words) - 2} nets for the ports of {words[-1]}")
    return ["", f".subckt ring_loads {' '.join(ports)}", *kept, ".ends ring_loads"], sorted(first | second)


def pll_ring_deck(settings, band, vctrl, n_int, stop, step, name):
    """The ring with the top level's loads, vctrl held through the filter's preset."""
    ports, _ = subckt(settings.netlist, "pll")
    codes = {"band": band, "ratio": n_int, "quad": 0, "pi": 0, "dtc": 0}
    statics = {"en": 1, "fll_en": 0, "fll_bypass": 0, "preset": 1, "div_rst": 0, "ref": 0, "acquire": 0, "chop": 0}
    outputs = {"sign", "escape", "low", "high", "div", "clk_out"}
    cell, _ = ring_load_cell(settings)
    lines = deck_head(settings, f"{name}: ring under its top-level loads") + cell + [""]
    nets = []
    for port in ports:
        lower = port.lower()
        if lower == "vdd":
            nets.append("vdd")
        elif lower == "vss":
            nets.append("0")
        elif lower == "vctrl":
            lines += [f"Vset_vctrl set_vctrl 0 {vctrl:.6g}", "Rset_vctrl set_vctrl vctrl 10k", "Cset_vctrl vctrl 0 1p"]
            nets.append("vctrl")
        elif lower in outputs:
            nets.append(lower)
        elif lower in statics:
            lines += tied(settings, lower, level(settings, statics[lower]))
            nets.append(lower)
        elif (value := code_level(settings, lower, codes)) is not None:
            lines += tied(settings, lower, value)
            nets.append(lower)
        else:
            # Unknown ports get a weak tie, so an output is barely loaded
            lines.append(f"R{lower}_weak {lower} 0 1meg")
            nets.append(lower)
    ring = instance_of(settings.netlist, "pll", "ring").lower()
    start = ring_start(settings, f"xpll.{ring}")
    start |= plate_start(settings, "ring", f"xpll.{ring}", band, start)
    start["vctrl"] = vctrl
    lines += [f"Xpll {' '.join(nets)} ring_loads", f"Cload clk_out 0 {PHY_LOAD}",
              ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()),
              ".options method=trap klu bypass=1",
              ".control", "set wr_singlescale",
              f"tran 1e-12 {stop:.6g} 0 {step:.3g} uic",
              f"wrdata {name}.txt v(xpll.p0) v(vctrl)",
              "quit", ".endc", ".end"]
    return lines


def ring_frequency(settings, band, vctrl, n_int, expected_hz=4e9):
    """Ring frequency with its top-level loads at one band and vctrl (schematic).

    The first two edges are skipped, because the first period after the start
    is a few percent short, and five periods are measured after them. A ring
    slower than expected is run again for twice as long.
    """
    name = f"ring_b{band}_v{vctrl * 1e3:.1f}".replace(".", "p")
    stop = round(0.1e-9 + 7.5 / expected_hz, 12)
    for _ in range(2):
        # Points of one band share their step, and a stall in another band leaves them at 2 ps
        run_stepped(settings, lambda step: (pll_ring_deck(settings, band, vctrl, n_int, stop, step, name), stop),
                    [2e-12, 1.5e-12, 1e-12], name, settings.steps.setdefault(("ring", band), {}))
        wave = spice.read_columns(settings.folder / f"{name}.txt", ["p0", "vctrl"], stop)
        edges = measure.edge_times(wave["time"], wave["p0"], settings.vdd / 2)[2:]
        if edges.size >= 4:
            break
        stop = round(2 * stop, 12)
    else:
        raise spice.SimulationError(f"{name}: only {edges.size} ring edges after the first two")
    # Judge vctrl over the measured edges only, as the start kicks it through the control devices
    measured = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    drift = np.ptp(wave["vctrl"][measured])
    if drift > 2e-3:
        raise spice.SimulationError(f"{name}: vctrl moved by {drift * 1e3:.1f} mV while held")
    return (edges.size - 1) / (edges[-1] - edges[0])


RING_MERGE = 0.015


@dataclass
class RingFit:
    """Tuning of one band through its measured points.

    Points closer than RING_MERGE in vctrl are averaged first, because the
    secant steps end close to the target and a slope taken between two such
    points would be mostly measurement error.
    """
    band: int
    vctrl: np.ndarray
    frequency: np.ndarray
    target_hz: float

    def __post_init__(self):
        from scipy.interpolate import PchipInterpolator
        self.vctrl, self.frequency = _curve(self.vctrl, self.frequency, RING_MERGE)
        if self.vctrl.size < 2:
            raise ValueError("need two or more distinct vctrl points to fit a band")
        self.curve = PchipInterpolator(self.vctrl, self.frequency, extrapolate=True)

    def f(self, vctrl):
        return self.curve(vctrl)

    @property
    def lock_vctrl(self):
        from scipy.optimize import brentq
        low, high = self.vctrl[0] - 0.05, self.vctrl[-1] + 0.05
        return float(brentq(lambda v: float(self.curve(v)) - self.target_hz, low, high))

    @property
    def gain(self):
        """K' at the lock point (1/V)."""
        return float(self.curve.derivative()(self.lock_vctrl) / self.target_hz)


class RingTable:
    """Ring runs at one corner, kept so that channels share their points."""

    def __init__(self, settings):
        self.settings = settings
        self.points = {}

    def frequency(self, band, vctrl, n_int, expected_hz=4e9):
        key = (band, round(vctrl, 5))
        if key not in self.points:
            self.points[key] = ring_frequency(self.settings, band, vctrl, n_int, expected_hz)
            progress(f"ring band {band} at {vctrl:.4f} V: {self.points[key] / 1e9:.5f} GHz")
        return self.points[key]

    def band_at_middle(self, target_hz, n_int, anchors=(16, BANDS - 1)):
        """Highest band whose mid-window frequency is at or below the target, as the band search lands.

        The first guess takes the period as linear in the band code between two
        anchor bands, and the search then walks one band at a time.
        """
        middle = round(self.settings.vdd / 2, 5)
        low, high = anchors
        f_low = self.frequency(low, middle, n_int, 1.3e9)
        f_high = self.frequency(high, middle, n_int, 6e9)
        share = (1 / target_hz - 1 / f_low) / (1 / f_high - 1 / f_low)
        band = int(np.clip(np.floor(low + share * (high - low)), 0, BANDS - 2))
        for _ in range(BANDS):
            below = self.frequency(band, middle, n_int, target_hz) <= target_hz
            above = self.frequency(band + 1, middle, n_int, target_hz) > target_hz
            if below and above:
                return band

            # The search ends at an end band when the target lies beyond it
            if not below and band == 0:
                return 0
            if not above and band == BANDS - 2:
                return BANDS - 1
            if below == above:
                break
            band += 1 if below else -1
        raise spice.SimulationError(f"no band brackets {target_hz / 1e9:.4f} GHz at mid-window (stopped at band {band})")

    def fit(self, target_hz, n_int, gain_guess=0.6):
        """Band at mid-window, then vctrl by secant steps inside the band, and K' from the points nearest the target.

        When the band cannot reach the target inside the vctrl window, the
        fit moves one band towards it, as the sequencer does when vctrl leaves
        its window during the FLL.
        """
        band = self.band_at_middle(target_hz, n_int)
        try:
            return self.fit_band(band, target_hz, n_int, gain_guess)
        except BandMiss as miss:
            progress(f"{miss}; one band step to band {band + miss.direction}, as the sequencer does")
            return self.fit_band(band + miss.direction, target_hz, n_int, gain_guess)

    def fit_band(self, band, target_hz, n_int, gain_guess=0.6):
        """vctrl for the target inside one band by secant steps, the first from mid-window with a guessed K'."""
        low, high = self.settings.window
        middle = round(self.settings.vdd / 2, 5)
        if not 0 <= band < BANDS:
            raise spice.SimulationError(f"band {band} does not exist")

        def known():
            return sorted(((v, f) for (b, v), f in self.points.items() if b == band), key=lambda point: abs(point[1] / target_hz - 1))

        f_middle = self.frequency(band, middle, n_int, target_hz)
        if len(known()) == 1:
            vctrl = middle + (target_hz / f_middle - 1) / gain_guess
            self.frequency(band, round(float(np.clip(vctrl, low, high)), 5), n_int, target_hz)
        for _ in range(4):
            (v1, f1), (v2, f2) = known()[:2]
            if abs(f1 / target_hz - 1) < 1e-4 and abs(v2 - v1) < 0.08:
                break
            vctrl = v1 + (target_hz - f1) * (v2 - v1) / (f2 - f1)
            if not low <= vctrl <= high:
                raise BandMiss(band, target_hz, vctrl, low, high)
            self.frequency(band, round(vctrl, 5), n_int, target_hz)

        # Add a point for the local slope when the nearest distinct one is far
        (v1, f1), (v2, f2) = known()[:2]
        lock = v1 + (target_hz - f1) * (v2 - v1) / (f2 - f1)
        distances = [abs(v - lock) for v, _ in known()]
        if not any(RING_MERGE <= distance <= 2.5 * RING_MERGE for distance in distances):
            side = -1 if lock > middle else 1
            self.frequency(band, round(float(np.clip(lock + side * 1.7 * RING_MERGE, low, high)), 5), n_int, target_hz)
        return RingFit(band, np.array([v for v, _ in known()]), np.array([f for _, f in known()]), target_hz)


class BandMiss(spice.SimulationError):
    """The band reaches the target only outside the vctrl window."""

    def __init__(self, band, target_hz, vctrl, low, high):
        self.direction = 1 if vctrl > high else -1
        super().__init__(f"band {band} reaches {target_hz / 1e9:.4f} GHz only at {vctrl:.3f} V, "
                         f"outside the window {low:.2f} to {high:.2f} V")


# Sampler and pump

def port_nets(settings, cell, known, ties):
    """Nets for a cell's ports by name; a port in ties is driven low or high through 1 kOhm, any other is an error."""
    ports, _ = subckt(settings.netlist, cell)
    nets, lines = [], []
    for port in ports:
        lower = port.lower()
        if lower in known:
            nets.append(known[lower])
        elif lower in ties:
            name = f"{cell}_{lower}"
            lines += tied(settings, name, level(settings, ties[lower]))
            nets.append(name)
        else:
            raise spice.SimulationError(f"port {port} of {cell} has no connection in this testbench")
    return nets, lines


def inverter(name, node_in, node_out, fins):
    return [f"N{name}n {node_out} {node_in} 0 0 nmos_lvt nfin={fins}",
            f"N{name}p {node_out} {node_in} vdd vdd pmos_lvt nfin={fins}",
            f"C{name} {node_out} 0 {{wire}}"]


def burst_source(name, node, times, vdd, edge, invert=False):
    """A PWL pulse train with a (rise, fall) pair of edge centres for each pulse, low between pulses (high when inverted)."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise, fall in times:
        for start, low_to_high in ((rise, True), (fall, False)):
            begin = start - edge / 2
            if begin <= points[-1][0]:
                raise ValueError("burst edges overlap")
            points += [(begin, low if low_to_high else high), (begin + edge, high if low_to_high else low)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return [f"V{name} {node} 0 pwl({text})"]


def reference_lines(settings, start=1e-9):
    """The reference source with 25 ps edges through 200 Ohm, first rising edge at start."""
    vdd = settings.vdd
    return [f"Vref_source ref_source 0 pulse(0 {vdd} {start - 12.5e-12:.6g} 25p 25p {T_REF / 2 - 25e-12:.6g} {T_REF:.6g})",
            "Rref ref_source ref 200"]


def sampling_node(settings):
    """The sampler's capacitor node: the far side of the devices that connect vin to it while clk_s is high."""
    ports, body = subckt(settings.netlist, "sspd")
    found = set()
    for line in body:
        words = line.split()
        if words[0][0].lower() == "n" and words[2].lower() == "clk_s":
            drain, source = words[1].lower(), words[3].lower()
            if "vin" in (drain, source):
                found.add(source if drain == "vin" else drain)
    if len(found) != 1:
        raise spice.SimulationError(f"cannot find the sampler's capacitor node in sspd (found {sorted(found)})")
    return found.pop()


def output_stage(settings):
    """Fin counts of the inverter chain that drives the interpolator's out port, first stage first."""
    _, body = subckt(settings.netlist, "pi")
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() == "n":
            fins = re.search(r"nfin=(\d+)", line)
            devices.append((words[1].lower(), words[2].lower(), words[5].lower(), int(fins.group(1)) if fins else 1))
    chain, net = [], "out"
    while True:
        drivers = [(gate, fins) for drain, gate, model, fins in devices if drain == net and model.startswith("nmos") and gate != net]
        if len(drivers) != 1 or len(chain) == 4:
            break
        gate, fins = drivers[0]
        if not any(d == net and g == gate and m.startswith("pmos") for d, g, m, _ in devices):
            break
        chain.insert(0, fins)
        net = gate
    if not chain:
        raise spice.SimulationError("no inverter drives the interpolator's out port")
    return chain


def detector_deck(settings, n_int, frequency_hz, vctrl, errors, name, delay_guess, step, rest=None):
    """Reference path, sampling clocks, sampler and pump into a held vctrl.

    The sampler is fed by a copy of the interpolator's output stage, driven by
    bursts of edges at the channel's period around each sample, so the
    sampled edge has the interpolator's slope and the quiet part of each cycle
    costs little. Cycle k samples near 1 ns + k T_ref, and the rising
    crossing is placed errors[k] + delay_guess after that (nominal, measured
    afterwards).
    """
    vdd = settings.vdd
    period = 1 / frequency_hz
    lines = deck_head(settings, f"{name}: sampler and pump against phase error")
    lines += reference_lines(settings)

    # Reference path at DTC code 0
    nets, ties = port_nets(settings, "refbuf", {"vdd": "vdd", "vss": "0", "in": "ref", "out": "ref_clean"}, {})
    lines += ties + [f"Xrefbuf {' '.join(nets)} refbuf"]
    known = {"vdd": "vdd", "vss": "0", "in": "ref_clean", "out": "ref_delayed"}
    nets, ties = port_nets(settings, "dtc", known, {f"code{bit}": 0 for bit in range(6)})
    lines += ties + [f"Xdtc {' '.join(nets)} dtc"]
    known = {"vdd": "vdd", "vss": "0", "clk": "ref_delayed", "clk_s": "clk_s", "clk_h": "clk_h", "clk_c": "clk_c", "pulse": "pulse"}
    nets, ties = port_nets(settings, "sample_timing", known, {})
    lines += ties + [f"Xtiming {' '.join(nets)} sample_timing"]
    lines += inverter("pfdload", "ref_clean", "pfdload", 2)

    # Bias, with the helper pump as the load of its second output
    known = {"vdd": "vdd", "vss": "0", "ibias_pump": "ibias_pump", "ibias_fll": "ibias_fll", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi"}
    nets, ties = port_nets(settings, "bias", known, {"en": 1})
    lines += ties + [f"Xbias {' '.join(nets)} bias"]
    known = {"vdd": "vdd", "vss": "0", "ibias": "ibias_fll", "vctrl": "fll_out", "escape": "escape"}
    nets, ties = port_nets(settings, "fll_pump", known, {"up": 0, "dn": 0, "en": 0, "acquire": 0} | band_ties(0))
    lines += ties + [f"Xfll {' '.join(nets)} fll_pump", f"Vfll_out fll_out 0 {vctrl:.6g}"]

    # Interpolator output stage, copied from the cell, driven by bursts around each sample
    times = []
    for index, error in enumerate(errors):
        crossing = 1e-9 + index * T_REF + delay_guess + error
        times += [(crossing + edge * period, crossing + (edge + 0.5) * period) for edge in range(-3, 2)]
    chain = output_stage(settings)
    lines += burst_source("burst", "drive", times, vdd, 30e-12, invert=len(chain) % 2 == 1) + ["Rdrive drive stage0 1k"]
    for index, fins in enumerate(chain):
        node = "phase_out" if index == len(chain) - 1 else f"stage{index + 1}"
        lines += inverter(f"stage{index}", f"stage{index}", node, fins)

    # Sampler and pump into a held vctrl
    known = {"vdd": "vdd", "vss": "0", "vin": "phase_out", "clk_s": "clk_s", "clk_h": "clk_h", "clk_c": "clk_c",
             "vhold": "vhold", "vmid": "vmid", "sign": "sign"}
    nets, ties = port_nets(settings, "sspd", known, {"chop": 0})
    lines += ties + [f"Xsspd {' '.join(nets)} sspd"] + inverter("signload", "sign", "signload", 1)
    known = {"vdd": "vdd", "vss": "0", "vhold": "vhold", "vmid": "vmid", "pulse": "pulse", "ibias": "ibias_pump", "vctrl": "vctrl"}
    nets, ties = port_nets(settings, "gm_pump", known, {})
    lines += ties + [f"Xpump {' '.join(nets)} gm_pump", f"Vctrl vctrl 0 {vctrl:.6g}"]

    # Start from rest with vmid at its own level where the operating point fails
    if rest is not None:
        lines.append(f".ic v(vmid)={rest:.5g}")

    stop = 1e-9 + len(errors) * T_REF
    lines += [".options method=trap klu bypass=1",
              ".control", "set wr_singlescale",
              f"tran 1e-12 {stop:.6g} 0 {step:.3g}{' uic' if rest is not None else ''}",
              f"wrdata {name}.txt v(clk_s) v(phase_out) v(pulse) i(Vctrl) v(vhold) v(vmid) v(clk_h) v(xsspd.{sampling_node(settings)})",
              "quit", ".endc", ".end"]
    return lines, stop


DETECTOR_COLUMNS = ["clk_s", "phase_out", "pulse", "ictrl", "vhold", "vmid", "clk_h", "sampled"]


def bias_vmid(settings):
    """vmid of the bias cell alone at its operating point, loaded by the sampler's and pump's gates."""
    name = "bias_op"
    lines = deck_head(settings, f"{name}: bias operating point")
    known = {"vdd": "vdd", "vss": "0", "ibias_pump": "ibias_pump", "ibias_fll": "ibias_fll", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi"}
    nets, ties = port_nets(settings, "bias", known, {"en": 1})
    lines += ties + [f"Xbias {' '.join(nets)} bias"]
    lines += ["Nloadp ibias_pump ibias_pump vdd vdd pmos_lvt nfin=2", "Nloadf ibias_fll ibias_fll vdd vdd pmos_lvt nfin=4",
              ".control", "op", "print v(vmid)", "quit", ".endc", ".end"]
    log = run_deck(settings, lines, name)
    found = re.findall(r"^\s*v\(vmid\)\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise spice.SimulationError(f"{name}: no operating point for vmid")
    return float(found[-1])


def run_or_rest(settings, build, steps, name, rest_level=None, memory=None):
    """A run from its operating point, or from rest (uic) when the operating point fails.

    build(step, rest) makes the deck; rest is None for the operating point,
    else the value that rest_level() gives (True when there is none). Runs
    that share a memory dict share one circuit and one operating point, so
    once it has failed the later runs start from rest at once.
    """
    memory = {} if memory is None else memory
    stepping = memory.setdefault("steps", {})
    if "rest" in memory:
        return run_stepped(settings, lambda step: build(step, memory["rest"]), steps, name, stepping)
    try:
        return run_stepped(settings, lambda step: build(step, None), steps, name, stepping)
    except spice.SimulationError as error:
        log = settings.folder / f"{name}.log"
        if not log.is_file() or "operating point could not be simulated" not in log.read_text():
            raise
        memory["rest"] = rest_level() if rest_level else True
        progress(f"{name}: no operating point ({error}); run again from rest")
        return run_stepped(settings, lambda step: build(step, memory["rest"]), steps, name, stepping)


def detector_cycles(settings, name, stop, cycles):
    """Per reference cycle, as a dict of arrays.

    error is the interpolator's rising crossing minus the sampling instant (the
    falling clk_s crossing), sampled the sampler's capacitor just before the
    hold gate closes, before and after vhold on either side of the hold phase,
    charge the charge into vctrl over the cycle, and pulse_start and
    pulse_width the pump pulse against the sampling instant.
    """
    wave = spice.read_columns(settings.folder / f"{name}.txt", DETECTOR_COLUMNS, stop)
    time, half = wave["time"], settings.vdd / 2
    samples = measure.edge_times(time, wave["clk_s"], half, rising=False)
    crossings = measure.edge_times(time, wave["phase_out"], half)
    pulse_rises = measure.edge_times(time, wave["pulse"], half)
    pulse_falls = measure.edge_times(time, wave["pulse"], half, rising=False)
    hold_rises = measure.edge_times(time, wave["clk_h"], half)
    hold_falls = measure.edge_times(time, wave["clk_h"], half, rising=False)
    if crossings.size == 0:
        raise spice.SimulationError(f"{name}: the interpolator output never rose")
    rows = {key: [] for key in ("error", "sampled", "before", "after", "vmid", "charge", "pulse_start", "pulse_width")}
    for index in range(cycles):
        begin = 1e-9 + index * T_REF - 0.5e-9
        end = begin + T_REF
        picked = [measure.window(edges, begin, end) for edges in (samples, pulse_rises, pulse_falls, hold_rises, hold_falls)]
        if any(edges.size != 1 for edges in picked):
            raise spice.SimulationError(f"{name}: cycle {index} lacks a single sample, pulse or hold phase")
        sample, rise, fall, hold_on, hold_off = (edges[0] for edges in picked)
        if not sample < hold_on < hold_off <= rise < fall:
            raise spice.SimulationError(f"{name}: cycle {index} has its clock phases out of order")
        inside = (time >= begin) & (time <= end)
        rows["error"].append(crossings[np.argmin(np.abs(crossings - sample))] - sample)
        rows["sampled"].append(np.interp(hold_on - 5e-12, time, wave["sampled"]))
        rows["before"].append(np.interp(hold_on - 5e-12, time, wave["vhold"]))
        rows["after"].append(np.interp(hold_off + 5e-12, time, wave["vhold"]))
        rows["vmid"].append(np.interp(rise, time, wave["vmid"]))
        # i(Vctrl) flows from vctrl into the source, so its integral is the charge into vctrl
        rows["charge"].append(np.trapezoid(wave["ictrl"][inside], time[inside]))
        rows["pulse_start"].append(rise - sample)
        rows["pulse_width"].append(fall - rise)
    return {key: np.array(value) for key, value in rows.items()}


def _curve(x, y, spacing):
    """Sorted points of y against x, with points closer than spacing in x averaged."""
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    groups, current = [], [0]
    for index in range(1, x.size):
        if x[index] - x[current[0]] < spacing:
            current.append(index)
        else:
            groups.append(current)
            current = [index]
    groups.append(current)
    return np.array([x[group].mean() for group in groups]), np.array([y[group].mean() for group in groups])


@dataclass
class DetectorFit:
    """Sampler and pump: sampled voltage against error, the hold's charge sharing, and the pump's charge against vhold."""
    error: np.ndarray
    sampled: np.ndarray
    hold: float
    vhold: np.ndarray
    charge: np.ndarray
    vmid: float
    pulse_start: float
    pulse_width: float
    vctrl: float

    def sample(self, error):
        from scipy.interpolate import PchipInterpolator
        return PchipInterpolator(self.error, self.sampled)(np.clip(error, self.error[0], self.error[-1]))

    def pump(self, vhold):
        from scipy.interpolate import PchipInterpolator
        return PchipInterpolator(self.vhold, self.charge)(np.clip(vhold, self.vhold[0], self.vhold[-1]))

    def steady(self, error):
        """Charge per cycle once the hold has settled at a constant error."""
        return self.pump(self.sample(error))

    @property
    def lock_error(self):
        """Error at which the settled charge is zero, nearest the middle of the sampled swing."""
        from scipy.optimize import brentq
        grid = np.linspace(self.error[0], self.error[-1], 2001)
        charge = self.steady(grid)
        signs = np.flatnonzero(np.sign(charge[:-1]) * np.sign(charge[1:]) <= 0)
        if signs.size == 0:
            raise ValueError("the settled charge never crosses zero over the measured errors")
        middle = np.argmin(np.abs(grid[signs] - np.median(self.error)))
        index = signs[middle]
        if charge[index] == 0:
            return float(grid[index])
        return float(brentq(self.steady, grid[index], grid[index + 1]))

    @property
    def gain(self):
        """Settled charge per second of error at lock (C/s)."""
        lock, delta = self.lock_error, 0.5e-12
        return float((self.steady(lock + delta) - self.steady(lock - delta)) / (2 * delta))

    @property
    def saturation(self):
        """Smallest and largest settled charge over the measured errors (C)."""
        charge = self.steady(np.linspace(self.error[0], self.error[-1], 401))
        return float(charge.min()), float(charge.max())


def fit_hold(before, sampled, after):
    """Share of the sample that the hold gate moves onto vhold, by least squares on after - before = a (sampled - before)."""
    step, drive = np.asarray(after) - np.asarray(before), np.asarray(sampled) - np.asarray(before)
    if np.sum(drive ** 2) < 1e-6:
        raise ValueError("the held voltage never moved: cannot fit the hold")
    return float(np.sum(step * drive) / np.sum(drive ** 2))


def fit_detector(coarse, fine, vctrl, margin=0.05):
    """DetectorFit from the coarse and fine runs of detector_cycles.

    The sampler tracks its input afresh every cycle, so the sampled voltage
    and the hold share come from every cycle but the first of each run. The
    pump's internal nodes remember the previous cycle's vhold after a large
    step, so its charge comes from the fine run's small steps (less its first
    two cycles), and from the coarse run only beyond the fine run's range of
    vhold by more than margin.
    """
    joined = {key: np.concatenate([coarse[key][1:], fine[key][1:]]) for key in coarse}
    error, sampled = _curve(joined["error"], joined["sampled"], 0.3e-12)
    settled = {key: value[2:] for key, value in fine.items()}
    low, high = settled["after"].min() - margin, settled["after"].max() + margin
    outside = (coarse["after"][1:] < low) | (coarse["after"][1:] > high)
    vhold, charge = _curve(np.concatenate([settled["after"], coarse["after"][1:][outside]]),
                           np.concatenate([settled["charge"], coarse["charge"][1:][outside]]), 2e-3)
    if error.size < 5 or vhold.size < 5:
        raise ValueError("too few distinct points to fit the sampler and pump")
    return DetectorFit(error, sampled, fit_hold(joined["before"], joined["sampled"], joined["after"]), vhold, charge,
                       float(np.mean(joined["vmid"])), float(np.median(joined["pulse_start"])),
                       float(np.median(joined["pulse_width"])), vctrl)


def characterise_detector(settings, n_int, frequency_hz, vctrl):
    """Two runs: a coarse sweep that places the lock point, then a fine sweep around it (schematic).

    The fine sweep is centred where the sample equals vmid, the pump's
    nominal null, which the coarse run finds without relying on the pump.
    """
    steps = [3e-12, 2.5e-12, 3.5e-12]
    guess = 0.37e-12
    coarse_errors = [-40, -40, -20, 0, 20, 40]
    memory = {}
    name = "detector_coarse"
    stop = run_or_rest(settings, lambda step, rest: detector_deck(settings, n_int, frequency_hz, vctrl, [value * 1e-12 for value in coarse_errors],
                                                                   name, guess, step, rest), steps, name, lambda: bias_vmid(settings), memory)
    coarse = detector_cycles(settings, name, stop, len(coarse_errors))
    offset = float(np.median(coarse["error"][1:] - np.array(coarse_errors[1:]) * 1e-12))
    error, sampled = _curve(coarse["error"][1:], coarse["sampled"][1:], 0.3e-12)
    if not sampled.min() < np.mean(coarse["vmid"]) < sampled.max():
        raise spice.SimulationError("the coarse sweep never brings the sample across vmid")
    order = np.argsort(sampled)
    centre = float(np.interp(np.mean(coarse["vmid"]), sampled[order], error[order]))
    progress(f"sample crosses vmid near {centre * 1e12:.1f} ps of error; fine sweep around it")

    name = "detector_fine"
    nominal = [-15.0] + list(np.arange(-15.0, 15.1, 2.5))
    errors = [(value * 1e-12 + centre - offset) for value in nominal]
    stop = run_or_rest(settings, lambda step, rest: detector_deck(settings, n_int, frequency_hz, vctrl, errors, name, guess, step, rest),
                       steps, name, lambda: bias_vmid(settings), memory)
    fine = detector_cycles(settings, name, stop, len(errors))
    return fit_detector(coarse, fine, vctrl), {"coarse": coarse, "fine": fine}


# Divider phase detector and helper pump

FLL_OFFSETS = [0.3, 0.5, 0.7, 1.0, 1.4]

# Band codes of the helper pump's weighted bits, band4 and band5; the lower bits carry no weight
FLL_BAND_STEPS = (0, 16, 32, 48)
FLL_BAND_MASK = 48

# The settling offsets are not zero: a divider edge on a reference breakpoint stalls the time step.
FLL_REST = 0.05


def fll_offsets():
    """Divider offsets a cycle (ns): a settling cycle, leads of growing size, a cycle at zero, then lags.

    A lag's escape pulse is stretched into the next cycle, so the leads come
    first and every change of sign has a cycle at zero between.
    """
    return [FLL_REST] + [-value for value in FLL_OFFSETS] + [FLL_REST] + list(FLL_OFFSETS)


def band_ties(band):
    """Tie levels of the band code's ports."""
    return {f"band{bit}": value for bit, value in enumerate(bits(band, 6))}


def fll_deck(settings, vctrl, offsets, name, step, rest=False, band=0):
    """Reference buffer into the PFD, divider edges from a source through an inverter pair, helper pump enabled into a held vctrl."""
    vdd = settings.vdd
    lines = deck_head(settings, f"{name}: PFD and helper pump against divider offset")
    lines += reference_lines(settings)
    nets, ties = port_nets(settings, "refbuf", {"vdd": "vdd", "vss": "0", "in": "ref", "out": "ref_clean"}, {})
    lines += ties + [f"Xrefbuf {' '.join(nets)} refbuf"]
    nets, ties = port_nets(settings, "dtc", {"vdd": "vdd", "vss": "0", "in": "ref_clean", "out": "ref_delayed"},
                           {f"code{bit}": 0 for bit in range(6)})
    lines += ties + [f"Xdtc {' '.join(nets)} dtc"] + inverter("delayedload", "ref_delayed", "delayedload", 4)

    # Divider edges, 0.3 ns high
    times = [(1e-9 + index * T_REF + offset * 1e-9, 1e-9 + index * T_REF + offset * 1e-9 + 0.3e-9) for index, offset in enumerate(offsets)]
    lines += burst_source("div_source", "div_drive", times, vdd, 25e-12) + ["Rdiv div_drive div_in 1k"]
    lines += inverter("div1", "div_in", "div_mid", 2) + inverter("div2", "div_mid", "div_inv", 2)
    lines += inverter("div3", "div_inv", "div_mid2", 2) + inverter("div4", "div_mid2", "div", 2)

    nets, ties = port_nets(settings, "pfd", {"vdd": "vdd", "vss": "0", "ref": "ref_clean", "div": "div", "up": "up", "dn": "dn"}, {})
    lines += ties + [f"Xpfd {' '.join(nets)} pfd"]
    known = {"vdd": "vdd", "vss": "0", "en": "en", "ibias_pump": "ibias_pump", "ibias_fll": "ibias_fll", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi"}
    nets, ties = port_nets(settings, "bias", known, {})
    lines += ties + [f"Xbias {' '.join(nets)} bias"] + tied(settings, "en", vdd)
    known = {"vdd": "vdd", "vss": "0", "vhold": "vmid", "vmid": "vmid", "ibias": "ibias_pump", "vctrl": "pump_out"}
    nets, ties = port_nets(settings, "gm_pump", known, {"pulse": 0})
    lines += ties + [f"Xpump {' '.join(nets)} gm_pump", f"Vpump_out pump_out 0 {vctrl:.6g}"]
    known = {"vdd": "vdd", "vss": "0", "up": "up", "dn": "dn", "ibias": "ibias_fll", "vctrl": "vctrl", "escape": "escape"}
    nets, ties = port_nets(settings, "fll_pump", known, {"en": 1, "acquire": 0} | band_ties(band))
    lines += ties + [f"Xfll {' '.join(nets)} fll_pump", f"Vctrl vctrl 0 {vctrl:.6g}"] + inverter("escapeload", "escape", "escapeload", 1)

    stop = 1e-9 + (len(offsets) - 0.5) * T_REF
    lines += [".options method=trap klu bypass=1",
              ".control", "set wr_singlescale",
              f"tran 1e-12 {stop:.6g} 0 {step:.3g}{' uic' if rest else ''}",
              f"wrdata {name}.txt i(Vctrl) v(escape) v(up) v(dn)",
              "quit", ".endc", ".end"]
    return lines, stop


def fll_current_deck(settings, vctrl, name):
    """One bias and helper pump for each weighted band step and direction, held up or down with the dead zone bypassed."""
    lines = deck_head(settings, f"{name}: helper pump current by band")
    prints = []
    for band in FLL_BAND_STEPS:
        for direction in ("up", "dn"):
            tag = f"{direction}{band}"
            known = {"vdd": "vdd", "vss": "0", "en": f"en_{tag}", "ibias_pump": f"ibias_pump_{tag}", "ibias_fll": f"ibias_fll_{tag}",
                     "vmid": f"vmid_{tag}", "vlo": f"vlo_{tag}", "vhi": f"vhi_{tag}"}
            nets, ties = port_nets(settings, "bias", known, {})
            lines += ties + [f"Xbias_{tag} {' '.join(nets)} bias"] + tied(settings, f"en_{tag}", settings.vdd)
            lines += [f"Nload_{tag} ibias_pump_{tag} ibias_pump_{tag} vdd vdd pmos_lvt nfin=2"]
            known = {"vdd": "vdd", "vss": "0", "ibias": f"ibias_fll_{tag}", "vctrl": f"vctrl_{tag}", "escape": f"escape_{tag}"}
            levels = {"up": int(direction == "up"), "dn": int(direction == "dn"), "en": 1, "acquire": 1} | band_ties(band)
            nets, ties = [], []
            ports, _ = subckt(settings.netlist, "fll_pump")
            for port in ports:
                lower = port.lower()
                if lower in known:
                    nets.append(known[lower])
                elif lower in levels:
                    ties += tied(settings, f"fll_{lower}_{tag}", level(settings, levels[lower]))
                    nets.append(f"fll_{lower}_{tag}")
                else:
                    raise spice.SimulationError(f"port {port} of fll_pump has no connection in this testbench")
            lines += ties + [f"Xfll_{tag} {' '.join(nets)} fll_pump", f"Vctrl_{tag} vctrl_{tag} 0 {vctrl:.6g}",
                             f"Rescape_{tag} escape_{tag} 0 1meg"]
            prints.append(f"i(vctrl_{tag})")
    lines += [".control", "op", "print " + " ".join(prints), "quit", ".endc", ".end"]
    return lines


def fll_band_currents(settings, vctrl):
    """Helper pump current (A) for every band code, the mean of up and down, from one operating point."""
    name = "fll_current"
    log = run_deck(settings, fll_current_deck(settings, vctrl, name), name)
    steps = []
    for band in FLL_BAND_STEPS:
        values = []
        for direction in ("up", "dn"):
            found = re.findall(rf"^\s*i\(vctrl_{direction}{band}\)\s*=\s*(\S+)", log, re.M | re.I)
            if not found:
                raise spice.SimulationError(f"{name}: no current for {direction} in band {band}")
            values.append(abs(float(found[-1])))
        if min(values) <= 0 or max(values) > 1.5 * min(values):
            raise spice.SimulationError(f"{name}: up and down differ in band {band} ({values[0]:.3g} and {values[1]:.3g} A)")
        steps.append(float(np.mean(values)))
    return np.array([steps[FLL_BAND_STEPS.index(band & FLL_BAND_MASK)] for band in range(64)])


@dataclass
class FllFit:
    """Helper pump charge against divider offset (divider minus reference), and where escapes begin.

    The charge is measured in band; band_current holds the pump's current
    for every band code, so that the fit can be carried to another band.
    """
    offset: np.ndarray
    charge: np.ndarray
    escape_lead: float
    escape_lag: float
    band: int = 0
    band_current: np.ndarray | None = None

    def scale(self, band):
        """Current in band over the current in the fitted band."""
        if self.band_current is None:
            raise ValueError("the helper pump's current by band was not measured")
        return float(self.band_current[band] / self.band_current[self.band])

    def for_band(self, band):
        """The fit carried to another band by the ratio of the currents."""
        return FllFit(self.offset, self.charge * self.scale(band), self.escape_lead, self.escape_lag, band, self.band_current)

    def pump(self, offset):
        return np.interp(offset, self.offset, self.charge)

    def escape(self, offset):
        return bool(offset <= -self.escape_lead or offset >= self.escape_lag)

    def dead_zone(self, share=0.1):
        """Smallest lead and lag at which the charge passes share of its largest value (s)."""
        largest = np.max(np.abs(self.charge))
        fine = np.linspace(self.offset[0], self.offset[-1], 4001)
        passed = np.abs(self.pump(fine)) > share * largest
        lead = fine[(fine < 0) & passed]
        lag = fine[(fine > 0) & passed]
        if lead.size == 0 or lag.size == 0:
            raise ValueError("the helper pump passes no charge on one side")
        return float(-lead.max()), float(lag.min())

    def current(self):
        """Charge slope beyond the dead zone (A), from the largest offsets on each side."""
        return float((self.charge[-1] - self.charge[-3]) / (self.offset[-1] - self.offset[-3]))


def escape_threshold(offsets, flags, sign):
    """Midpoint between the largest offset of one sign without an escape and the smallest with one."""
    offsets, flags = np.asarray(offsets), np.asarray(flags, dtype=bool)
    side = sign * offsets > 0
    magnitude = sign * offsets[side]
    hits, misses = magnitude[flags[side]], magnitude[~flags[side]]
    if hits.size == 0:
        return np.inf
    below = misses[misses < hits.min()]
    return float((hits.min() + (below.max() if below.size else 0.0)) / 2)


def characterise_fll(settings, vctrl, band):
    """One run over leads and lags of the divider edge in band, and the current of every band (schematic)."""
    name = "fll_sweep"
    offsets = fll_offsets()
    stop = run_or_rest(settings, lambda step, rest: fll_deck(settings, vctrl, offsets, name, step, rest is not None, band),
                       [4e-12, 3e-12, 3.5e-12], name)
    wave = spice.read_columns(settings.folder / f"{name}.txt", ["ictrl", "escape", "up", "dn"], stop)
    time = wave["time"]
    escapes = measure.edge_times(time, wave["escape"], settings.vdd / 2)
    rows = []
    for index, offset in enumerate(offsets):
        if index == 0:
            continue
        centre = 1e-9 + index * T_REF
        inside = (time >= centre - T_REF / 2) & (time <= centre + T_REF / 2 - 0.1e-9)
        charge = np.trapezoid(wave["ictrl"][inside], time[inside])
        flagged = measure.window(escapes, centre - T_REF / 2, centre + T_REF / 2 - 0.1e-9).size > 0
        rows.append((offset * 1e-9, charge, flagged))
    rows = np.array(rows)
    offset, charge = _curve(rows[:, 0], rows[:, 1], 1e-12)
    fit = FllFit(offset, charge, escape_threshold(rows[:, 0], rows[:, 2], -1), escape_threshold(rows[:, 0], rows[:, 2], 1),
                 band, fll_band_currents(settings, vctrl))
    return fit, rows
