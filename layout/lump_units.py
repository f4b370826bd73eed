# Extracted core for transient benches
#
# Writes a copy of the core's extracted netlist for the long transients.
# Magic leaves each rppd body as a floating net, which signoff holds with
# 1e15 ohm to ground. Those 142 near-floating nodes slow the transient about
# ninefold, so each body's capacitance is split equally onto the resistor's
# two terminals instead. The trim arrays' parallel unit devices (each bit's
# switches and its 0.5 um rppd units) become one instance with m= each, as in
# the schematic. Devices with every terminal on one net (the 28 quad dummies
# and the shorted dummy resistors) carry nothing and are left out, as LVS
# leaves them out; their zero-current HBTs alone cost a fifth of the run time.
# The quad and the loads keep their separate instances.

import re
import sys
from collections import OrderedDict

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def unit_key(tokens):
    """Return the grouping key of a trim unit device, or None for any other line."""
    if not tokens or not tokens[0].upper().startswith("X"):
        return None
    if "sg13_hv_pmos" in tokens:
        at = tokens.index("sg13_hv_pmos")
        drain, gate, source, bulk = tokens[1:at]
        params = dict(item.split("=", 1) for item in tokens[at + 1:])
        if drain > source:
            drain, source = source, drain
            params = {SWAPPED.get(name, name): value for name, value in params.items()}
        return ("sg13_hv_pmos", (drain, gate, source, bulk),
                (params["w"], params["l"])), params
    if "rppd" in tokens:
        at = tokens.index("rppd")
        params = dict(item.split("=", 1) for item in tokens[at + 1:])
        if params.get("w") != "0.5u":
            return None
        return ("rppd", tuple(tokens[1:at]), (params["w"], params["l"], params.get("b", "0"))), params
    return None


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("unreadable value %r" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def shorted(tokens):
    """Whether a subcircuit device has every terminal on one net, as the quad's dummies do."""
    if not tokens or not tokens[0].upper().startswith("X"):
        return False
    names = [i for i, token in enumerate(tokens) if i > 1 and "=" not in token]
    if not names:
        return False
    nets = tokens[1:names[-1]]
    return len(nets) > 1 and len(set(nets)) == 1


def lump(lines):
    kept, groups = [], OrderedDict()
    for line in lines:
        if shorted(line.split()):
            continue
        found = unit_key(line.split())
        if found is None:
            kept.append(line)
            continue
        key, params = found
        groups.setdefault(key, []).append(params)

    # Write one instance per group, junction figures averaged over its units
    lumped = []
    for index, ((model, nets, size), members) in enumerate(groups.items()):
        if model == "rppd":
            fields = "w=%s l=%s b=%s" % size
        else:
            averaged = {name: sum(number(m[name]) for m in members) / len(members)
                        for name in ("ad", "as", "pd", "ps")}
            fields = "w=%s l=%s ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (
                size + tuple(averaged[name] for name in ("ad", "as", "pd", "ps")))
        lumped.append("Xunit%d %s %s %s m=%d\n" % (index, " ".join(nets), model, fields, len(members)))

    ends = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:ends] + lumped + kept[ends:], sum(len(m) for m in groups.values()), len(groups)


def magic_name(x, y):
    """Name that Magic gives a net found first at (x, y) um."""
    def text(value):
        return ("%g" % round(value, 3)).replace("-", "n").replace(".", "_")
    return "net_%s_%s" % (text(x), text(y))


def read_bodies(path):
    bodies = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            x, y, first, second = line.split()
            bodies[magic_name(float(x), float(y))] = (first, second)
    return bodies


def fold_bodies(lines, bodies):
    """Replace each floating body net by its two terminals, half the capacitance on each."""
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
    by_case = {net.lower(): net for net in ports}

    def spread(net):
        if net in bodies:
            return [(by_case.get(t.lower(), t.lower()), 0.5) for t in bodies[net]]
        return [(net, 1.0)]

    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    unknown = floating - set(bodies)
    if unknown:
        raise SystemExit("lump_units: floating nets with no listed body: %s" % " ".join(sorted(unknown)[:5]))
    folded, total, kept = [], 0.0, 0.0
    for line in lines:
        tokens = line.split()
        if line.startswith("Rfloat"):
            continue
        if not tokens or not tokens[0].upper().startswith("C") or len(tokens) != 4:
            folded.append(line)
            continue
        value = number(tokens[3])
        total += value
        pieces = [(first, second, share_a * share_b)
                  for first, share_a in spread(tokens[1]) for second, share_b in spread(tokens[2])
                  if first.lower() != second.lower()]
        for index, (first, second, share) in enumerate(pieces):
            kept += value * share
            name = tokens[0] if len(pieces) == 1 else "%s_%d" % (tokens[0], index)
            folded.append("%s %s %s %.6g\n" % (name, first, second, value * share))
    return folded, len(floating), total, kept


def main(source, bodies_path, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        sys.exit("lump_units: %s holds no subcircuit" % source)
    folded, bodies, total, kept = fold_bodies(lines, read_bodies(bodies_path))
    result, units, groups = lump(folded)
    if units == 0:
        sys.exit("lump_units: no trim unit found in %s" % source)
    with open(target, "w") as handle:
        handle.write("* Generated by layout/lump_units.py from %s\n" % source)
        handle.writelines(result)
    dropped = sum(1 for line in folded if shorted(line.split()))
    print("lump_units: %d resistor bodies folded, %.1f of %.1f fF kept, %d shorted devices left out, "
          "%d unit devices in %d instances, written to %s"
          % (bodies, kept * 1e15, total * 1e15, dropped, units, groups, target))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: lump_units.py EXTRACTED.spice BODIES LUMPED.spice")
    main(*sys.argv[1:])
