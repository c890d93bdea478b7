"""Phase noise and jitter estimates"""

import re
from itertools import zip_longest
from pathlib import Path

import numpy as np

from wachi import measure, spice
from wachi.startup import RING_LEVELS, open_plate

BOLTZMANN = 1.380649e-23

# ngspice devices are silent in transient, so every figure here is an estimate
# from simulated sensitivities and .noise at sampled bias points. The ASAP7
# cards set no noise parameters, so BSIM-CMG's defaults apply.
NOISE_MODEL = ("estimate from the impulse sensitivity and .noise at sampled bias points; "
               "BSIM-CMG default noise parameters (TNOIMOD=0, NTNOI=1, EF=1, EM=4.1e7 V/m, "
               "NOIA=6.25e39, NOIB=3.125e24, NOIC=8.75e7, LINTNOI=0), none set by the ASAP7 cards")

# Reference taken as a clean crystal oscillator at 250 MHz: L(f) in dBc/Hz,
# interpolated on log f, flat beyond the last point.
REFERENCE_PROFILE = ((1e3, -125.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0), (2.5e8, -160.0))

OFFSET_GRID = np.logspace(4, 8, 41)

# The ring's figure of merit is read at 10 MHz, some 16 to 33 times its
# flicker corner, so that it measures the 1/f^2 region alone.
FOM_OFFSET = 10e6
FOM_FLICKER_SHARE = 0.1

# Raise on every transistor noise source, to cover noise parameters that the
# ASAP7 cards leave at BSIM-CMG's defaults.
DEVICE_NOISE_RAISE_DB = 5.0

VSN_START = 0.12

# Transient settings
STEP = 1e-12
# The free-running ring's pilot and kicked runs. At tt its noise moved by
# 0.5 % at most from 1 ps to 2 ps (104 steps a period at 4.8 GHz), as both
# kicked runs share one grid.
RING_STEP = 2e-12
PILOT_STOP = 2.4e-9
BIAS_POINTS = 32
KICKS_PER_NODE = 4
QUIET_KICKS = 8
# Kicks are a share of the charge that the supply moves into one node a cycle
KICK_SHARE = 0.02
QUIET_KICK_RATIO = 5
KICK_WIDTH = 2e-12
KICK_GAP = 1.3
SETTLED_AFTER = 0.9
NOISE_FREQUENCY = 1e6

# Loop sources: points along each edge, and the codes of the edge paths
F_REF = 250e6
EDGE_POINTS = 4
PI_CODE = 4
DTC_CODE = 63
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def say(text):
    print(f"[noise] {text}", flush=True)


# Jitter integration

def _spectrum(offsets_hz, s_phi):
    offsets, density = measure.paired(offsets_hz, s_phi, 2, "offsets and S_phi")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("S_phi is a power density and cannot be negative")
    return offsets, density


def integrate_jitter(offsets_hz, s_phi, carrier_hz, f_lo=1e4, f_hi=1e8, points=2001):
    """Rms jitter in seconds from a one-sided S_phi in rad^2/Hz.

    The variance of the phase is the integral of the one-sided S_phi, which is
    twice the single-sideband L(f). S_phi is interpolated as a power law
    between its points (linear on log-log axes) onto a log grid from f_lo to
    f_hi, which must lie inside the offsets given.
    """
    offsets, density = _spectrum(offsets_hz, s_phi)
    if not carrier_hz > 0:
        raise ValueError("carrier frequency must be positive")
    if not 0 < f_lo < f_hi:
        raise ValueError("need 0 < f_lo < f_hi")
    if f_lo < offsets[0] * (1 - 1e-9) or f_hi > offsets[-1] * (1 + 1e-9):
        raise ValueError(f"band {f_lo:.3g} to {f_hi:.3g} Hz lies outside the offsets given")
    if np.any(density == 0):
        raise ValueError("S_phi is zero at some offset: not a noise spectrum")
    grid = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density)))

    # Integrate on log f, so d(f) = f d(ln f)
    variance = np.trapezoid(values * grid, np.log(grid))
    return float(np.sqrt(variance) / (2 * np.pi * carrier_hz))


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi in rad^2/Hz (L = S_phi / 2)."""
    density = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("S_phi must be positive and finite")
    return 10 * np.log10(density / 2)


def s_phi_from_ssb(l_dbc):
    """One-sided S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    level = np.asarray(l_dbc, dtype=float)
    if np.any(~np.isfinite(level)):
        raise ValueError("L(f) must be finite")
    return 2 * 10 ** (level / 10)


def reference_s_phi(offsets_hz):
    """S_phi of the assumed reference (REFERENCE_PROFILE) at the given offsets."""
    offsets = np.asarray(offsets_hz, dtype=float)
    if np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    knots = np.array([point[0] for point in REFERENCE_PROFILE])
    levels = np.array([point[1] for point in REFERENCE_PROFILE])
    return s_phi_from_ssb(np.interp(np.log(offsets), np.log(knots), levels))


# Figure of merit and raised device noise

def figure_of_merit_dbc(l_dbc, offset_hz, carrier_hz, power_w):
    """Oscillator figure of merit L(df) - 20 log10(f0/df) + 10 log10(P/1 mW), in dBc/Hz."""
    values = np.array([l_dbc, offset_hz, carrier_hz, power_w], dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise ValueError("the figure of merit needs four finite numbers")
    if not (offset_hz > 0 and carrier_hz > offset_hz and power_w > 0):
        raise ValueError("need 0 < offset < carrier and a positive power")
    return float(l_dbc - 20 * np.log10(carrier_hz / offset_hz) + 10 * np.log10(power_w / 1e-3))


def ring_figure_of_merit(ring, offset_hz=FOM_OFFSET):
    """The ring's figure of merit (dBc/Hz) from the result of ring_noise, read at offset_hz.

    The offset must lie in the 1/f^2 region, so the flicker term there must
    stay below FOM_FLICKER_SHARE of the white term.
    """
    missing = [key for key in ("white_coef", "flicker_coef", "frequency_hz", "ring_power_mw") if key not in ring]
    if missing:
        raise ValueError(f"ring noise result lacks {', '.join(missing)}")
    white, flicker = float(ring["white_coef"]), float(ring["flicker_coef"])
    if not (np.isfinite(white) and white > 0 and np.isfinite(flicker) and flicker >= 0):
        raise ValueError("the ring's noise coefficients are not usable")
    if not offset_hz > 0:
        raise ValueError("the offset must be positive")
    if flicker / offset_hz > FOM_FLICKER_SHARE * white:
        raise ValueError(f"{offset_hz / 1e6:g} MHz lies below the ring's 1/f^2 region "
                         f"(flicker corner {flicker / white / 1e6:.3g} MHz)")
    level = float(ssb_dbc(s_phi_curve(offset_hz, white, flicker)))
    return figure_of_merit_dbc(level, offset_hz, float(ring["frequency_hz"]), float(ring["ring_power_mw"]) * 1e-3)


def raised_sources(sources, device_sources, raise_db=DEVICE_NOISE_RAISE_DB):
    """A copy of sources (name: S_phi) with every name in device_sources raised by raise_db in power."""
    if not np.isfinite(raise_db):
        raise ValueError("the raise must be a finite number of dB")
    if unknown := set(device_sources) - set(sources):
        raise ValueError(f"device sources {sorted(unknown)} are not among the sources")
    if not device_sources:
        raise ValueError("no device source to raise")
    raised = {}
    for name, density in sources.items():
        density = np.asarray(density, dtype=float)
        if density.size == 0 or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"source {name} is not a noise density")
        raised[name] = density * 10 ** (raise_db / 10) if name in device_sources else density
    return raised


# Impulse sensitivity and the Hajimiri-Lee sum

def periodic_interp(phase, sample_phase, sample_value):
    """Linear interpolation of a function of period 1 from unordered samples."""
    sample_phase = np.mod(np.asarray(sample_phase, dtype=float), 1.0)
    sample_value = np.asarray(sample_value, dtype=float)
    if sample_phase.ndim != 1 or sample_phase.shape != sample_value.shape or sample_phase.size < 2:
        raise ValueError("need two or more samples of equal length")
    if not (np.all(np.isfinite(sample_phase)) and np.all(np.isfinite(sample_value))):
        raise ValueError("samples hold a non-finite value")
    order = np.argsort(sample_phase)
    return np.interp(np.mod(phase, 1.0), sample_phase[order], sample_value[order], period=1.0)


def periodic_moments(sample_phase, sample_value):
    """Mean and rms over one period of a periodic function given by samples, linear between them."""
    grid = (np.arange(4096) + 0.5) / 4096
    values = periodic_interp(grid, sample_phase, sample_value)
    return float(np.mean(values)), float(np.sqrt(np.mean(values ** 2)))


def phase_noise_coefficients(sensitivity, white, flicker):
    """Coefficients of S_phi(f) = white_coef / f^2 + flicker_coef / f^3, one-sided, rad^2/Hz.

    Each source k injects a current between two nodes with an effective
    sensitivity sensitivity[k, j] (rad/C) at the j-th of equally spaced bias
    points of one cycle, a white one-sided density white[k, j] (A^2/Hz) and a
    flicker density flicker[k, j] / f (A^2/Hz). The phase grows as the
    integral of sensitivity times current (Hajimiri and Lee): white noise
    folds down from every harmonic, so it takes the mean square over the
    cycle, while flicker is only moved by the cycle mean of the sensitivity
    times its modulation.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if sensitivity.ndim != 2 or sensitivity.shape != white.shape or sensitivity.shape != flicker.shape:
        raise ValueError("sensitivity, white and flicker must be arrays of the same shape (sources, bias points)")
    if sensitivity.size == 0:
        raise ValueError("no sources")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("a source holds a non-finite value")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities cannot be negative")
    white_part = np.mean(sensitivity ** 2 * white, axis=1)
    flicker_part = np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2
    scale = 1 / (2 * np.pi) ** 2
    return white_part * scale, flicker_part * scale


def s_phi_curve(offsets_hz, white_coef, flicker_coef):
    offsets = np.asarray(offsets_hz, dtype=float)
    return white_coef / offsets ** 2 + flicker_coef / offsets ** 3


# Netlist reading

def read_subcircuits(path):
    """Every .subckt of a netlist file: {name: (ports, parameters, element lines)}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        elif text.strip():
            lines.append(text.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} in {path}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1].lower(), ports, parameters, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f".ends without .subckt in {path}")
            found[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise ValueError(f".subckt {current[0]} in {path} has no .ends")
    return found


def subckt_ports(path, name):
    """The ports of one subcircuit, in order."""
    found = read_subcircuits(path)
    if name not in found:
        raise spice.SimulationError(f"subcircuit {name} is not in {path}")
    return found[name][0]


def _resolve(text, scope):
    """Braced expressions of text with the subcircuit parameters of scope filled in, where they resolve."""
    def value(match):
        try:
            return f"{spice_value(match.group(0), scope):.6g}"
        except ValueError:
            return match.group(0)

    return re.sub(r"\{[^}]*\}", value, text)


def flatten(subcircuits, name, prefix, connections, parameters=None):
    """Devices and capacitors of one subcircuit instance, with ngspice's flattened net names.

    Returns a list of (kind, name, nets, model, parameters) with kind "n" for
    a FinFET (nets d g s b) or "c" for a capacitor.
    """
    if name not in subcircuits:
        raise spice.SimulationError(f"subcircuit {name} is not in the netlist")
    ports, defaults, body = subcircuits[name]
    scope = {}
    for key, text in (defaults | (parameters or {})).items():
        try:
            scope[key] = spice_value(text, scope)
        except ValueError:
            pass
    if len(connections) != len(ports):
        raise spice.SimulationError(f"{name} has {len(ports)} ports, {len(connections)} given")
    mapping = dict(zip(ports, connections))

    def net(word):
        word = word.lower()
        if word in ("0", "gnd"):
            return "0"
        return mapping.get(word, f"{prefix}{word}")

    elements = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        element = words[0].lower()
        if kind == "x":
            nets = [word for word in words[1:] if "=" not in word]
            child = nets[-1].lower()
            passed = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            passed = {key: _resolve(text, scope) for key, text in passed.items()}
            elements += flatten(subcircuits, child, f"{prefix}{element}.", [net(word) for word in nets[:-1]], passed)
        elif kind == "n":
            values = _resolve(" ".join(words[6:]), scope)
            if "{" in values:
                raise spice.SimulationError(f"{prefix}{element}: parameterised device sizes are not supported here")
            elements.append(("n", f"{prefix}{element}", [net(word) for word in words[1:5]], words[5].lower(), values))
        elif kind == "c":
            elements.append(("c", f"{prefix}{element}", [net(word) for word in words[1:3]], "", _resolve(" ".join(words[3:]), scope)))
    return elements


def channel_groups(devices, fixed):
    """Devices joined through their channel nets that are not fixed.

    Each group is (device indices, outer nets), the outer nets being the fixed
    nets that its channels reach. A series stack is one group with two outer nets.
    """
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, (_, _, nets, _, _) in enumerate(devices):
        for channel in (nets[0], nets[2]):
            if channel in fixed:
                continue
            if channel in owner:
                parent[root(index)] = root(owner[channel])
            else:
                owner[channel] = index
    groups = {}
    for index in range(len(devices)):
        groups.setdefault(root(index), []).append(index)
    result = []
    for members in groups.values():
        outer = []
        for index in members:
            for channel in (devices[index][2][0], devices[index][2][2]):
                if channel in fixed and channel not in outer:
                    outer.append(channel)
        result.append((members, outer))
    return result


# Ring deck

RAILS = ("vdd_ring", "0", "vctrl")


def _tie_low(port, lines):
    lines.append(f"R{port}_tie {port} 0 1k")


def _cell_line(instance, cell, ports, known, lines):
    """An instance line that connects ports by name and ties every other input low."""
    nets = []
    for port in ports:
        if port in known:
            nets.append(known[port])
        else:
            net = f"{instance}_{port}"
            _tie_low(net, lines)
            nets.append(net)
    lines.append(f"{instance} {' '.join(nets)} {cell}")


class Ring:
    """The ring from the netlist, with its channel groups and state nets."""

    def __init__(self, netlist):
        subcircuits = read_subcircuits(netlist)
        if "ring" not in subcircuits:
            raise spice.SimulationError(f"subcircuit ring is not in {netlist}")
        self.subcircuits = subcircuits
        self.ports = subcircuits["ring"][0]
        expected = {"vdd", "vss", "vctrl"} | {f"band{bit}" for bit in range(6)} | {f"p{phase}" for phase in range(8)}
        if set(self.ports) != expected:
            raise spice.SimulationError(f"ring ports {self.ports} are not {sorted(expected)}")
        top = {"vdd": "vdd_ring", "vss": "0"}
        self.connections = [top.get(port, port) for port in self.ports]
        elements = flatten(subcircuits, "ring", "xring.", self.connections)
        self.devices = [element for element in elements if element[0] == "n"]
        self.capacitors = [element for element in elements if element[0] == "c"]
        if not self.devices:
            raise spice.SimulationError("the ring holds no devices")

        # State nets: gates, and nets that three or more channels reach
        outputs = {port for port in self.connections if port not in RAILS}
        reach = {}
        gates = set()
        for _, _, nets, _, _ in self.devices:
            gates.add(nets[1])
            for channel in (nets[0], nets[2]):
                reach[channel] = reach.get(channel, 0) + 1
        state = gates | {net for net, count in reach.items() if count >= 3}
        self.state = sorted(state - set(RAILS) - outputs)
        self.stage_nodes = [f"xring.{node}" for node in RING_LEVELS]
        if missing := [node for node in self.stage_nodes if node not in self.state]:
            raise spice.SimulationError(f"ring stage nodes {missing} are missing")

        # Noise groups: channels between two state or rail nets
        self.groups = []
        self.switches = []
        self.left_out = []
        fixed = set(self.state) | set(RAILS) | outputs
        for members, outer in channel_groups(self.devices, fixed):
            names = "+".join(self.devices[index][1] for index in members)
            if len(outer) == 2 and not set(outer) & outputs and set(outer) & set(self.state):
                self.groups.append((members, outer))
                continue

            # A switch from a rail to a capacitor plate reaches its node only through the capacitor
            plates = {net for index in members for net in (self.devices[index][2][0], self.devices[index][2][2])} - fixed
            coupled = [(nets[1] if nets[0] in plates else nets[0], value) for _, _, nets, _, value in self.capacitors
                       if len(plates & set(nets)) == 1 and set(nets) - plates <= set(self.state)]
            if len(outer) == 1 and outer[0] in RAILS and len(plates) == 1 and len(coupled) == 1:
                self.switches.append((members, outer[0], plates.pop(), coupled[0][0], coupled[0][1]))
            else:
                self.left_out.append(names)

    def start(self, vdd, vctrl):
        """Initial conditions: stage levels, starved rail, and every open band plate where it settles behind its hold."""
        levels = {f"xring.{node}": level * vdd for node, level in RING_LEVELS.items()}
        start = dict(levels)
        start["xring.vsn"] = VSN_START
        start["vctrl"] = vctrl
        switched = {nets[0] for _, _, nets, _, _ in self.devices if nets[2] == "vdd_ring"}
        switched |= {nets[2] for _, _, nets, _, _ in self.devices if nets[0] == "vdd_ring"}
        for _, _, (first, second), _, _ in self.capacitors:
            for node, plate in ((first, second), (second, first)):
                if node in levels and plate in switched and plate not in self.state:
                    start[plate] = open_plate(vdd, levels[node])
        if "xring.vsn" not in self.state:
            del start["xring.vsn"]
        return start


def ring_deck(settings, ring, band, vctrl, stop, kicks, saved, stem, extra=(), phase_loads=True, step=STEP):
    """The ring with its top-level loads, driven from sources through real impedances.

    kicks maps a net to a list of (time, charge) pairs, each injected as a
    triangular current pulse KICK_WIDTH wide.
    """
    vdd = settings["vdd"]
    lines = [f"* ring noise {stem}", f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']

    # Supplies and controls
    lines += [f"Vring vdd_ring 0 {vdd}", f"Vdd vdd 0 {vdd}",
              f"Vctrl_source vctrl_source 0 {vctrl}", "Rctrl vctrl_source vctrl {10k*rscale}", "Cctrl vctrl 0 {10p*cscale}"]
    for bit in range(6):
        lines.append(f"Rband{bit} band{bit} {'vdd' if band >> bit & 1 else '0'} 1k")

    # Ring and the top level's loads on its phases
    lines.append("xring " + " ".join(ring.connections) + " ring")
    mux_ports = subckt_ports(settings["netlist"], "phase_mux")
    known = {"vdd": "vdd", "vss": "0", "a": "phase_a", "b": "phase_b"} | {f"p{phase}": f"p{phase}" for phase in range(8)}
    _cell_line("xmux", "phase_mux", mux_ports, known, lines)
    if phase_loads:
        lines += ["Cphase_a phase_a 0 {wire}", "Cphase_b phase_b 0 {wire}"]
    outbuf_ports = subckt_ports(settings["netlist"], "outbuf")
    _cell_line("xout", "outbuf", outbuf_ports, {"vdd": "vdd", "vss": "0", "in": "p4", "out": "clk_out"}, lines)
    lines.append("Cload clk_out 0 100f")
    lines += [
        "* divider input inverter on p0, driving the 2-fin gates of its clock stage",
        "Ndivn div_clkb p0 0 0 nmos_lvt nfin=1",
        "Ndivp div_clkb p0 vdd vdd pmos_lvt nfin=1",
        "Ndivloadn div_load div_clkb 0 0 nmos_lvt nfin=2",
        "Ndivloadp div_load div_clkb vdd vdd pmos_lvt nfin=2",
        "Cdiv_clkb div_clkb 0 {wire}", "Cdiv_load div_load 0 {wire}",
        "* balance inverters on p2 and p6",
        "Nbalance2n balance2 p2 0 0 nmos_lvt nfin=1", "Nbalance2p balance2 p2 vdd vdd pmos_lvt nfin=1",
        "Nbalance6n balance6 p6 0 0 nmos_lvt nfin=1", "Nbalance6p balance6 p6 vdd vdd pmos_lvt nfin=1",
        "Cbalance2 balance2 0 {wire}", "Cbalance6 balance6 0 {wire}",
    ]

    lines += list(extra)

    # Charge kicks
    for index, (net, events) in enumerate(sorted(kicks.items())):
        points = ["0 0"]
        for start, charge in sorted(events):
            peak = 2 * charge / KICK_WIDTH
            points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
        lines.append(f"Ikick{index} 0 {net} pwl({' '.join(points)})")

    start = ring.start(vdd, vctrl)
    lines += [".ic " + " ".join(f"v({net})={value:.5g}" for net, value in start.items()),
              ".options method=trap klu bypass=1",
              f".tran {step:.3g} {stop:.6e} 0 {step:.3g}",
              ".control", "set wr_singlescale", "run",
              f"wrdata {stem}_wave.txt " + " ".join(f"v({net})" for net in saved) + " i(Vring)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run_ring(settings, ring, folder, band, vctrl, stop, kicks, saved, stem):
    spice.run(ring_deck(settings, ring, band, vctrl, stop, kicks, saved, stem, step=RING_STEP), folder, stem)
    return spice.read_columns(Path(folder) / f"{stem}_wave.txt", saved + ["supply"], stop)


# Impulse sensitivity from charge kicks

def crossings(time, volts, level):
    """Rising and falling crossing times of level, each sorted."""
    return measure.edge_times(time, volts, level, rising=True), measure.edge_times(time, volts, level, rising=False)


def schedule_kicks(targets, period, first, gap=KICK_GAP):
    """Kick times for targets given as (net, absolute phase in periods, charge).

    Successive kicks sit about half a period apart in phase, so each follows
    the one before by 1.3 to 2.3 periods and leaves time to settle.
    """
    order = sorted(range(len(targets)), key=lambda index: targets[index][1] % 1.0)
    half = (len(order) + 1) // 2
    woven = [index for pair in zip_longest(order[:half], order[half:]) for index in pair if index is not None]
    times = []
    previous = None
    for index in woven:
        phase = targets[index][1] % 1.0
        if previous is None:
            at = (np.ceil(first / period - phase) + phase) * period
        else:
            at = previous + ((phase - previous / period - gap) % 1.0 + gap) * period
        times.append((index, at))
        previous = at
    return times


def edge_shifts(wave_plus, wave_minus, nodes, level, period):
    """Half the time difference of matching edges of the two runs, over every node and both edges."""
    times = []
    shifts = []
    for node in nodes:
        for plus, minus in zip(crossings(wave_plus["time"], wave_plus[node], level),
                               crossings(wave_minus["time"], wave_minus[node], level)):
            count = min(plus.size, minus.size)
            if abs(plus.size - minus.size) > 1:
                raise spice.SimulationError(f"{node}: {plus.size} and {minus.size} edges in the kicked runs")
            if count and np.max(np.abs(plus[:count] - minus[:count])) > period / 4:
                raise spice.SimulationError(f"{node}: kicked runs drift apart by a quarter period, so their edges cannot be paired")
            times.append(0.5 * (plus[:count] + minus[:count]))
            shifts.append(0.5 * (plus[:count] - minus[:count]))
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(shifts)[order]


def kick_response(edge_time, edge_shift, kick_times, period, stop):
    """Phase step (rad) of each kick from the mean edge shift in the settled window after it."""
    before = (edge_time > kick_times[0] - 2 * period) & (edge_time < kick_times[0])
    if np.count_nonzero(before) < 4:
        raise spice.SimulationError("too few edges before the first kick")
    level = [float(np.mean(edge_shift[before]))]
    for index, at in enumerate(kick_times):
        end = kick_times[index + 1] if index + 1 < len(kick_times) else stop
        inside = (edge_time > at + SETTLED_AFTER * period) & (edge_time < end)
        if np.count_nonzero(inside) < 4:
            raise spice.SimulationError(f"too few settled edges after kick {index}")
        level.append(float(np.mean(edge_shift[inside])))
    if abs(level[0]) > 5e-15:
        raise spice.SimulationError(f"the kicked runs differ by {level[0] * 1e15:.1f} fs before the first kick")
    return -2 * np.pi * np.diff(level) / period


# Device noise at the cycle's bias points

def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file: {name in lower case: array}."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.lower().startswith("no. variables:")).split(":")[1])
        points = int(next(line for line in lines if line.lower().startswith("no. points:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.lower().startswith("variables:"))
        values_at = next(index for index, line in enumerate(lines) if line.lower().startswith("values:"))
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from error
    names = [lines[start + 1 + index].split()[1].lower() for index in range(count)]
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        numbers.append(float(words[-1].split(",")[0]))
    if len(numbers) != count * points:
        raise spice.SimulationError(f"{path} holds {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def group_noise(settings, ring, folder, biases, frequency=NOISE_FREQUENCY):
    """White density (A^2/Hz) and flicker coefficient (A^2, density K/f) of every group at every bias point.

    Each group is held at the sampled voltages of its outer nets and gates,
    its inner nets are solved, and its current into its second outer net is
    sensed.
    """
    devices = [(name, nets, model, values) for _, name, nets, model, values in ring.devices]
    fixed = set(ring.state) | set(RAILS)
    cases = []
    for bias in biases:
        for members, outer in ring.groups:
            nets = {net for index in members for net in ring.devices[index][2]} & fixed
            cases.append((members, {net: bias[net] for net in nets}, outer[1]))
    white, flicker, _ = frozen_noise(settings, folder, devices, cases, frequency)
    shape = (len(biases), len(ring.groups))
    return white.reshape(shape).T, flicker.reshape(shape).T


def switch_noise(settings, ring, folder, band, vctrl, period, node_sensitivity, harmonics=12):
    """White coefficient (rad^2 Hz) of every band switch, whose thermal noise reaches its node through its capacitor.

    An on switch of resistance R in series with C passes its noise current
    into the node with a weight (w R C)^2 / (1 + (w R C)^2), which vanishes
    at low frequency, so only the harmonics of the node's sensitivity fold
    it down. R is read from the switch's own noise at zero drain voltage.
    """
    if not ring.switches:
        return np.zeros(0)
    vdd = settings["vdd"]
    parameters = header_parameters(settings["header"])
    devices = [(name, nets, model, values) for _, name, nets, model, values in ring.devices]
    levels = {"vdd_ring": vdd, "0": 0.0, "vctrl": vctrl} | {f"band{bit}": vdd * (band >> bit & 1) for bit in range(6)}
    cases = []
    for members, rail, plate, _, _ in ring.switches:
        nets = {net for index in members for net in ring.devices[index][2]}
        if unknown := nets - set(levels) - {plate}:
            raise spice.SimulationError(f"band switch nets {sorted(unknown)} have no level")
        cases.append((members, {net: levels[net] for net in nets - {plate}} | {plate: levels[rail]}, plate))
    switch_folder = Path(folder) / "switches"
    switch_folder.mkdir(exist_ok=True)
    white, _, _ = frozen_noise(settings, switch_folder, devices, cases)

    grid = np.arange(1024) / 1024
    return np.array([capacitor_coupled([node_sensitivity(node, phase) for phase in grid], density,
                                       spice_value(value, parameters), period, settings["temp"], harmonics)
                     for (_, _, _, node, value), density in zip(ring.switches, white)])


def capacitor_coupled(sensitivity, density, capacitance, period, temperature, harmonics=12):
    """White coefficient (rad^2 Hz) of a switch's thermal noise coupled into a node through a capacitor.

    sensitivity holds the node's sensitivity (rad/C) at equal steps over one
    cycle, density the switch's white current noise (A^2/Hz) at zero drain
    voltage, from which its resistance is 4kT/density.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size < 2 * harmonics + 2 or not np.all(np.isfinite(sensitivity)):
        raise ValueError("need finite sensitivity samples, more than twice the harmonics")
    if density < 0 or not capacitance > 0 or not period > 0:
        raise ValueError("density must not be negative, capacitance and period must be positive")
    if density == 0:
        return 0.0

    # Harmonic n folds the noise near n/period down with weight |h_n|^2 / 2
    spectrum = np.fft.rfft(sensitivity) / sensitivity.size
    weights = 2 * np.abs(spectrum[1:harmonics + 1]) ** 2
    resistance = 4 * BOLTZMANN * (temperature + 273.15) / density
    product = 2 * np.pi * np.arange(1, harmonics + 1) / period * resistance * capacitance
    injected = density * product ** 2 / (1 + product ** 2)
    return float(np.sum(weights * injected) / (2 * np.pi) ** 2)


# Free-running ring

def _last_before(edges, at, period):
    earlier = edges[edges <= at]
    if earlier.size:
        return earlier[-1]
    later = edges[edges > at]
    if not later.size:
        raise spice.SimulationError("no edge to take a phase from")
    return later[0] - period * np.ceil((later[0] - at) / period)


def ring_noise(settings, folder, band, vctrl, offsets_hz=OFFSET_GRID):
    """Free-running phase noise of the ring at one band and vctrl, an estimate (see NOISE_MODEL).

    Returns a dict with the S_phi coefficients, S_phi on the offsets,
    L(1 MHz), the flicker corner, the impulse sensitivity samples, the
    sources ranked by their share and the CPU seconds taken.
    """
    if not 0 <= int(band) <= 63 or int(band) != band:
        raise ValueError(f"band {band} is not a 6-bit code")
    if not 0 < vctrl < settings["vdd"]:
        raise ValueError(f"vctrl {vctrl} V lies outside the supply")
    if not settings.get("header") or not settings.get("netlist"):
        raise ValueError("settings need the header and netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = spice.cpu_seconds()
    vdd = settings["vdd"]
    level = vdd / 2
    ring = Ring(settings["netlist"])
    saved = list(ring.state)
    say(f"ring: {len(ring.devices)} devices, {len(ring.groups)} noise groups, state nets {', '.join(saved)}")

    # Pilot run: period, phases and bias points
    pilot = _run_ring(settings, ring, folder, band, vctrl, PILOT_STOP, {}, saved, "pilot")
    reference = ring.stage_nodes[0]
    rising = {node: crossings(pilot["time"], pilot[node], level)[0] for node in saved}
    if rising[reference].size < 6:
        raise spice.SimulationError(f"the ring does not oscillate in band {band} at {vctrl:.4f} V")
    period = float(np.mean(np.diff(rising[reference][-4:])))
    last = pilot["time"] >= PILOT_STOP - 2 * period
    swing = {node: np.ptp(pilot[node][last]) for node in saved}
    swinging = [node for node in saved if swing[node] > vdd / 2]
    quiet = [node for node in saved if node not in swinging]
    if set(ring.stage_nodes) - set(swinging):
        raise spice.SimulationError("a stage node does not swing across half the supply")
    power = measure.average_power_mw(pilot["time"], -pilot["supply"], vdd, PILOT_STOP - 2 * period, PILOT_STOP)
    say(f"band {band}, vctrl {vctrl:.4f} V: {1e-9 / period:.4f} GHz, ring {power:.3f} mW")
    kick = KICK_SHARE * power * 1e-3 * period / vdd / len(swinging)

    # Kick targets: each swinging node over the cycle, interleaved so the union is even
    targets = []
    for order, node in enumerate(swinging):
        for index in range(KICKS_PER_NODE):
            relative = (index + order / len(swinging)) / KICKS_PER_NODE
            targets.append((node, rising[node][-1] / period + relative, kick))
    for node in quiet:
        for index in range(QUIET_KICKS):
            targets.append((node, rising[reference][-1] / period + (index + 0.5) / QUIET_KICKS, QUIET_KICK_RATIO * kick))
    schedule = schedule_kicks(targets, period, PILOT_STOP + 0.5 * period)
    stop = schedule[-1][1] + 1.6 * period

    # Kicked runs of both signs. Successive kicks alternate in sign, so that
    # the mean sensitivity does not walk the two runs apart.
    alternate = [1 if order % 2 == 0 else -1 for order in range(len(schedule))]
    waves = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        kicks = {}
        for (index, at), flip in zip(schedule, alternate):
            kicks.setdefault(targets[index][0], []).append((at, sign * flip * targets[index][2]))
        say(f"{len(schedule)} kicks of {'+' if sign > 0 else '-'}{kick * 1e15:.3f} fC on the stage nodes, {stop * 1e9:.2f} ns")
        waves[name] = _run_ring(settings, ring, folder, band, vctrl, stop, kicks, saved, f"kick_{name}")
    edge_time, edge_shift = edge_shifts(waves["plus"], waves["minus"], swinging, level, period)
    steps = kick_response(edge_time, edge_shift, [at for _, at in schedule], period, stop)

    # Sensitivity samples against each node's own phase
    plus_rising = {node: crossings(waves["plus"]["time"], waves["plus"][node], level)[0] for node in saved}
    samples = {"swinging": ([], [])} | {node: ([], []) for node in quiet}
    for (index, at), step, flip in zip(schedule, steps, alternate):
        node, _, charge = targets[index]
        charge *= flip
        centre = at + KICK_WIDTH / 2
        anchor = node if node in swinging else reference
        phase = (centre - _last_before(plus_rising[anchor], centre, period)) / period % 1.0
        key = "swinging" if node in swinging else node
        samples[key][0].append(phase)
        samples[key][1].append(step / charge)
    isf = {key: (np.array(phases), np.array(values)) for key, (phases, values) in samples.items()}
    mean_swing, rms_swing = periodic_moments(*isf["swinging"])
    say(f"stage-node sensitivity: mean {mean_swing * 1e-15:.4g}, rms {rms_swing * 1e-15:.4g} rad/fC")

    # Bias points over the pilot's last cycle
    bias_times = PILOT_STOP - period + (np.arange(BIAS_POINTS) + 0.5) * period / BIAS_POINTS
    biases = []
    for at in bias_times:
        point = {net: float(np.interp(at, pilot["time"], pilot[net])) for net in saved}
        biases.append(point | {"vdd_ring": vdd, "vctrl": vctrl, "0": 0.0})

    # Sensitivity of every net at every bias point
    def sensitivity(net, at):
        if net in RAILS:
            return 0.0
        if net in swinging:
            phase = (at - _last_before(rising[net], at, period)) / period
            return float(periodic_interp(phase, *isf["swinging"]))
        phase = (at - _last_before(rising[reference], at, period)) / period
        return float(periodic_interp(phase, *isf[net]))

    effective = np.array([[sensitivity(outer[1], at) - sensitivity(outer[0], at) for at in bias_times]
                          for _, outer in ring.groups])
    white, flicker = group_noise(settings, ring, folder, biases)
    white_parts, flicker_parts = phase_noise_coefficients(effective, white, flicker)
    switch_parts = switch_noise(settings, ring, folder, band, vctrl, period,
                                lambda net, phase: sensitivity(net, rising[net][-1] + phase * period))
    white_parts = np.concatenate([white_parts, switch_parts])
    flicker_parts = np.concatenate([flicker_parts, np.zeros(len(switch_parts))])
    white_coef = float(np.sum(white_parts))
    flicker_coef = float(np.sum(flicker_parts))
    offsets = np.asarray(offsets_hz, dtype=float)
    s_phi = s_phi_curve(offsets, white_coef, flicker_coef)

    # Shares by device role, stage index dropped
    shares = {}
    sources = [members for members, _ in ring.groups] + [members for members, *_ in ring.switches]
    for members, white_part, flicker_part in zip(sources, white_parts, flicker_parts):
        role = "+".join(re.sub(r"^xring\.(x[a-z]+?)\d+\.", r"\1.", ring.devices[index][1]) for index in members)
        total = shares.setdefault(role, [0.0, 0.0])
        total[0] += white_part
        total[1] += flicker_part

    result = {
        "frequency_hz": 1 / period,
        "ring_power_mw": power,
        "white_coef": white_coef,
        "flicker_coef": flicker_coef,
        "flicker_corner_hz": flicker_coef / white_coef,
        "l_1mhz_dbc": float(ssb_dbc(s_phi_curve(1e6, white_coef, flicker_coef))),
        "offsets_hz": offsets,
        "s_phi": s_phi,
        "isf": isf,
        "isf_stage_mean": mean_swing,
        "isf_stage_rms": rms_swing,
        "shares": shares,
        "left_out": ring.left_out,
        "kicks": len(schedule),
        "kick_charge_c": kick,
        "cpu_s": spice.cpu_seconds() - cpu_start,
        "model": NOISE_MODEL,
    }
    say(f"S_phi = {white_coef:.4g}/f^2 + {flicker_coef:.4g}/f^3 rad^2/Hz, L(1 MHz) {result['l_1mhz_dbc']:.2f} dBc/Hz, "
        f"flicker corner {result['flicker_corner_hz'] / 1e6:.3f} MHz, {result['cpu_s']:.0f} CPU-s")
    return result


# In-loop sources

def header_parameters(path):
    """The .param values of the corner header."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"header {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = spice_value(value, {})
    return found


def spice_value(text, parameters):
    """A number or a braced product of numbers and parameters, with SPICE suffixes."""
    body = text.strip().strip("{}").lower()
    if not body:
        raise ValueError("empty value")
    token = r"(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[a-z]*)|([a-z_]\w*)|([-+*/() ])"
    if re.sub(token, "", body) or not re.search(r"[\w]", body):
        raise ValueError(f"cannot evaluate {text}")
    tokens = []
    for number, unit, name, operator in re.findall(token, body):
        if number:
            scale = SUFFIXES["meg"] if unit.startswith("meg") else SUFFIXES.get(unit[:1], 1.0)
            tokens.append(repr(float(number) * scale))
        elif name:
            if name not in parameters:
                raise ValueError(f"unknown parameter {name} in {text}")
            tokens.append(repr(float(parameters[name])))
        else:
            tokens.append(operator)
    expression = "".join(tokens)
    try:
        return float(eval(expression, {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise ValueError(f"cannot evaluate {text}") from error


def frozen_noise_deck(header, devices, cases, frequency=NOISE_FREQUENCY):
    """Noise and current of device sets held at sampled voltages.

    Each case is (device indices, {net: volts}, sense net): the nets given are
    held by sources, the sense net through a 0 V source whose current is the
    case's current into that net, and any other net is left to the solver.
    The sensed currents are summed into one output through unit
    transresistances, so each device's contribution is the short-circuit
    noise of its own case.
    """
    lines = ["* frozen bias noise", f'.include "{header}"']
    chain = "0"
    first = None
    for case, (members, held, sense) in enumerate(cases):
        nodes = {"0": "0"}
        for index, (net, volts) in enumerate(sorted(held.items())):
            if net == "0":
                continue
            nodes[net] = f"c{case}n{index}"
            if first is None:
                first = f"Vc{case}n{index}"
                lines.append(f"{first} {nodes[net]} 0 dc {volts:.6g} ac 1")
            else:
                lines.append(f"Vc{case}n{index} {nodes[net]} 0 dc {volts:.6g}")
        if sense not in nodes:
            raise spice.SimulationError(f"sense net {sense} is not held")
        local = dict(nodes)
        local[sense] = f"c{case}s"
        for position, index in enumerate(members):
            _, nets, model, values = devices[index]
            mapped = [local.get(net, f"c{case}i_{re.sub(r'[^a-z0-9]', '_', net)}") for net in nets]
            lines.append(f"N{case}d{position} {' '.join(mapped)} {model} {values}")
        lines.append(f"Vs{case} {nodes[sense]} c{case}s 0")
        lines.append(f"H{case} h{case} {chain} Vs{case} 1")
        chain = f"h{case}"
    if first is None:
        raise spice.SimulationError("no cases to solve")
    prints = [f"print " + " ".join(f"vs{case}#branch" for case in range(start, min(start + 20, len(cases))))
              for start in range(0, len(cases), 20)]
    lines += [".options sparse", ".control", "set filetype=ascii", "op"] + prints + [
        f"noise v({chain}) {first} lin 1 {frequency:.6g} {frequency:.6g} 1", "setplot noise1", "write frozen_noise.raw",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frozen_noise(settings, folder, devices, cases, frequency=NOISE_FREQUENCY):
    """White density (A^2/Hz), flicker coefficient (A^2) and current (A, into the sense net) of each case."""
    text = spice.run(frozen_noise_deck(settings["header"], devices, cases, frequency), folder, "frozen_noise")
    vectors = read_ascii_raw(Path(folder) / "frozen_noise.raw")
    white = np.zeros(len(cases))
    flicker = np.zeros(len(cases))
    current = np.zeros(len(cases))
    for case, (members, _, _) in enumerate(cases):
        # The 0 V source carries the current from the held net into the sense net
        current[case] = spice.measure_value(text, f"vs{case}#branch")
        for position in range(len(members)):
            name = f"onoise_n{case}d{position}"
            if name not in vectors or f"{name}_1overf" not in vectors:
                raise spice.SimulationError(f"{name} is missing from the noise results")
            total = vectors[name][0] ** 2
            low = vectors[f"{name}_1overf"][0] ** 2
            if not (np.isfinite(total) and np.isfinite(low)):
                raise spice.SimulationError(f"{name}: unusable noise density")
            white[case] += total - low
            flicker[case] += low * frequency
    return white, flicker, current


def edge_variance(duration, white, current_at_crossing, slope, temperature):
    """Timing variance (s^2) that one node adds to its edge.

    The noise current integrates on the node over the time it takes from
    leaving its rail to its crossing (duration), with white densities
    sampled at equal steps over that time, and the node starts with its kT/C.
    Both are turned into time by the slope at the crossing, the node
    capacitance being the current at the crossing over the slope.
    """
    white = np.asarray(white, dtype=float)
    if white.ndim != 1 or white.size < 1:
        raise ValueError("need white densities over the transition")
    if np.any(white < 0) or not np.all(np.isfinite(white)):
        raise ValueError("white density must be finite and not negative")
    if not (duration > 0 and np.isfinite(duration)):
        raise ValueError("transition time must be positive")
    if not (current_at_crossing != 0 and slope != 0 and np.isfinite(current_at_crossing) and np.isfinite(slope)):
        raise ValueError("crossing current and slope must be finite and non-zero")
    if np.sign(current_at_crossing) != np.sign(slope):
        raise ValueError("the current into the node and its slope have opposite signs")
    integrated = float(np.mean(white)) * duration / 2
    kelvin = temperature + 273.15
    return float(integrated / current_at_crossing ** 2 + BOLTZMANN * kelvin / (current_at_crossing * slope))


class Cells:
    """Flattened devices of a top-level deck's instances, for tracing an edge back through them."""

    def __init__(self, netlist, instances):
        self.subcircuits = read_subcircuits(netlist)
        self.devices = []
        self.capacitors = []
        for instance, cell, connections in instances:
            for kind, name, nets, model, values in flatten(self.subcircuits, cell, f"{instance}.", connections):
                if kind == "n":
                    self.devices.append((name, nets, model, values))
                else:
                    self.capacitors.append((name, nets, values))
        self.nets = sorted({net for _, nets, _, _ in self.devices for net in nets} - {"0"})

    def drivers(self, net):
        return [index for index, (_, nets, _, _) in enumerate(self.devices) if net in (nets[0], nets[2])]


def _cone(cells, wave, output, t_out, window, vdd, rails, stop_prefixes):
    """Nets whose last edge before t_out leads to the output edge, with their crossing times."""
    level = vdd / 2
    found = {}
    queue = [output]
    while queue:
        net = queue.pop()
        if net in found or net in rails or net not in wave or any(net.startswith(prefix) for prefix in stop_prefixes):
            continue
        edges = np.concatenate(crossings(wave["time"], wave[net], level))
        edges = edges[(edges <= t_out + 1e-15) & (edges > t_out - window)]
        if edges.size == 0:
            continue
        found[net] = float(edges.max())
        for index in cells.drivers(net):
            name, nets, model, _ = cells.devices[index]
            queue.append(nets[1])
            other = nets[2] if nets[0] == net else nets[0]
            gate = np.interp(found[net], wave["time"], wave[nets[1]]) if nets[1] in wave else (vdd if nets[1] == "vdd" else 0.0)
            conducting = gate > level if model.startswith("n") else gate < level
            if other not in rails and conducting:
                queue.append(other)
    return found


def chain_jitter(settings, folder, cells, wave, output, t_out, window, rails, stop_prefixes, fixed):
    """Edge jitter (s^2 per edge) that the cells in the cone of one output edge add, by owning instance."""
    vdd = settings["vdd"]
    cone = _cone(cells, wave, output, t_out, window, vdd, rails, stop_prefixes)
    if output not in cone:
        raise spice.SimulationError(f"{output} has no edge before {t_out:.4g} s")
    cases = []
    plan = []
    for net, crossing in sorted(cone.items()):
        members = cells.drivers(net)
        if not members:
            continue
        # The transition starts where the net last left its extreme by a fifth
        # of the way to the crossing (10 % of the supply for a node that
        # reaches its rail, less for a node inside a stack).
        volts = wave[net]
        rising = np.interp(crossing - 1e-13, wave["time"], volts) < vdd / 2
        before = np.flatnonzero((wave["time"] >= crossing - window) & (wave["time"] < crossing))
        if before.size < 2:
            raise spice.SimulationError(f"{net} has no samples before its edge")
        extreme = volts[before].min() if rising else volts[before].max()
        if abs(extreme - vdd / 2) < 0.1 * vdd:
            raise spice.SimulationError(f"{net} barely leaves the crossing level before its edge")
        threshold = extreme + 0.2 * (vdd / 2 - extreme)
        resting = before[(volts[before] <= threshold) if rising else (volts[before] >= threshold)]
        start = wave["time"][resting[-1]]
        points = start + (np.arange(EDGE_POINTS) + 0.5) * (crossing - start) / EDGE_POINTS
        slope = float(np.interp(crossing, wave["time"][1:], np.diff(volts) / np.diff(wave["time"])))
        first_case = len(cases)
        for at in list(points) + [crossing]:
            held = {}
            for index in members:
                for terminal in cells.devices[index][1]:
                    if terminal in fixed:
                        held[terminal] = fixed[terminal]
                    elif terminal in wave:
                        held[terminal] = float(np.interp(at, wave["time"], wave[terminal]))
                    else:
                        raise spice.SimulationError(f"net {terminal} was not saved")
            cases.append((members, held, net))
        owner = cells.devices[members[0]][0].rsplit(".", 1)[0].split(".")[0]
        plan.append((net, owner, crossing - start, slope, first_case))
    white, _, current = frozen_noise(settings, folder, cells.devices, cases)
    shares = {}
    details = {}
    for net, owner, duration, slope, first_case in plan:
        # The 0 V source's current runs from the held net into the devices, so
        # the current into the node is its negative.
        variance = edge_variance(duration, white[first_case:first_case + EDGE_POINTS],
                                 -current[first_case + EDGE_POINTS], slope, settings["temp"])
        shares[owner] = shares.get(owner, 0.0) + variance
        details[net] = (variance, duration, slope, -current[first_case + EDGE_POINTS],
                        float(np.mean(white[first_case:first_case + EDGE_POINTS])))
    return shares, details


def _code_lines(prefix, nets, value, lines):
    for bit, net in enumerate(nets):
        lines.append(f"R{prefix}{bit} {net} {'vdd' if value >> bit & 1 else '0'} 1k")


def sampler_capacitors(netlist, parameters):
    """Sampling and hold capacitance of the detector, from its capacitors."""
    found = read_subcircuits(netlist)
    if "sspd" not in found:
        raise spice.SimulationError("subcircuit sspd is not in the netlist")
    ports = found["sspd"][0]
    elements = flatten(found, "sspd", "", ports)
    sampling = {nets[2] if nets[0] == "vin" else nets[0] for kind, _, nets, _, _ in elements
                if kind == "n" and "vin" in (nets[0], nets[2])}
    if len(sampling) != 1:
        raise spice.SimulationError(f"the sampling switch of sspd reaches {sorted(sampling)}, not one net")
    sampling = sampling.pop()

    def total(net):
        values = [spice_value(value, parameters) for kind, _, nets, _, value in elements if kind == "c" and net in nets]
        if not values:
            raise spice.SimulationError(f"no capacitor on sspd net {net}")
        return float(sum(values))

    return total(sampling), total("vhold")


def sampler_psd(c_sample, c_hold, slope, temperature, f_ref=F_REF):
    """White timing PSD (s^2/Hz, one-sided up to f_ref/2) of the sampler's kT/C.

    The sample carries kT/Cs. The hold switch leaves kT*Cs/(Ch*(Cs+Ch)) on
    Ch, which is referred back to the sample through the share Cs/(Cs+Ch)
    that each hold moves. Both are taken once a reference cycle.
    """
    if not (c_sample > 0 and c_hold > 0):
        raise ValueError("capacitances must be positive")
    if not slope > 0 or not f_ref > 0:
        raise ValueError("slope and reference frequency must be positive")
    kt = BOLTZMANN * (temperature + 273.15)
    volts = kt / c_sample + kt * (c_sample + c_hold) / (c_sample * c_hold)
    return 2 * volts / slope ** 2 / f_ref


def pump_psd(input_white, slope, pulse, f_ref=F_REF):
    """White timing PSD (s^2/Hz) of the pump's input-referred white noise, gated by its pulse.

    Gating keeps the pulse's share d of the white noise current, and the
    pump's mean current is gm*d times the held error, so the error that
    the noise stands for has a density of input_white/d.
    """
    if not (input_white >= 0 and slope > 0 and pulse > 0 and f_ref > 0):
        raise ValueError("pump noise, slope, pulse and reference frequency must be positive")
    duty = pulse * f_ref
    if duty >= 1:
        raise ValueError("the pump pulse is longer than a reference cycle")
    return input_white / duty / slope ** 2


def pump_noise(settings, folder, frequency=NOISE_FREQUENCY):
    """The pump at its null with the pulse on and its own bias: gm, white and flicker input noise at vhold."""
    vdd = settings["vdd"]
    netlist = settings["netlist"]
    lines = ["* pump noise at the null", f'.include "{settings["header"]}"', f'.include "{netlist}"',
             f"Vdd vdd 0 {vdd}", "Ren en vdd 1k", "Rpulse pulse vdd 1k"]
    _cell_line("xbias", "bias", subckt_ports(netlist, "bias"),
               {"vdd": "vdd", "vss": "0", "en": "en", "ibias_pump": "ibias_pump", "ibias_fll": "ibias_fll",
                "vmid": "vmid", "vlo": "vlo", "vhi": "vhi"}, lines)
    lines += ["* the frequency helper's input diode on its bias",
              "Nflldiode1 ibias_fll ibias_fll flldiode vdd pmos_lvt nfin=8",
              "Nflldiode2 flldiode ibias_fll vdd vdd pmos_lvt nfin=8"]
    _cell_line("xpump", "gm_pump", subckt_ports(netlist, "gm_pump"),
               {"vdd": "vdd", "vss": "0", "vhold": "vhold", "vmid": "vmid", "pulse": "pulse",
                "ibias": "ibias_pump", "vctrl": "vctrl"}, lines)
    lines += [f"Vhold vhold 0 dc {vdd / 2:.4g} ac 1", f"Vctrl_held vctrl_held 0 {vdd / 2:.4g}",
              "Vsense vctrl_held vctrl 0", "Hout out 0 Vsense 1", ".options sparse",
              ".control", "set filetype=ascii", "op", "let null = v(vmid)", "alter vhold dc = $&null", "print null",
              f"noise v(out) vhold lin 1 {frequency:.6g} {frequency:.6g} 1", "setplot noise1", "write pump_noise.raw",
              ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, "pump_noise")
    vectors = read_ascii_raw(Path(folder) / "pump_noise.raw")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in vectors or not np.isfinite(vectors[name][0]) or vectors[name][0] <= 0:
            raise spice.SimulationError(f"pump noise: {name} is missing or unusable")
    output = vectors["onoise_spectrum"][0] ** 2
    gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
    low = sum(values[0] ** 2 for name, values in vectors.items() if name.endswith("_1overf"))
    if not 0 <= low <= output * (1 + 1e-9):
        raise spice.SimulationError("pump noise: the flicker part exceeds the total")
    return {"gm": float(gain), "null_v": spice.measure_value(text, "null"),
            "input_white": float((output - low) / gain ** 2), "input_flicker": float(low * frequency / gain ** 2)}


def reference_path(settings, folder, dtc_code, f_ref):
    """Reference buffer, DTC and sampling clock on one rising reference edge, the sampler as load."""
    vdd = settings["vdd"]
    netlist = settings["netlist"]
    period = 1 / f_ref
    delay = 0.3e-9
    instances = [("xrefbuf", "refbuf", {"vdd": "vdd", "vss": "0", "in": "ref", "out": "ref_clean"}),
                 ("xdtc", "dtc", {"vdd": "vdd", "vss": "0", "in": "ref_clean", "out": "ref_delayed"}
                  | {f"code{bit}": f"dtc{bit}" for bit in range(6)}),
                 ("xtiming", "sample_timing", {"vdd": "vdd", "vss": "0", "clk": "ref_delayed", "clk_s": "clk_s",
                                               "clk_h": "clk_h", "clk_c": "clk_c", "pulse": "pulse"})]
    lines = ["* reference path", f'.include "{settings["header"]}"', f'.include "{netlist}"', f"Vdd vdd 0 {vdd}",
             f"Vref_source ref_source 0 pulse(0 {vdd} {delay:.4g} 25p 25p {period / 2 - 25e-12:.6g} {period:.6g})",
             "Rref ref_source ref 200"]
    _code_lines("dtc", [f"dtc{bit}" for bit in range(6)], dtc_code, lines)
    resolved = []
    for instance, cell, known in instances:
        ports = subckt_ports(netlist, cell)
        _cell_line(instance, cell, ports, known, lines)
        resolved.append((instance, cell, [known.get(port, f"{instance}_{port}") for port in ports]))
    _cell_line("xsspd", "sspd", subckt_ports(netlist, "sspd"),
               {"vdd": "vdd", "vss": "0", "vin": "vin", "clk_s": "clk_s", "clk_h": "clk_h", "clk_c": "clk_c",
                "vhold": "vhold", "vmid": "vmid", "sign": "sign"}, lines)
    lines += [f"Vvin vin_source 0 {vdd / 2:.4g}", "Rvin vin_source vin 1k", f"Vvmid vmid_source 0 {vdd / 2:.4g}",
              "Rvmid vmid_source vmid 1k",
              "* the pump's pulse inverter and switch gates on pulse",
              "Npulseloadn pulse_load pulse 0 0 nmos_lvt nfin=1", "Npulseloadp pulse_load pulse vdd vdd pmos_lvt nfin=1",
              "Npulsegaten pulse_gate pulse 0 0 nmos_lvt nfin=2", "Npulsegatep pulse_gate pulse vdd vdd pmos_lvt nfin=2",
              "Cpulse_load pulse_load 0 {wire}", "Cpulse_gate pulse_gate 0 {wire}"]
    cells = Cells(netlist, resolved)
    saved = [net for net in cells.nets if net != "vdd"]
    stop = delay + 1.6e-9
    lines += [".options method=trap klu bypass=1", f".tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}", ".control",
              "set wr_singlescale", "run", f"wrdata reference_wave.txt {' '.join(f'v({net})' for net in saved)}",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "reference")
    wave = spice.read_columns(Path(folder) / "reference_wave.txt", saved, stop)
    falling = measure.edge_times(wave["time"], wave["clk_s"], vdd / 2, rising=False)
    falling = falling[falling > delay]
    if falling.size == 0:
        raise spice.SimulationError("clk_s never falls after the reference edge")
    sample = float(falling[0])
    pulse_rise = measure.edge_times(wave["time"], wave["pulse"], vdd / 2)
    pulse_fall = measure.edge_times(wave["time"], wave["pulse"], vdd / 2, rising=False)
    pulse_rise = pulse_rise[pulse_rise > sample]
    if pulse_rise.size == 0 or not np.any(pulse_fall > pulse_rise[0]):
        raise spice.SimulationError("no whole pump pulse after the sampling edge")
    pulse = float(pulse_fall[pulse_fall > pulse_rise[0]][0] - pulse_rise[0])
    fixed = {"vdd": vdd, "0": 0.0}
    shares, cone = chain_jitter(settings, folder, cells, wave, "clk_s", sample, sample - delay + 50e-12,
                                {"vdd", "0"}, [], fixed)
    return shares, pulse, cone


def interpolator_path(settings, folder, band, vctrl, pi_code):
    """Ring phases through the mux and interpolator to the sampler, on one rising output edge."""
    vdd = settings["vdd"]
    netlist = settings["netlist"]
    ring = Ring(netlist)
    # The interpolator's loads follow the ring's band bits, as at the top level
    pi_known = {"vdd": "vdd", "vss": "0", "a": "phase_a", "b": "phase_b", "out": "phase_out"} | \
               {f"code{bit}": f"pi_code{bit}" for bit in range(3)} | {f"band{bit}": f"band{bit}" for bit in range(6)}
    extra = ["Cphase_a phase_a 0 {wire}", "Cphase_b phase_b 0 {wire}"]
    _code_lines("pi_code", [f"pi_code{bit}" for bit in range(3)], pi_code, extra)
    pi_ports = subckt_ports(netlist, "pi")
    _cell_line("xpi", "pi", pi_ports, pi_known, extra)
    _cell_line("xsspd", "sspd", subckt_ports(netlist, "sspd"),
               {"vdd": "vdd", "vss": "0", "vin": "phase_out", "clk_s": "track", "clk_h": "0", "clk_c": "0",
                "vhold": "vhold", "vmid": "vmid", "sign": "sign"}, extra)
    extra += ["Rtrack track vdd 1k", f"Vvmid vmid_source 0 {vdd / 2:.4g}", "Rvmid vmid_source vmid 1k"]
    mux_ports = subckt_ports(netlist, "phase_mux")
    mux_known = {"vdd": "vdd", "vss": "0", "a": "phase_a", "b": "phase_b"} | {f"p{phase}": f"p{phase}" for phase in range(8)}
    cells = Cells(netlist, [("xring", "ring", ring.connections),
                            ("xmux", "phase_mux", [mux_known.get(port, f"xmux_{port}") for port in mux_ports]),
                            ("xpi", "pi", [pi_known.get(port, f"xpi_{port}") for port in pi_ports])])
    saved = [net for net in cells.nets if net not in ("vdd", "vdd_ring") and not net.startswith("xring.xbank")
             and (not net.startswith("xring.") or net in ring.state)]
    stop = PILOT_STOP
    deck = ring_deck(settings, ring, band, vctrl, stop, {}, saved, "interpolator", extra=extra, phase_loads=False)
    spice.run(deck, folder, "interpolator")
    wave = spice.read_columns(Path(folder) / "interpolator_wave.txt", saved + ["supply"], stop)
    rising = measure.edge_times(wave["time"], wave["phase_out"], vdd / 2)
    rising = rising[rising < stop - 50e-12]
    if rising.size < 3:
        raise spice.SimulationError("the interpolator output has too few edges")
    period = float(np.mean(np.diff(rising[-3:])))
    fixed = {"vdd": vdd, "vdd_ring": vdd, "0": 0.0}
    shares, cone = chain_jitter(settings, folder, cells, wave, "phase_out", float(rising[-1]), 0.75 * period,
                                {"vdd", "vdd_ring", "0"}, ["xring."], fixed)
    index = np.searchsorted(wave["time"], rising[-1])
    slope = float((wave["phase_out"][index] - wave["phase_out"][index - 1]) / (wave["time"][index] - wave["time"][index - 1]))
    return shares, slope, 1 / period, cone


def loop_noise(settings, folder, band, vctrl, slope=None, pi_code=PI_CODE, dtc_code=DTC_CODE, f_ref=F_REF):
    """In-loop noise sources as white timing PSDs at the sampler (s^2/Hz, one-sided up to f_ref/2), an estimate.

    band and vctrl run the ring for the interpolator's edge. slope is the
    sampled slope (V/s) from the detector's characterisation;
    without it the interpolator output's slope at its crossing is used, which
    leaves out the sampling gate's filtering. The reference itself is given
    as REFERENCE_PROFILE (see reference_s_phi).
    """
    if not settings.get("header") or not settings.get("netlist"):
        raise ValueError("settings need the header and netlist")
    if slope is not None and not slope > 0:
        raise ValueError("the sampled slope must be positive")
    if not 0 <= pi_code < 8 or not 0 <= dtc_code < 64:
        raise ValueError("interpolator code is 3 bits and DTC code 6 bits")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = spice.cpu_seconds()
    temperature = settings["temp"]

    # Edge paths
    say(f"reference path, DTC code {dtc_code}")
    (folder / "reference").mkdir(exist_ok=True)
    reference_shares, pulse, _ = reference_path(settings, folder / "reference", dtc_code, f_ref)
    say(f"interpolator path, band {band}, vctrl {vctrl:.4f} V, code {pi_code}")
    (folder / "interpolator").mkdir(exist_ok=True)
    phase_shares, edge_slope, frequency, _ = interpolator_path(settings, folder / "interpolator", band, vctrl, pi_code)
    used_slope = slope if slope is not None else edge_slope
    say(f"pump pulse {pulse * 1e9:.3f} ns, interpolator slope {edge_slope:.4g} V/s, slope used {used_slope:.4g} V/s")

    # Sampler and pump
    c_sample, c_hold = sampler_capacitors(settings["netlist"], header_parameters(settings["header"]))
    (folder / "pump").mkdir(exist_ok=True)
    pump = pump_noise(settings, folder / "pump")

    def per_edge(variance):
        return 2 * variance / f_ref

    sources = {
        "sampler": sampler_psd(c_sample, c_hold, used_slope, temperature, f_ref),
        "pump": pump_psd(pump["input_white"], used_slope, pulse, f_ref),
        "interpolator": per_edge(phase_shares.get("xmux", 0.0) + phase_shares.get("xpi", 0.0)),
        "phase_buffers": per_edge(phase_shares.get("xring", 0.0)),
        "dtc": per_edge(reference_shares.get("xdtc", 0.0)),
        "sampling_clock": per_edge(reference_shares.get("xtiming", 0.0)),
        "reference_buffer": per_edge(reference_shares.get("xrefbuf", 0.0)),
    }
    for name, value in sources.items():
        if not (np.isfinite(value) and value > 0):
            raise spice.SimulationError(f"source {name} came out as {value}")
    result = {
        "sources_s2_per_hz": sources,
        "rms_per_edge_s": {name: float(np.sqrt(value * f_ref / 2)) for name, value in sources.items()},
        "slope_v_per_s": used_slope,
        "interpolator_slope_v_per_s": edge_slope,
        "pulse_s": pulse,
        "pump_gm_s": pump["gm"],
        "pump_input_white_v2_per_hz": pump["input_white"],
        "pump_flicker_corner_hz": pump["input_flicker"] / pump["input_white"],
        "c_sample_f": c_sample,
        "c_hold_f": c_hold,
        "ring_frequency_hz": frequency,
        "reference_profile_dbc": REFERENCE_PROFILE,
        "cpu_s": spice.cpu_seconds() - cpu_start,
        "model": NOISE_MODEL,
    }
    for name, value in sources.items():
        say(f"{name:18s} {value:.4g} s^2/Hz, {result['rms_per_edge_s'][name] * 1e15:.1f} fs rms an edge")
    say(f"loop sources took {result['cpu_s']:.0f} CPU-s")
    return result
