import math

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TRIM_UNITS = 31
SIDES = ("P", "N")

# drawn units per side, as in the schematics: (w, l) -> count
BIG = (4.86, 4.86)
SMALL = (1.0, 1.0)
EXPECTED_UNITS = {
    "cs_a": {BIG: 10},
    "cs_x": {BIG: 9, SMALL: 3},
    "unit": {SMALL: 1},
    "cr": {BIG: 10},
    "cf": {BIG: 80},
}


class NetlistError(Exception):
    pass


class Netlist:
    def __init__(self, ports, transistors, capacitors):
        self.ports = ports                # lower-case port names in order
        self.transistors = transistors    # (name, drain, gate, source)
        self.capacitors = capacitors      # dicts: name, nets, kind ("mim" or "wire"), size


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_int1(path, name="int1"):
    """The flat subcircuit `name` from a SPICE file, with every net in lower case."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    ports = None
    transistors, capacitors = [], []
    inside = False
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if len(tokens) > 1 and tokens[1] == name:
                if ports is not None:
                    raise NetlistError(f"{path} defines {name} twice")
                ports = [t for t in tokens[2:] if "=" not in t]
                inside = True
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if not inside or tokens[0].startswith("."):
            continue
        element = tokens[0]
        if element.startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            if not words:
                raise NetlistError(f"instance without a model: {line}")
            model, nets = words[-1], words[:-1]
            if model == MIM_MODEL:
                if len(nets) != 2:
                    raise NetlistError(f"capacitor with {len(nets)} terminals: {line}")
                try:
                    size = (float(params["w"]), float(params["l"]))
                except (KeyError, ValueError):
                    raise NetlistError(f"capacitor without w and l: {line}")
                capacitors.append({"name": element, "nets": tuple(nets), "kind": "mim",
                                   "size": size})
            elif "fet" in model:
                if len(nets) != 4:
                    raise NetlistError(f"transistor with {len(nets)} terminals: {line}")
                transistors.append((element, nets[0], nets[1], nets[2]))
            else:
                raise NetlistError(f"unexpected instance in {name}: {line}")
        elif element.startswith("c"):
            if len(tokens) < 4:
                raise NetlistError(f"capacitor line too short: {line}")
            capacitors.append({"name": element, "nets": (tokens[1], tokens[2]), "kind": "wire",
                               "size": None})
        else:
            # a resistor or source would change what the plates see; this reader is C-only
            raise NetlistError(f"unexpected element in {name}: {line}")
    if ports is None:
        raise NetlistError(f"no subcircuit {name} in {path}")
    if not capacitors or not transistors:
        raise NetlistError(f"{name} in {path} has no capacitors or no transistors")
    return Netlist(ports, transistors, capacitors)


def joined(netlist, net, gate):
    """Nets that a transistor gated by `gate` joins to `net`."""
    found = set()
    for _, drain, gate_net, source in netlist.transistors:
        if gate_net != gate:
            continue
        if drain == net and source != net:
            found.add(source)
        elif source == net and drain != net:
            found.add(drain)
    return found


def only(nets, what):
    if len(nets) != 1:
        raise NetlistError(f"{what}: expected one net, found {sorted(nets) or 'none'}")
    return next(iter(nets))


def plate_nets(netlist):
    """Per side, the right plate, the left plates of Cs_A, Cs_X, each trim unit and Cr1, and
    the two plates of Cf1.

    The extraction names only the ports and the summing nodes, so each plate net is found by
    the switch that drives it: P2 joins the right plate to the summing node, P1 Cs_A's left
    plate to the input, SX and Sk the left plates of Cs_X and trim unit k to Cs_A's, and DP
    Cr1's left plate to a reference.
    """
    for port in ("inp", "inn", "refp", "refn", "p1", "p2", "dp", "dn", "sx", "x1p", "x1n"):
        if port not in netlist.ports:
            raise NetlistError(f"int1 has no port {port}")
    plates = {}
    for side, summing, source, output in (("P", "sump", "inp", "x1p"),
                                          ("N", "sumn", "inn", "x1n")):
        left = only(joined(netlist, source, "p1"), f"left plate of Cs_A, side {side}")
        plates[side] = {
            "right": only(joined(netlist, summing, "p2"), f"right plate, side {side}"),
            "cs_a": left,
            "cs_x": only(joined(netlist, left, "sx"), f"left plate of Cs_X, side {side}"),
            "units": [only(joined(netlist, left, f"s{k}"), f"trim unit {k}, side {side}")
                      for k in range(1, TRIM_UNITS + 1)],
            "summing": summing,
            "output": output,
        }
    # D = 1 puts REFN on the P side
    plates["P"]["cr"] = only(joined(netlist, "refn", "dp"), "left plate of Cr1, side P")
    plates["N"]["cr"] = only(joined(netlist, "refp", "dp"), "left plate of Cr1, side N")
    if (only(joined(netlist, "refp", "dn"), "Cr1 by DN, side P") != plates["P"]["cr"]
            or only(joined(netlist, "refn", "dn"), "Cr1 by DN, side N") != plates["N"]["cr"]):
        raise NetlistError("Cr1's left plates differ between DP and DN")
    names = [plates[s][k] for s in SIDES for k in ("right", "cs_a", "cs_x", "cr")]
    names += [net for s in SIDES for net in plates[s]["units"]]
    if len(set(names)) != len(names):
        raise NetlistError("two plate groups share a net")
    return plates


def ngspice_name(capacitor, instance):
    """The name under which ngspice lists a capacitor of subcircuit instance `instance`."""
    if capacitor["kind"] == "mim":
        return f"c.{instance}.{capacitor['name']}.c1"
    return f"c.{instance}.{capacitor['name']}"


def read_show(path):
    """Capacitance by device from the output of `show c : capacitance`."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    values = {}
    devices = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            if devices is not None:
                raise NetlistError(f"{path}: devices {devices[:3]} have no capacitance line")
            devices = words[1:]
        elif words[0] == "capacitance":
            if devices is None or len(words) - 1 != len(devices):
                raise NetlistError(f"{path}: capacitance line does not match its devices")
            for device, word in zip(devices, words[1:]):
                try:
                    value = float(word)
                except ValueError:
                    raise NetlistError(f"{path}: {device} has capacitance {word!r}")
                if not math.isfinite(value) or value < 0:
                    raise NetlistError(f"{path}: {device} has capacitance {value}")
                if device in values:
                    raise NetlistError(f"{path}: {device} listed twice")
                values[device] = value
            devices = None
    if devices is not None:
        raise NetlistError(f"{path} ends before the capacitance of {devices[:3]}")
    if not values:
        raise NetlistError(f"{path} lists no capacitance")
    return values


def pair_table(netlist, values, instance):
    """Capacitance and MIM units between each unordered pair of nets."""
    table = {}
    for capacitor in netlist.capacitors:
        key = ngspice_name(capacitor, instance)
        if key not in values:
            raise NetlistError(f"ngspice gave no capacitance for {key}")
        a, b = capacitor["nets"]
        if a == b:
            continue
        entry = table.setdefault(frozenset((a, b)), {"c": 0.0, "units": {}})
        entry["c"] += values[key]
        if capacitor["kind"] == "mim":
            entry["units"][capacitor["size"]] = entry["units"].get(capacitor["size"], 0) + 1
    return table


def between(table, a, nets):
    return sum(table.get(frozenset((a, b)), {"c": 0.0})["c"] for b in nets)


def units_between(table, a, b):
    return table.get(frozenset((a, b)), {"units": {}})["units"]


def differential(table, plates, group):
    """Differential capacitance from the right plates to one left-plate group, per side.

    Half of P to P plus N to N less both crossings: a wire from a P left plate to the N right
    plate takes charge of the opposite sign.
    """
    p, n = plates["P"], plates["N"]
    group_p = group(p)
    group_n = group(n)
    return 0.5 * (between(table, p["right"], group_p) + between(table, n["right"], group_n)
                  - between(table, p["right"], group_n) - between(table, n["right"], group_p))


def check_units(table, plates):
    """Each group holds the drawn units of the schematic, and no MIM crosses sides."""
    for side in SIDES:
        s = plates[side]
        other = plates["N" if side == "P" else "P"]
        checks = [("cs_a", s["right"], s["cs_a"]), ("cs_x", s["right"], s["cs_x"]),
                  ("cr", s["right"], s["cr"]), ("cf", s["summing"], s["output"])]
        checks += [("unit", s["right"], net) for net in s["units"]]
        for group, a, b in checks:
            found = units_between(table, a, b)
            if found != EXPECTED_UNITS[group]:
                raise NetlistError(f"{group} on side {side} ({a} to {b}) has MIM units "
                                   f"{found}, expected {EXPECTED_UNITS[group]}")
        for key in ("cs_a", "cs_x", "cr"):
            if units_between(table, s["right"], other[key]):
                raise NetlistError(f"a MIM joins the {side} right plate to {key} of the "
                                   "other side")


def effective_capacitances(netlist, values, instance):
    """Differential signal capacitances in farads: Cs_A, Cs_X, each trim unit, Cr1 and Cf1.

    Only a net whose voltage steps between sampling and transfer moves charge onto the right
    plates, so the MIMs and the extracted wires from the right plates to each group count,
    and wires to static nets (supplies, select lines, VCM) do not.
    """
    plates = plate_nets(netlist)
    table = pair_table(netlist, values, instance)
    check_units(table, plates)
    caps = {
        "cs_a": differential(table, plates, lambda s: [s["cs_a"]]),
        "cs_x": differential(table, plates, lambda s: [s["cs_x"]]),
        "units": [differential(table, plates, lambda s, k=k: [s["units"][k]])
                  for k in range(TRIM_UNITS)],
        "cr": differential(table, plates, lambda s: [s["cr"]]),
    }
    p, n = plates["P"], plates["N"]
    caps["cf"] = 0.5 * (between(table, p["summing"], [p["output"]])
                        + between(table, n["summing"], [n["output"]])
                        - between(table, p["summing"], [n["output"]])
                        - between(table, n["summing"], [p["output"]]))
    for key in ("cs_a", "cs_x", "cr", "cf"):
        if not caps[key] > 0:
            raise NetlistError(f"{key} reads {caps[key]} F")
    if not all(unit > 0 for unit in caps["units"]):
        raise NetlistError("a trim unit reads no positive capacitance")
    return caps
