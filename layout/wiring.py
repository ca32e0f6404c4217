"""Wiring capacitance of the drawn first integrator, from its extracted netlist.

    python3 layout/wiring.py build/layout/int1.flat.spice

Reads the capacitance-only extraction (flat or with joined fingers) and prints, in fF:
- SUMP, SUMN outside the Cf units: all wire capacitance on the summing node less its coupling
  to its own output, which lies in parallel with Cf1 (and mostly inside its units);
- X1P, X1N the same way, less the coupling to their own summing node;
- the right plates RPP, RPN and the DAC left plates CRLP, CRLN;
- the couplings between the P and N nets of each pair;
- the wiring on each phase line and their sum, the wiring switched in each clock period.

Only C elements count; the MIM units and the transistors are devices, not wiring. The right
and DAC plates carry no name in the extraction, so each is found by the switch that drives it,
as in benches/int1_plates.py. Exits non-zero on a missing, garbled or incomplete netlist.
"""
import re
import sys

PHASES = ("p1", "p1b", "p1e", "p1eb", "p2a", "p2ab", "p2", "p2b", "dp", "dpb", "dn", "dnb")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18,
         "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)f?$")


class WiringError(Exception):
    pass


def farads(word):
    match = VALUE.match(word.lower())
    if not match:
        raise WiringError(f"not a capacitance: {word!r}")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if value < 0:
        raise WiringError(f"negative capacitance: {word!r}")
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read(path, cell=None):
    """Ports, transistors (drain, gate, source) and capacitors (a, b, farads) of one subcircuit.

    Without `cell` the file must hold exactly one subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}")
    cells = {}
    current = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2 or current is not None:
                raise WiringError(f"{path}: bad .subckt line: {line}")
            name = tokens[1]
            if name in cells:
                raise WiringError(f"{path} defines {name} twice")
            current = cells[name] = {"ports": [t for t in tokens[2:] if "=" not in t],
                                     "fets": [], "caps": [], "closed": False}
            continue
        if tokens[0] == ".ends":
            if current is None:
                raise WiringError(f"{path}: .ends outside a subcircuit")
            current["closed"] = True
            current = None
            continue
        if current is None or tokens[0].startswith("."):
            continue
        kind = tokens[0][0]
        if kind == "c":
            if len(tokens) < 4:
                raise WiringError(f"{path}: capacitor line too short: {line}")
            current["caps"].append((tokens[1], tokens[2], farads(tokens[3])))
        elif kind == "x":
            words = [t for t in tokens[1:] if "=" not in t]
            if len(words) == 5 and "fet" in words[4]:
                current["fets"].append((words[0], words[1], words[2]))
            elif len(words) != 3:
                raise WiringError(f"{path}: unexpected instance: {line}")
        else:
            raise WiringError(f"{path}: unexpected element: {line}")
    if current is not None:
        raise WiringError(f"{path} ends inside subcircuit")
    if cell is None:
        if len(cells) != 1:
            raise WiringError(f"{path} holds {len(cells)} subcircuits; name one")
        cell = next(iter(cells))
    if cell not in cells:
        raise WiringError(f"no subcircuit {cell} in {path}")
    found = cells[cell]
    if not found["caps"] or not found["fets"]:
        raise WiringError(f"{cell} in {path} has no wiring capacitors or no transistors")
    return found


def joined(fets, net, gate):
    found = set()
    for drain, gate_net, source in fets:
        if gate_net == gate and drain != source:
            if drain == net:
                found.add(source)
            elif source == net:
                found.add(drain)
    return found


def one(nets, what):
    if len(nets) != 1:
        raise WiringError(f"{what}: expected one net, found {sorted(nets) or 'none'}")
    return next(iter(nets))


def nets_of(cell):
    """The named nets and the plates found by their switches."""
    fets = cell["fets"]
    wired = {n for a, b, _ in cell["caps"] for n in (a, b)}
    for name in ("sump", "sumn", "x1p", "x1n", "refp", "refn") + PHASES:
        if name not in wired:
            raise WiringError(f"net {name} has no wiring in the netlist")
    nets = {name: name for name in ("sump", "sumn", "x1p", "x1n")}
    nets["rpp"] = one(joined(fets, "sump", "p2"), "right plate P (P2 from SUMP)")
    nets["rpn"] = one(joined(fets, "sumn", "p2"), "right plate N (P2 from SUMN)")
    # D = 1 puts REFN on the P side
    nets["crlp"] = one(joined(fets, "refn", "dp"), "DAC plate P (DP from REFN)")
    nets["crln"] = one(joined(fets, "refp", "dp"), "DAC plate N (DP from REFP)")
    if len(set(nets.values())) != len(nets):
        raise WiringError("two plates of interest share a net")
    return nets


def figures(cell):
    """Wiring figures in farads, keyed by label."""
    total = {}
    pair = {}
    for a, b, value in cell["caps"]:
        if a == b:
            continue
        total[a] = total.get(a, 0.0) + value
        total[b] = total.get(b, 0.0) + value
        key = frozenset((a, b))
        pair[key] = pair.get(key, 0.0) + value
    nets = nets_of(cell)

    def between(a, b):
        return pair.get(frozenset((nets.get(a, a), nets.get(b, b))), 0.0)

    def on(name):
        return total.get(nets.get(name, name), 0.0)

    out = {}
    out["SUMP outside Cf"] = on("sump") - between("sump", "x1p")
    out["SUMN outside Cf"] = on("sumn") - between("sumn", "x1n")
    out["X1P outside Cf"] = on("x1p") - between("x1p", "sump")
    out["X1N outside Cf"] = on("x1n") - between("x1n", "sumn")
    out["SUM-X1 beside Cf, P"] = between("sump", "x1p")
    out["SUM-X1 beside Cf, N"] = between("sumn", "x1n")
    for name in ("rpp", "rpn", "crlp", "crln"):
        out[name.upper()] = on(name)
    for a, b in (("sump", "sumn"), ("rpp", "rpn"), ("x1p", "x1n"), ("crlp", "crln"),
                 ("sump", "x1n"), ("sumn", "x1p"), ("rpp", "sumn"), ("rpn", "sump")):
        out[f"{a.upper()}-{b.upper()}"] = between(a, b)
    for phase in PHASES:
        out[phase.upper()] = on(phase)
    out["phase lines, sum"] = sum(on(phase) for phase in PHASES)
    # harmful: a phase line beside a right plate, summing node, output or reference
    quiet = [nets[n] for n in ("sump", "sumn", "x1p", "x1n", "rpp", "rpn")] + ["refp", "refn"]
    out["phase lines to RP, SUM, X1, REF"] = sum(
        pair.get(frozenset((phase, net)), 0.0) for phase in PHASES for net in quiet)
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: wiring.py NETLIST [SUBCKT]", file=sys.stderr)
        return 2
    try:
        cell = read(argv[1], argv[2].lower() if len(argv) == 3 else None)
        table = figures(cell)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for label, value in table.items():
        print(f"{label:34s} {value * 1e15:9.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
