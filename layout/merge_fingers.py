"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a transistor as its own device. Fingers that share
gate, bulk, model, width and length and join the same two channel nodes act as
one device of m fingers, so they are written as one with m = mult = n:

- m makes ngspice multiply the device's currents and charges by n;
- mult is the kit's own parameter that scales the mismatch draw by 1/sqrt(n),
  as n independent fingers average their threshold deviations;
- each node's drain or source area and perimeter is the sum over the fingers
  that touch it, divided by n, so that n times it gives the drawn junction.

Capacitors and every other line pass unchanged, in their order. The ports of
the extracted subcircuit must be the schematic's, in its order.

    python3 layout/merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice
"""

import re
import sys

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines, keeping comments and blank lines as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    """Return (name, d, g, s, b, model, {param: text}) or None for another line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not TRANSISTOR.match(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def subcircuit_ports(text, name):
    """Return the port list of subcircuit name, or None."""
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    return None


def merged_line(group):
    """One device for a group of parallel fingers, each node keeping its summed junction."""
    first, second, g, b, model, rest = group["key"]
    n = group["count"]
    area, perimeter = group["area"], group["perimeter"]
    if first == second:
        # a device with drain and source on one node: split its junction evenly
        ad = as_ = area[first] / 2 / n
        pd = ps = perimeter[first] / 2 / n
    else:
        ad, pd = area[first] / n, perimeter[first] / n
        as_, ps = area[second] / n, perimeter[second] / n
    others = " ".join(f"{k}={v}" for k, v in rest)
    return (f"{group['name']} {first} {g} {second} {b} {model} "
            f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} {others} m={n:g} mult={n:g}")


def merge(text):
    """Return the merged netlist text and the device counts before and after."""
    out = []
    groups = {}
    merged = []
    before = 0
    for line in logical_lines(text):
        device = parse_transistor(line)
        if device is None:
            if line.lower().startswith(".ends"):
                groups = {}
            out.append(line)
            continue
        name, d, g, s, b, model, params = device
        count = float(params.pop("m", "1")) * float(params.pop("mult", "1"))
        before += 1
        junction = {key: float(params.pop(key)) * count for key in JUNCTION}
        first, second = sorted((d, s))
        key = (first, second, g, b, model, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"key": key, "count": 0, "area": {first: 0.0, second: 0.0},
                           "perimeter": {first: 0.0, second: 0.0}, "line": len(out),
                           "name": f"X{before - 1}m"}
            merged.append(groups[key])
            out.append(None)
        group = groups[key]
        group["count"] += count
        # the drain's area belongs to node d and the source's to node s, whichever
        # way round Magic named them on this finger
        group["area"][d] += junction["ad"]
        group["perimeter"][d] += junction["pd"]
        group["area"][s] += junction["as"]
        group["perimeter"][s] += junction["ps"]

    # write each group once, where its first finger stood
    for group in merged:
        out[group["line"]] = merged_line(group)
    return "\n".join(out) + "\n", before, len(merged)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, schematic, target = argv
    with open(source) as handle:
        text = handle.read()
    with open(schematic) as handle:
        schematic_text = handle.read()

    # check the ports against the schematic
    extracted_ports = subcircuit_ports(text, "sa_core")
    schematic_ports = subcircuit_ports(schematic_text, "sa_core")
    if extracted_ports is None or schematic_ports is None:
        print(f"merge_fingers: no subcircuit sa_core in {source} or {schematic}", file=sys.stderr)
        return 1
    if [port.upper() for port in extracted_ports] != [port.upper() for port in schematic_ports]:
        print(f"merge_fingers: ports {extracted_ports} differ from the schematic's {schematic_ports}",
              file=sys.stderr)
        return 1

    try:
        merged, before, after = merge(text)
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: {source}: no transistor found", file=sys.stderr)
        return 1
    header = (f"* Generated by layout/merge_fingers.py from {source}: "
              f"{before} transistor fingers merged into {after} devices\n")
    with open(target, "w") as handle:
        handle.write(header + merged)
    print(f"merge_fingers: {before} fingers -> {after} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
