"""Phase-select, interpolator and DTC runs"""

import math
import re
import zlib
from pathlib import Path

import numpy as np

from wachi import measure, spice
from wachi.startup import RING_LEVELS, open_plate

TAPS = 32
QUADRANT = 8
CODES = 64
BANDS = 64

STEP = "1p"
MAX_STEP = "2p"
TAP_MAX_STEP = 4e-12
CHARGE_TOLERANCE = "1e-16"
LEAD = 1.5e-9
PIPELINE = 300e-12
SEARCH_SKIP = 2
VCTRL_MARGIN = 0.2
CODE_EDGE = 20e-12
REF_EDGE = 25e-12
DTC_MAX_STEP = "3p"
# The whole-loop deck's integration (largest step, options), which the model's
# tables must share, and the faster trap sweep of the bench's own runs
LOOP_INTEGRATION = ("3p", "")
# The whole-loop deck's integration below 0 C, where trap stops at 3 ps
COLD_LOOP_INTEGRATION = ("2p", "")
FAST_INTEGRATION = ("3p", "rshunt=1e12")
# A tap sweep that stops at 3 ps runs trap again at 2 ps before it falls back
# to gear. At ff and 5.0 GHz trap stops at 3 ps in every seed, and gear at
# 1e-16 C costs about 2.6 times the CPU of trap at 2 ps.
FINE_INTEGRATION = ("2p", "rshunt=1e12")
# The DTC runs at 1 GHz rather than the reference's 250 MHz. Only the sampling
# edge is timed, and the nodes that load clk_s settle well inside half of 1 ns.
DTC_PERIOD = 1e-9

RAIL_START = 0.12

# The codes that the tap and DTC sweeps drive through the logic's output
# drivers, by their top-level names, and the nets that they drive here
TAP_CODE_NETS = {"quad0": "quad0", "quad1": "quad1", "pi0": "code0", "pi1": "code1", "pi2": "code2"}
DTC_CODE_NETS = {f"dtc{bit}": f"dtc{bit}" for bit in range(6)}
DRIVERS = "xdrivers"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
IDENTIFIER = re.compile(r"\b[a-z_]\w*\b", re.I)
GLOBAL_NODES = {"0", "gnd"}


# Netlist

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(re.sub(r"\s*=\s*", "=", stripped))
    return lines


def read_subckts(text):
    """Subcircuits of a netlist: name -> (ports, default parameters, body lines)."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            params = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1].lower(), ports, params, [])
        elif key == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subckts


def subckt_ports(text, name):
    """Port list of one subcircuit in a netlist."""
    subckts = read_subckts(text)
    if name.lower() not in subckts:
        raise spice.SimulationError(f"subcircuit {name} is not in the netlist")
    return subckts[name.lower()][0]


def evaluate(expression):
    """Value of a numeric expression with SPICE scale suffixes."""
    text = expression.strip().strip("{}")

    def number(found):
        scale = SUFFIX.get((found.group(2) or "").lower(), 1.0)
        return repr(float(found.group(1)) * scale)

    plain = NUMBER.sub(number, text)
    if IDENTIFIER.search(plain.replace("e+", "").replace("e-", "")):
        raise ValueError(f"cannot evaluate '{expression}'")
    return float(eval(plain, {"__builtins__": {}}, {}))


def _substitute(word, values):
    """Replace subcircuit parameters inside braces by their values."""
    def inner(found):
        body = IDENTIFIER.sub(lambda name: f"({values[name.group(0).lower()]})"
                              if name.group(0).lower() in values else name.group(0), found.group(1))
        return "{" + body + "}"
    return re.sub(r"\{([^}]*)\}", inner, word)


def _parameter_value(text, values):
    text = _substitute(text, values)
    if text.startswith("{"):
        return text[1:-1]
    return repr(evaluate(text))


class Flattener:
    """Expands instances into flat device lines, each with its own threshold draw."""

    def __init__(self, netlist_text, seed=None, vt_sigma=0.0):
        self.subckts = read_subckts(netlist_text)
        self.seed = seed
        self.vt_sigma = vt_sigma
        self.nodes = set()
        self.devices = 0
        self.instances = {}

    def delvt(self, name, fins):
        if self.seed is None:
            return None
        # Key the draw on the device's path, so a device keeps its offset in every deck.
        generator = np.random.default_rng([int(self.seed), zlib.crc32(name.lower().encode())])
        return generator.standard_normal() * self.vt_sigma / math.sqrt(fins)

    def expand(self, lines, prefix="", nodes=None, values=None):
        nodes = nodes or {}
        values = values or {}
        out = []

        def node(name):
            lower = name.lower()
            if lower in nodes:
                return nodes[lower]
            if lower in GLOBAL_NODES or not prefix:
                self.nodes.add(lower)
                return lower
            flat = f"{prefix}.{lower}"
            self.nodes.add(flat)
            return flat

        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            path = f"{prefix}.{words[0].lower()}" if prefix else words[0].lower()
            flat_name = path.replace(".", "_")
            if kind == "x":
                positional = [word for word in words[1:] if "=" not in word]
                overrides = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                name = positional[-1].lower()
                if name not in self.subckts:
                    raise ValueError(f"{words[0]}: subcircuit {name} is not in the netlist")
                ports, defaults, body = self.subckts[name]
                if len(ports) != len(positional) - 1:
                    raise ValueError(f"{words[0]}: {len(positional) - 1} nodes for {len(ports)} ports of {name}")
                inner = {port.lower(): node(net) for port, net in zip(ports, positional[:-1])}
                params = {key: _parameter_value(value, values) for key, value in defaults.items()}
                for key, value in overrides.items():
                    if key not in defaults:
                        raise ValueError(f"{words[0]}: {name} has no parameter {key}")
                    params[key] = _parameter_value(value, values)
                self.instances[path] = (name, inner)
                out += self.expand(body, path, inner, params)
            elif kind == "n":
                params = [_substitute(word, values) for word in words[6:]]
                fins = 1
                for index, word in enumerate(params):
                    if word.lower().startswith("nfin="):
                        fins = evaluate(word.split("=", 1)[1])
                        params[index] = f"nfin={int(round(fins))}"
                offset = self.delvt(flat_name, fins)
                if offset is not None:
                    params.append(f"delvtrand={offset:.6g}")
                self.devices += 1
                out.append(" ".join([f"N{flat_name}"] + [node(word) for word in words[1:5]]
                                    + [words[5]] + params))
            elif kind in "cr":
                value = _substitute(" ".join(words[3:]), values)
                out.append(f"{kind.upper()}{flat_name} {node(words[1])} {node(words[2])} {value}")
            else:
                raise ValueError(f"{words[0]}: no flat form for this element")
        return out


# Decks

def _run(text, folder, name, rest=None):
    """Run a deck, with two fallbacks for the fast corner.

    Where the first time point fails (at ff and -40 C some seeds give an
    operating point from which the kit's gate-current model cannot take a
    step), rest, the same deck started from its initial conditions (uic),
    runs instead, and so do the later runs of the same bench. Where a run
    stops later with a time step too small, it runs once more with a
    tighter charge tolerance. The default (1e-14 C)
    sometimes stops a run on the control node at ff, and 1e-16 C gets
    through at up to twice the time points, so it is kept for the runs that
    need it, and for every later run of the same kind (tap sweeps, DTC
    sweeps or searches, by the first word of the name) once one has.
    """
    start = spice.cpu_seconds()
    if rest is not None and _fallback["rest"]:
        log = _run_tolerant(rest, folder, name)
    else:
        try:
            log = _run_tolerant(text, folder, name)
        except spice.SimulationError:
            failed = (Path(folder) / f"{name}.log").read_text().lower()
            if rest is None or "initial timepoint" not in failed:
                raise
            print(f"[pidtc] {name}: no first time step from the operating point, starting from rest", flush=True)
            _fallback["rest"] = True
            log = _run_tolerant(rest, folder, name)
    print(f"[pidtc] {name}: {spice.cpu_seconds() - start:.0f} s of CPU", flush=True)
    return log


def _run_tolerant(text, folder, name):
    tight = text.replace(".options method=", ".options chgtol=1e-16 method=")
    family = name.split("_")[0]
    if family in _fallback["tight"] or tight == text:
        return spice.run(tight, folder, name)
    try:
        return spice.run(text, folder, name)
    except spice.SimulationError:
        failed = Path(folder) / f"{name}.log"
        log = failed.read_text().lower()
        if "timestep too small" not in log or "initial timepoint" in log:
            raise
        failed.rename(failed.with_name(f"{name}_stopped.log"))
        print(f"[pidtc] {name}: time step too small, running again with chgtol=1e-16", flush=True)
        _fallback["tight"].add(family)
        return spice.run(tight, folder, name)


_fallback = {"tight": set(), "rest": False}


def _head(settings, title):
    return [f"* {title}", f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']


def _tail(step, stop, wrdata, saved, uic=False, charge=None, loop_like=None):
    """Options, transient and output of a deck.

    loop_like, a (largest step, options) pair, integrates as the whole-loop deck
    does (trap, the default charge tolerance, from the initial conditions),
    for the tables that fit the loop model.
    """
    if loop_like:
        options = f".options klu bypass=1 {loop_like[1]}".rstrip()
        transient = f".tran {STEP} {stop:.10g} 0 {loop_like[0]} uic"
    else:
        # A shunt of 1 GOhm on every node lets the operating point converge
        # at ff. Gear, because
        # trap stopped with a time step too small at ff, in the tap sweep on
        # the control node and in the DTC sweep at a reference edge.
        tolerance = f"chgtol={charge} " if charge else ""
        options = f".options {tolerance}method=gear klu rshunt=1e9"
        transient = f".tran {STEP} {stop:.10g} 0 {step}" + (" uic" if uic else "")
    return [options, transient, ".control", "set wr_singlescale", "run",
            f"wrdata {wrdata} " + " ".join(f"v({name})" for name in saved),
            ".endc", ".end"]


def _run_fast(deck, careful, folder, name, finer=()):
    """Run a bench sweep with trap at 3 ps and a 1 TOhm shunt, then with each of finer, and with gear where all of them stop.

    Trap at 3 ps with a 1 TOhm shunt took about a third of the CPU time of
    gear at a charge tolerance of 1e-16 C on the same tap sweep, and gave
    the same steps within 0.03 of T/32 at tt and 4.8 GHz.
    """
    start = spice.cpu_seconds()
    for integration in (FAST_INTEGRATION, *finer):
        try:
            log = spice.run(deck(integration), folder, name)
            print(f"[pidtc] {name}: {spice.cpu_seconds() - start:.0f} s of CPU", flush=True)
            return log
        except spice.SimulationError as error:
            _set_aside_stall(folder, name, f"trap_{integration[0]}", error)
            print(f"[pidtc] {name}: time step too small with trap at {integration[0]}", flush=True)
    print(f"[pidtc] {name}: running again with gear", flush=True)
    return _run(careful, folder, name)


def _set_aside_stall(folder, name, suffix, error):
    """Keep the log of a run that stopped on its time step under another name; raise error for any other failure."""
    failed = Path(folder) / f"{name}.log"
    if "timestep too small" not in failed.read_text().lower():
        raise error
    failed.rename(failed.with_name(f"{name}_{suffix}.log"))


def _run_loop_like(deck, careful, folder, name):
    """Run a model deck as the whole loop is run, at 3 ps and then at 2 ps, then with the bench's 1 TOhm shunt, then as the bench's careful deck.

    At ff and -40 C the tap deck stopped on the ramp of a stage-2 end cell
    at 3 ps, and ran through at 2 ps, as the loop deck does there. Without
    that step it stopped with the shunt too, and gear took about twice the
    CPU of trap at 2 ps. Each fallback is printed with the table it gives.
    """
    start = spice.cpu_seconds()
    try:
        log = spice.run(deck(LOOP_INTEGRATION), folder, name)
    except spice.SimulationError as error:
        _set_aside_stall(folder, name, "stopped", error)
        print(f"[pidtc] {name}: time step too small as the loop integrates, running again at {COLD_LOOP_INTEGRATION[0]}s", flush=True)
        try:
            log = spice.run(deck(COLD_LOOP_INTEGRATION), folder, name)
        except spice.SimulationError as again:
            _set_aside_stall(folder, name, "stopped_fine", again)
            print(f"[pidtc] {name}: time step too small at {COLD_LOOP_INTEGRATION[0]}s, running again with a 1 TOhm shunt", flush=True)
            log = _run_shunt_or_gear(deck, careful, folder, name)
    print(f"[pidtc] {name}: {spice.cpu_seconds() - start:.0f} s of CPU", flush=True)
    return log


def _run_shunt_or_gear(deck, careful, folder, name):
    try:
        return spice.run(deck(FAST_INTEGRATION), folder, name)
    except spice.SimulationError as error:
        _set_aside_stall(folder, name, "shunt", error)
        print(f"[pidtc] {name}: time step too small with the shunt, running again with gear", flush=True)
        return _run(careful, folder, name)


def _run_sweep(lines, step, stop, name, saved, folder, loop_like, finer=()):
    """Run a sweep deck from its initial conditions, as the loop does for a model table, else as the bench does."""
    def deck(integration):
        return "\n".join(lines + _tail(step, stop, f"{name}.txt", saved, loop_like=integration)) + "\n"

    careful = "\n".join(lines + _tail(step, stop, f"{name}.txt", saved, uic=True, charge=CHARGE_TOLERANCE)) + "\n"
    if loop_like:
        return _run_loop_like(deck, careful, folder, name)
    return _run_fast(deck, careful, folder, name, finer)


def _bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def _level_pwl(levels, times, vdd):
    """PWL text for a logic level that takes levels[k] from times[k]."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(times[k], levels[k - 1]), (times[k] + CODE_EDGE, levels[k])]
    return " ".join(f"{t:.6e} {v * vdd:.4g}" for t, v in points)


def _ring_lines(flattener, sspd_ports, band, vctrl, with_pi=True):
    """Ring, mux, interpolator and sampler, with a 1-fin inverter on every phase as the top level's loads.

    With the interpolator, the quadrant and interpolator codes come through
    the logic's output drivers as in the top level, from the nets quad0_n,
    quad1_n and code0_n to code2_n. The sampling clock is held high through
    1 kOhm, where the top level's sample timing holds it while the reference
    is low; the reference buffer, DTC and sample timing in its place moved
    the INL by under 0.03 ps at ss_wire2x and 4.95 GHz.
    """
    lines = ["Vdd vdd 0 {vdd}",
             f"Vctrl_source vctrl_source 0 {vctrl:.6g}", "Rctrl vctrl_source vctrl {10k*rscale}",
             "Cctrl vctrl 0 {1p*cscale}"]
    for index, bit in enumerate(_bits(band, 6)):
        lines += [f"Vband{index} band_source{index} 0 {{{bit}*vdd}}", f"Rband{index} band_source{index} band{index} 1k",
                  f"Cband{index} band{index} 0 {{wire}}"]

    # divider, output buffer and balance inverters
    devices = []
    for phase in range(8):
        devices += [f"Nloadn{phase} pload{phase} p{phase} 0 0 nmos_lvt nfin=1",
                    f"Nloadp{phase} pload{phase} p{phase} vdd vdd pmos_lvt nfin=1"]
        lines.append(f"Cpload{phase} pload{phase} 0 {{wire}}")
    devices += ["xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 p0 p1 p2 p3 p4 p5 p6 p7 ring",
                _mux_line(flattener.subckts["phase_mux"][0])]
    if with_pi:
        devices.append(_pi_line(flattener.subckts["pi"][0]))
        devices.append(_driver_line(flattener.subckts["code_drivers"][0], TAP_CODE_NETS))
        devices.append(_sspd_line(sspd_ports, "phase_out", "clk_s", "0", "0"))
        lines += ["Vmid vmid_source 0 {vdd/2}", "Rmid vmid_source vmid 10k", "Cmid vmid 0 {1f*cscale}",
                  "Vclk_s clk_s_source 0 {vdd}", "Rclk_s clk_s_source clk_s 1k", "Cclk_s clk_s 0 {1f*cscale}"]
    else:
        lines += ["Ca phase_a 0 {2f*cscale}", "Cb phase_b 0 {2f*cscale}"]
    lines += _without_idle_drivers(flattener.expand(devices))
    return lines


def _without_idle_drivers(lines):
    """Flat lines less the code drivers' inverters and wires of the codes that the deck does not drive.

    Those inverters share only the ideal supplies with the driven ones, so
    no driven net changes, and they took about a sixth of the tap sweep's
    CPU time.
    """
    kept = []
    for line in lines:
        words = line.split()
        if words[0].lower().startswith((f"n{DRIVERS}_", f"c{DRIVERS}_")):
            nets = words[1:5] if words[0][0] in "Nn" else words[1:3]
            if any(net.endswith("_spare") for net in nets) or all(net == "0" for net in nets):
                continue
        kept.append(line)
    return kept


def _driver_line(ports, nets):
    """The logic's code drivers by their own port list.

    nets maps a driven code (the top level's name) to the net that it drives
    here, and that net's name with _n to the driver's input. The other
    inputs are tied low and the other outputs go to spare nets.
    """
    known = {"vdd": "vdd", "vss": "0"}
    for port in ports:
        name = port.lower()
        if name in known:
            continue
        if name.endswith("_n"):
            known[name] = f"{nets[name[:-2]]}_n" if name[:-2] in nets else "0"
        else:
            known[name] = nets.get(name, f"{name}_spare")
    missing = [code for code in nets if code not in known]
    if missing:
        raise spice.SimulationError(f"the code drivers have no output for {missing}")
    return f"{DRIVERS} " + " ".join(known[port.lower()] for port in ports) + " code_drivers"


def _mux_line(ports):
    """Quadrant mux instance by its own port list."""
    nets = {"vdd": "vdd", "vss": "0", "quad0": "quad0", "quad1": "quad1", "a": "phase_a", "b": "phase_b"}
    nets.update({f"p{phase}": f"p{phase}" for phase in range(8)})
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise spice.SimulationError(f"mux ports {missing} have no connection in this bench")
    return "xmux " + " ".join(nets[port.lower()] for port in ports) + " phase_mux"


def _pi_line(ports):
    """Interpolator instance by its own port list, on the codes and the band."""
    nets = {"vdd": "vdd", "vss": "0", "a": "phase_a", "b": "phase_b", "code0": "code0", "code1": "code1",
            "code2": "code2", "out": "phase_out"}
    nets.update({f"band{bit}": f"band{bit}" for bit in range(6)})
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise spice.SimulationError(f"interpolator ports {missing} have no connection in this bench")
    return "xpi " + " ".join(nets[port.lower()] for port in ports) + " pi"


def _sspd_line(ports, vin, clk_s, clk_h, clk_c):
    """Sampler instance by its own port list, with chop held low where it exists."""
    nets = {"vdd": "vdd", "vss": "0", "vin": vin, "clk_s": clk_s, "clk_h": clk_h, "clk_c": clk_c,
            "vhold": "vhold", "vmid": "vmid", "chop": "0", "sign": "sign"}
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise spice.SimulationError(f"sampler ports {missing} have no connection in this bench")
    return "xsspd " + " ".join(nets[port.lower()] for port in ports) + " sspd"


def _ring_ic(flattener, vdd, fixed=None, band=None):
    """Start levels of the ring's stage nodes, and of the open band plates.

    The levels hold while the operating point is found. An open plate starts
    where it settles behind its hold (an interpolator plate as for a ramp at
    0 V, since the ramps are not started), and a closed plate at vdd.
    Without a band every plate starts as if open, which suits a deck that
    runs several bands.
    """
    start = {f"xring.{node}": level * vdd for node, level in RING_LEVELS.items() if f"xring.{node}" in flattener.nodes}
    if not start:
        raise spice.SimulationError("the ring has none of the stage nodes a0..b3 to start from")
    bits = _bits(band, 6) if band is not None else [1] * 6
    for path, (name, ports) in flattener.instances.items():
        if name not in ("ring_bank", "pi_bank"):
            continue
        stage = ports.get("node")
        for bit in range(6):
            node = f"{path}.s{bit}"
            if node not in flattener.nodes:
                continue
            if not bits[bit]:
                start[node] = vdd
            else:
                start[node] = open_plate(vdd, start.get(stage, 0.0))
    # The starved rail starts near its running level, or the first step fails.
    if "xring.vsn" in flattener.nodes:
        start["xring.vsn"] = RAIL_START
    start.update(fixed or {})
    return ".ic " + " ".join(f"v({node})={level:.4g}" for node, level in start.items() if level is not None)


def _context(settings):
    text = Path(settings["netlist"]).read_text()
    return text, subckt_ports(text, "sspd")


# Band and vctrl search

def ring_frequencies(settings, folder, points, seed=None, vt_sigma=0.0, name="search"):
    """Frequency of the ring with its mux load at each (band, vctrl, stop time), one transient each in one deck.

    Started from rest, each point gets a deck of its own, because the
    control node must start at that point's level.
    """
    text, sspd_ports = _context(settings)
    vdd = settings["vdd"]

    def deck(chosen, rest):
        flattener = Flattener(text, seed, vt_sigma)
        lines = _head(settings, "ring search")
        lines += _ring_lines(flattener, sspd_ports, chosen[0][1], chosen[0][2], with_pi=False)
        fixed = {"vctrl": chosen[0][2]} if rest else None
        lines += ["Vquad0 quad0 0 0", "Vquad1 quad1 0 0", _ring_ic(flattener, vdd, fixed)]
        lines += [".options method=trap klu rshunt=1e9", ".control", "set wr_singlescale"]
        for index, band, vctrl, stop in chosen:
            for bit, level in enumerate(_bits(band, 6)):
                lines.append(f"alter vband{bit} dc={level * vdd:.4g}")
            lines += [f"alter vctrl_source dc={vctrl:.6g}",
                      f"tran {STEP} {stop:.6g} 0 {MAX_STEP}" + (" uic" if rest else ""),
                      f"wrdata {name}_{index}.txt v(p1)", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def frequencies():
        result = []
        for index, (_, _, stop) in enumerate(points):
            wave = spice.read_columns(Path(folder) / f"{name}_{index}.txt", ["p1"], stop)
            result.append(measure.frequency_hz(wave["time"], wave["p1"], vdd / 2, skip=SEARCH_SKIP))
        return np.array(result)

    indexed = [(index, *point) for index, point in enumerate(points)]
    if not _fallback["rest"]:
        try:
            _run(deck(indexed, False), folder, name)
            return frequencies()
        except spice.SimulationError:
            if "initial timepoint" not in (Path(folder) / f"{name}.log").read_text().lower():
                raise
        print(f"[pidtc] {name}: no first time step from the operating point, starting from rest", flush=True)
        _fallback["rest"] = True
    for point in indexed:
        _run(deck([point], True), folder, f"{name}_rest{point[0]}")
    return frequencies()


def find_setting(settings, folder, targets, seed=None, vt_sigma=0.0, log=print):
    """Band and vctrl near each target frequency, from two short decks.

    The first deck runs band 32 and band 63 at mid-window, and band 63 once
    more 0.1 V higher. The period is taken as linear in the band code between
    them, and the relative gain of band 63 stands for every band. The second
    deck runs the band so chosen for each target at mid-window, and vctrl
    then takes up what is left. The tap sweep measures the frequency it
    actually gets.
    """
    vdd = settings["vdd"]
    middle = vdd / 2
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN
    probe = BANDS // 2
    ends = ring_frequencies(settings, folder, [(probe, middle, 3e-9), (BANDS - 1, middle, 1.5e-9),
                                              (BANDS - 1, middle + 0.1, 1.5e-9)], seed, vt_sigma, "search_ends")
    log(f"bands {probe} and {BANDS - 1} at {middle:.3f} V: {ends[0] / 1e9:.3f} and {ends[1] / 1e9:.3f} GHz")
    slope = (1 / ends[0] - 1 / ends[1]) / (BANDS - 1 - probe)
    gain = np.log(ends[2] / ends[1]) / 0.1

    def stop(frequency):
        return round(0.4e-9 + (SEARCH_SKIP + 4) / frequency, 12)

    def band_for(period, band, reference):
        return int(np.clip(band + round((reference - period) / slope), 0, BANDS - 1))

    bands = [band_for(1 / target, BANDS - 1, 1 / ends[1]) for target in targets]
    found = ring_frequencies(settings, folder, [(band, middle, stop(target)) for band, target in zip(bands, targets)],
                             seed, vt_sigma, "search_bands")
    result = []
    for band, frequency, target in zip(bands, found, targets):
        vctrl = middle + np.log(target / frequency) / gain
        if not low <= vctrl <= high:
            moved = band_for(1 / target, band, 1 / frequency)
            frequency = 1 / (1 / frequency - (moved - band) * slope)
            band = moved
            vctrl = middle + np.log(target / frequency) / gain
        vctrl = float(np.clip(vctrl, low, high))
        log(f"{target / 1e9:.2f} GHz: band {band} at {vctrl:.3f} V")
        result.append((band, vctrl))
    return result, found


# Tap sweep

def _tap_schedule(period, holds):
    """Code change times, from the cycles each tap holds."""
    return LEAD + period * np.concatenate([[0.0], np.cumsum(holds)])


def cycles_per_tap(period, quadrant_change=False):
    """Cycles a tap holds, so that the measured edge passed a settled mux and interpolator.

    The measured edge is the last before the next code change, so it comes
    at least the window less one period after the change. Where only the
    interpolator's code changes, an output edge 250 ps or more after the
    change lands within about 0.2 ps of the tap's settled delay at
    ss_wire2x, at 2.5 GHz as at 5.0 GHz.

    A quadrant change moves both mux outputs by a quarter period, and the
    latency from the mux input to the output reaches about 190 ps at ss and
    5.0 GHz and about 340 ps at 2.5 GHz. At ss_wire2x the first two output
    edges after the change miss by up to 50 ps at 5.0 GHz, the third by up
    to 0.6 ps, and at 2.5 GHz the second by up to 1.4 ps, so such a tap
    holds until its fourth edge.
    """
    if quadrant_change:
        return 4.5 if period < PIPELINE else 3.5
    return 2.25 if period < PIPELINE else 1.75


def tap_holds(period, taps):
    """Cycles each tap of a sweep holds, longer where its quadrant differs from the tap before."""
    quadrants = np.asarray(taps) // QUADRANT
    if quadrants.size == 0:
        raise ValueError("a tap sweep needs at least one tap")
    changed = np.append(False, np.diff(quadrants) != 0)
    return np.array([cycles_per_tap(period, change) for change in changed])


def tap_sweep(settings, folder, band, vctrl, period_guess, seed=None, vt_sigma=0.0,
              name="taps", cycles=None, count=TAPS, taps=None, max_step=None, loop_like=False):
    """Delay from the ring to the interpolator output for every tap, and the ring's period.

    Each tap holds as tap_holds gives, or for cycles where that is given,
    and its delay is taken from the last rising crossing at the output
    before the next code change to the rising crossing of p1 before it.
    Every phase drives the inputs of the same two mux gates or their dummy,
    so p1 keeps its timing whichever quadrant the mux picks.
    """
    text, sspd_ports = _context(settings)
    vdd = settings["vdd"]
    flattener = Flattener(text, seed, vt_sigma)
    taps = np.arange(count) if taps is None else np.asarray(taps)
    count = taps.size
    holds = np.full(count, float(cycles)) if cycles else tap_holds(period_guess, taps)
    starts = _tap_schedule(period_guess, holds)
    stop = float(starts[-1])
    lines = _head(settings, f"tap sweep near {1 / period_guess / 1e9:.2f} GHz")
    lines += _ring_lines(flattener, sspd_ports, band, vctrl)
    codes = {"quad1": taps >> 4 & 1, "quad0": taps >> 3 & 1,
             "code2": taps >> 2 & 1, "code1": taps >> 1 & 1, "code0": taps & 1}
    # the drivers invert
    for port, levels in codes.items():
        lines.append(f"V{port}_n {port}_n 0 pwl({_level_pwl(1 - levels, starts[:-1], vdd)})")
    step = f"{max_step or min(period_guess / 50, TAP_MAX_STEP):.3g}"
    lines += [_ring_ic(flattener, vdd, {"vctrl": vctrl, "vmid": vdd / 2, "clk_s": vdd}, band)]
    # The default charge tolerance (1e-14 C) let the tap delays at tt and
    # 5.0 GHz move by up to 0.88 ps about their mean, and the ring's period by
    # 0.7 %, against 1e-17 C. At 1e-16 C they stay within 0.14 ps, at about
    # twice the time points.
    # The operating point of the stage-1 cells with their large loads did not
    # converge at tt, so the sweep starts from the initial conditions.
    _run_sweep(lines, step, stop, name, ["p1", "phase_out"], folder, loop_like, finer=(FINE_INTEGRATION,))
    wave = spice.read_columns(Path(folder) / f"{name}.txt", ["p1", "out"], stop)

    reference = measure.edge_times(wave["time"], wave["p1"], vdd / 2)
    output = measure.edge_times(wave["time"], wave["out"], vdd / 2)
    reference = reference[reference > LEAD / 2]
    if reference.size < holds.sum():
        raise spice.SimulationError(f"{name}: only {reference.size} ring edges")
    period = float(np.mean(np.diff(reference)))
    delays = np.empty(count)
    for index, tap in enumerate(taps):
        inside = output[(output > starts[index]) & (output <= starts[index + 1])]
        # A code change at ss_wire2x can swallow the edge it lands on, so half a
        # cycle counts for no edge.
        if inside.size < max(int(holds[index]) - 1, 1) or inside[-1] < starts[index + 1] - 1.5 * period:
            raise spice.SimulationError(f"{name}: {inside.size} output edges while tap {tap} holds")
        before = reference[reference < inside[-1]]
        if before.size == 0:
            raise spice.SimulationError(f"{name}: no ring edge before tap {tap}")
        delays[index] = inside[-1] - before[-1]
    return unwrap_taps(delays, period), period


def unwrap_taps(delays, period):
    """Delays made to rise through one period, each within half a period of one step past the last."""
    delays = np.asarray(delays, dtype=float).copy()
    for tap in range(1, delays.size):
        expected = delays[tap - 1] + period / TAPS
        delays[tap] += period * np.round((expected - delays[tap]) / period)
    return delays


# DTC sweep

def dtc_sweep(settings, folder, seed=None, vt_sigma=0.0, name="dtc", period=DTC_PERIOD, max_step=DTC_MAX_STEP,
              loop_like=False):
    """Delay from the reference pin to the sampling edge (clk_s falling) for every DTC code, relative to code 0.

    The codes change on the falling reference edge, as the logic launches
    them, through the logic's output drivers, and code 0 runs twice first so
    that the open capacitor plates start from where they are in use.
    """
    text, sspd_ports = _context(settings)
    vdd = settings["vdd"]
    flattener = Flattener(text, seed, vt_sigma)
    codes = np.concatenate([[0], np.arange(CODES)])
    start = 0.5e-9
    stop = start + codes.size * period
    changes = start + period * (np.arange(codes.size) - 0.5)
    lines = _head(settings, "DTC code sweep")
    lines += ["Vdd vdd 0 {vdd}",
              f"Vref ref_source 0 pulse(0 {{vdd}} {start:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} "
              f"{period / 2 - REF_EDGE:.6g} {period:.6g})",
              "Rref ref_source ref 200", "Cref ref 0 {1f*cscale}",
              "Vmid vmid_source 0 {vdd/2}", "Rmid vmid_source vmid 10k", "Cmid vmid 0 {1f*cscale}",
              "Vvin vin_source 0 {vdd/2}", "Rvin vin_source vin 1k", "Cvin vin 0 {1f*cscale}"]
    # through the logic's output drivers, which invert
    for bit in range(6):
        lines.append(f"Vdtc{bit}_n dtc{bit}_n 0 pwl({_level_pwl(1 - (codes >> bit & 1), changes, vdd)})")
    devices = ["xrefbuf vdd 0 ref ref_clean refbuf",
               "xdtc vdd 0 ref_clean dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 ref_delayed dtc",
               "xtiming vdd 0 ref_delayed clk_s clk_h clk_c pulse sample_timing",
               _sspd_line(sspd_ports, "vin", "clk_s", "clk_h", "clk_c"),
               _driver_line(flattener.subckts["code_drivers"][0], DTC_CODE_NETS),
               # phase detector clock input and pump pulse input
               "Npfdn pfd_in ref_clean 0 0 nmos_lvt nfin=2", "Npfdp pfd_in ref_clean vdd vdd pmos_lvt nfin=2",
               "Npulsen pulse_in pulse 0 0 nmos_lvt nfin=1", "Npulsep pulse_in pulse vdd vdd pmos_lvt nfin=1"]
    lines += _without_idle_drivers(flattener.expand(devices))
    lines += ["Cpfd pfd_in 0 {wire}", "Cpulse pulse_in 0 {wire}"]
    # Start from zero, because the sampler's latch has no operating point at ff.
    # The tighter charge tolerance moved single codes by up to 0.2 ps at tt and
    # costs only 4 % more time points here.
    _run_sweep(lines, max_step, stop, name, ["ref", "clk_s"], folder, loop_like)
    wave = spice.read_columns(Path(folder) / f"{name}.txt", ["ref", "clk_s"], stop)
    edges_in = measure.edge_times(wave["time"], wave["ref"], vdd / 2)
    edges_out = measure.edge_times(wave["time"], wave["clk_s"], vdd / 2, rising=False)
    if edges_in.size != codes.size:
        raise spice.SimulationError(f"{name}: {edges_in.size} reference edges for {codes.size} cycles")
    delays = []
    for edge in edges_in:
        after = edges_out[(edges_out > edge) & (edges_out < edge + period / 2)]
        if after.size != 1:
            raise spice.SimulationError(f"{name}: {after.size} sampling edges after the reference edge at {edge:.4g} s")
        delays.append(after[0] - edge)
    delays = np.array(delays[1:])
    return delays - delays[0]


# Runs for the model bench

def tap_delays(settings, folder, frequency_hz, setting=None, log=print):
    """Delay of each of the 32 taps at one frequency, without mismatch.

    settings is the dict of wachi.spice.environment(); folder is the run
    folder. The band and vctrl for frequency_hz are found first, then the
    ring, mux, interpolator (its loads switched by the same band) and
    sampler run through the eight taps of quadrant 0 and the first tap of
    each other quadrant, integrated as the whole-loop deck is. Without
    mismatch the interpolator steps the same way in every quadrant, so the
    other taps are the first tap of their quadrant plus the steps measured
    in quadrant 0. Returns (delays, period): the 32 delays in seconds from a
    rising edge of the ring's phase p1 to the rising crossing at the
    interpolator output, made to rise through one period, and the ring
    period measured in the same run. Differences of the delays are what
    matter; their common offset is p1's place in the ring. setting, a
    (band, vctrl) pair, skips the search where the caller knows the ring's
    setting already.
    """
    if setting is None:
        (setting,), _ = find_setting(settings, folder, [frequency_hz], log=log)
    quadrant = np.arange(QUADRANT)
    taps = np.concatenate([quadrant, QUADRANT * np.arange(1, TAPS // QUADRANT)])
    measured, period = tap_sweep(settings, folder, setting[0], setting[1], 1 / frequency_hz,
                                 name="model_taps", taps=taps, loop_like=True)
    starts = np.concatenate([measured[:1], measured[QUADRANT:]])
    delays = (starts[:, None] + measured[:QUADRANT] - measured[0]).ravel()
    return unwrap_taps(delays, period), period


def dtc_delays(settings, folder):
    """Delay added by each of the 64 DTC codes, without mismatch.

    settings is the dict of wachi.spice.environment(); folder is the run
    folder. The reference buffer, DTC, sampler timing and sampler run from
    a 1 GHz reference with the codes launched on its falling edge, as in
    dtc_sweep. Returns 64 delays
    in seconds from the reference pin to the sampling edge (the falling
    edge of clk_s), less the delay at code 0, integrated as the whole-loop
    deck is.
    """
    return dtc_sweep(settings, folder, name="model_dtc", loop_like=True)
