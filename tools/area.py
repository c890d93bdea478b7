"""Area of the cell netlists"""

import argparse
import re
import sys
from pathlib import Path

# Each FinFET takes its fins at the fin pitch (FIN.S.1) by one gate pitch
# (GATE.S.1), from the kit's DRC deck. Diffusion breaks, contacts, wells and
# routing are left out.
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054

# The kit ships no capacitor or resistor, so both are counted at assumed
# densities: a metal finger capacitor at 2 fF/um^2, and a resistor strip of
# 1 kOhm/sq, 0.1 um wide at a 0.2 um pitch.
CAP_DENSITY_F_PER_UM2 = 2e-15
RES_SHEET_OHM = 1000.0
RES_WIDTH_UM = 0.1
RES_PITCH_UM = 0.2

# Corner scales sit at nominal. A value that names the wire load is a
# parasitic, not a drawn capacitor.
GLOBALS = {"rscale": 1.0, "cscale": 1.0}
WIRE = "wire"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?(?![A-Za-z_0-9])", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")
DEVICE_MODELS = ("nmos_lvt", "pmos_lvt")


class NetlistError(ValueError):
    pass


class Subcircuit:
    def __init__(self, name, ports, defaults, where):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.where = where
        self.elements = []


def split_parameters(tokens, where):
    """(positional tokens, {name: expression}) of an element or .subckt line."""
    positional, parameters = [], {}
    for token in tokens:
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                raise NetlistError(f"{where}: parameter '{token}' is incomplete")
            parameters[name.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)
    return positional, parameters


def logical_lines(path):
    """(where, text) of every statement, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((f"{path}:{number}", text))
    return lines


def read_netlists(paths):
    """{name: Subcircuit} of every subcircuit in the files."""
    subcircuits = {}
    for path in paths:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} does not exist")
        current = None
        count = 0
        for where, text in logical_lines(path):
            tokens = text.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                positional, defaults = split_parameters(tokens[1:], where)
                if not positional:
                    raise NetlistError(f"{where}: .subckt without a name")
                name = positional[0].lower()
                if name in subcircuits:
                    raise NetlistError(f"{where}: {name} is defined twice")
                current = Subcircuit(name, positional[1:], defaults, where)
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                subcircuits[current.name] = current
                current = None
                count += 1
            elif current is None:
                raise NetlistError(f"{where}: '{text.strip()}' outside a subcircuit")
            elif keyword[0] in "ncrx":
                positional, parameters = split_parameters(tokens, where)
                current.elements.append((where, positional, parameters))
            else:
                raise NetlistError(f"{where}: element '{tokens[0]}' is not a FinFET, capacitor, resistor or instance")
        if current is not None:
            raise NetlistError(f"{path}: {current.name} has no .ends")
        print(f"area: read {path}, {count} subcircuits", file=sys.stderr)
    return subcircuits


def evaluate(expression, scope, where):
    """Value of a number or {expression} in a parameter scope; None for a wire load."""
    text = expression.strip()
    if text.startswith("{") != text.endswith("}"):
        raise NetlistError(f"{where}: unbalanced braces in '{expression}'")
    text = text.strip("{}").strip()
    if not text:
        raise NetlistError(f"{where}: empty value")

    # Replace numbers first, then names, so that a suffix is never read as a name
    numbers = []

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        value *= SUFFIXES[match.group(3).lower()] if match.group(3) else 1.0
        numbers.append(repr(value))
        return f"#{len(numbers) - 1}#"

    text = NUMBER.sub(number, text)
    wire = False

    def name(match):
        nonlocal wire
        key = match.group(0).lower()
        if key == WIRE:
            wire = True
            return "0.0"
        if key not in scope:
            raise NetlistError(f"{where}: unknown parameter '{match.group(0)}' in '{expression}'")
        return repr(scope[key])

    text = NAME.sub(name, text)
    text = re.sub(r"#(\d+)#", lambda match: numbers[int(match.group(1))], text)
    if not re.fullmatch(r"[0-9.eE+\-*/() ]+", text):
        raise NetlistError(f"{where}: cannot evaluate '{expression}'")
    try:
        value = float(eval(text, {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise NetlistError(f"{where}: cannot evaluate '{expression}' ({error})") from None
    return None if wire else value


def resistor_area(ohms):
    return ohms / RES_SHEET_OHM * RES_WIDTH_UM * RES_PITCH_UM


class Tally:
    def __init__(self):
        self.devices = 0
        self.fins = 0.0
        self.device_um2 = 0.0
        self.capacitor_um2 = 0.0
        self.resistor_um2 = 0.0
        self.wire_loads = 0

    def add(self, other):
        for key in vars(self):
            setattr(self, key, getattr(self, key) + getattr(other, key))

    @property
    def total_um2(self):
        return self.device_um2 + self.capacitor_um2 + self.resistor_um2


def scope_of(subcircuit, overrides, parent_scope, where):
    scope = dict(GLOBALS)
    for key, expression in subcircuit.defaults.items():
        scope[key] = evaluate(expression, GLOBALS, subcircuit.where)
    for key, expression in overrides.items():
        if key not in subcircuit.defaults:
            raise NetlistError(f"{where}: {subcircuit.name} has no parameter '{key}'")
        scope[key] = evaluate(expression, parent_scope, where)
    return scope


def element_tally(where, positional, parameters, scope, subcircuits, depth):
    """Tally of one element, instances flattened."""
    tally = Tally()
    kind = positional[0][0].lower()
    if kind == "n":
        if len(positional) != 6 or positional[5].lower() not in DEVICE_MODELS or "nfin" not in parameters:
            raise NetlistError(f"{where}: a FinFET needs d g s b, a model of {', '.join(DEVICE_MODELS)} and nfin")
        fins = evaluate(parameters["nfin"], scope, where)
        if fins is None or fins < 1 or fins != int(fins):
            raise NetlistError(f"{where}: nfin must be a whole number of at least 1")
        tally.devices = 1
        tally.fins = fins
        tally.device_um2 = fins * FIN_PITCH_UM * GATE_PITCH_UM
    elif kind in "cr":
        if len(positional) != 4 or parameters:
            raise NetlistError(f"{where}: a {'capacitor' if kind == 'c' else 'resistor'} needs two nodes and a value")
        value = evaluate(positional[3], scope, where)
        if value is None and kind == "c":
            tally.wire_loads = 1
        elif value is None or value <= 0:
            raise NetlistError(f"{where}: '{positional[3]}' is not a positive value")
        elif kind == "c":
            tally.capacitor_um2 = value / CAP_DENSITY_F_PER_UM2
        else:
            tally.resistor_um2 = resistor_area(value)
    else:
        if len(positional) < 2:
            raise NetlistError(f"{where}: an instance needs a subcircuit")
        tally.add(instance_tally(where, positional[-1].lower(), len(positional) - 2, parameters, scope, subcircuits, depth))
    return tally


def instance_tally(where, name, node_count, overrides, parent_scope, subcircuits, depth=0):
    if name not in subcircuits:
        raise NetlistError(f"{where}: subcircuit {name} is not defined")
    if depth > 20:
        raise NetlistError(f"{where}: subcircuits nest more than 20 deep")
    subcircuit = subcircuits[name]
    if node_count != len(subcircuit.ports):
        raise NetlistError(f"{where}: {name} takes {len(subcircuit.ports)} nodes, given {node_count}")
    scope = scope_of(subcircuit, overrides, parent_scope, where)
    tally = Tally()
    for element in subcircuit.elements:
        tally.add(element_tally(*element, scope, subcircuits, depth + 1))
    return tally


def block_table(subcircuits, top, blocks):
    """[(row name, tally)]: each instance of the top, its own devices, then blocks outside it."""
    if top not in subcircuits:
        raise NetlistError(f"top subcircuit {top} is not defined")
    rows = []
    reached = set()
    own = Tally()
    scope = scope_of(subcircuits[top], {}, GLOBALS, subcircuits[top].where)
    for where, positional, parameters in subcircuits[top].elements:
        tally = element_tally(where, positional, parameters, scope, subcircuits, 1)
        if positional[0][0].lower() == "x":
            name = positional[-1].lower()
            reached.add(name)
            rows.append((name, tally))
        else:
            own.add(tally)
    if own.devices or own.capacitor_um2 or own.resistor_um2:
        rows.append((f"{top} (top-level devices)", own))
    for name in blocks:
        if name != top and name not in reached:
            if name not in subcircuits:
                raise NetlistError(f"block {name} is not defined")
            rows.append((f"{name} (outside the top subcircuit)", instance_tally(subcircuits[name].where, name, len(subcircuits[name].ports), {}, GLOBALS, subcircuits)))
    return rows


def markdown(rows):
    lines = ["| Block | FinFETs | Fins | FinFET area (um^2) | Capacitor area (um^2) | Resistor area (um^2) | Total (um^2) |",
             "|---|---|---|---|---|---|---|"]
    total = Tally()
    for name, tally in rows:
        total.add(tally)
        lines.append(f"| {name} | {tally.devices} | {tally.fins:.0f} | {tally.device_um2:.2f} | {tally.capacitor_um2:.2f} "
                     f"| {tally.resistor_um2:.2f} | {tally.total_um2:.2f} |")
    lines.append(f"| total | {total.devices} | {total.fins:.0f} | {total.device_um2:.2f} | {total.capacitor_um2:.2f} "
                 f"| {total.resistor_um2:.2f} | {total.total_um2:.2f} |")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum FinFET, capacitor and resistor areas of the cell netlists.")
    parser.add_argument("netlists", nargs="+", help="SPICE files; each file's stem names a block")
    parser.add_argument("--top", default="pll", help="top subcircuit whose instances form the rows")
    arguments = parser.parse_args(argv)

    # Read every file, then flatten the top and the blocks it leaves out
    subcircuits = read_netlists(arguments.netlists)
    blocks = [Path(path).stem.lower() for path in arguments.netlists]
    rows = block_table(subcircuits, arguments.top.lower(), blocks)
    lines, total = markdown(rows)
    print("\n".join(lines))
    print(f"area: {len(rows)} rows, {total.devices} FinFETs, {total.wire_loads} wire loads left out, "
          f"{total.total_um2:.1f} um^2 in all", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, FileNotFoundError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
