"""Join parallel transistor fingers of an extracted netlist into one instance each.

Fingers that share drain, gate, source, body, model, W and L are one device with m = n (and
the kit's mult = n, which scales its mismatch as n fingers'). The merged instance carries the
mean junction area and perimeter of its fingers, so the total diffusion stays as drawn.
ngspice then evaluates a third as many devices at every time step.
"""
import sys


def parse_device(line):
    """Nets, model and parameters of one transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 7 or "fet" not in fields[5]:
        return None
    params = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {item!r} in {line.strip()!r}")
        params[key.lower()] = float(value)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"no {key} in {line.strip()!r}")
    if params.get("m", 1) != 1:
        raise ValueError(f"already merged: {line.strip()!r}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """Lines of a netlist with each set of parallel fingers replaced by one instance."""
    output = []
    groups = {}
    for line in lines:
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, body), model, params = device
        key = (frozenset((drain, source)), gate, body, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = [name, drain, source, []]
            output.append(key)
        first_drain = groups[key][1]
        if drain == first_drain:
            fingers_side = (params["ad"], params["as"], params["pd"], params["ps"])
        else:
            fingers_side = (params["as"], params["ad"], params["ps"], params["pd"])
        groups[key][3].append(fingers_side)
    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        name, drain, source, fingers = groups[item]
        _, gate, body, model, width, length = item
        count = len(fingers)
        ad, as_, pd, ps = (sum(finger[k] for finger in fingers) / count for k in range(4))
        text = (f"{name} {drain} {gate} {source} {body} {model} ad={ad:.6g} pd={pd:.6g} "
                f"as={as_:.6g} ps={ps:.6g} w={width:g} l={length:g}")
        if count > 1:
            text += f" m={count} mult={count}"
        merged.append(text + "\n")
    return merged


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if not any(parse_device(line) for line in lines):
        sys.exit(f"merge_fingers: no transistor in {sys.argv[1]}")
    with open(sys.argv[2], "w") as handle:
        handle.writelines(merge(lines))


if __name__ == "__main__":
    main()
