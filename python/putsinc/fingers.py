"""Merging of extracted transistor fingers"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"fingers: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def join_lines(text):
    """Logical lines of a netlist, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """Netlist text with parallel fingers of one transistor as one device with ng fingers."""
    groups, order, others = {}, [], []
    for line in join_lines(text):
        fields = line.split()
        if len(fields) < 6 or not line[:1].upper() == "X" or fields[5] not in MOS:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "ng" in params or "m" in params:
            raise SystemExit(f"fingers: {name} already has ng or m, which this merge does not expect")
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "fixed": fixed, "count": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        swapped = drain != group["nodes"][0]
        group["count"] += 1
        group["w"] += value(params["w"])
        for first, second in (("ad", "as"), ("pd", "ps")):
            a, b = value(params.get(first, "0")), value(params.get(second, "0"))
            group[first] += b if swapped else a
            group[second] += a if swapped else b

    # write the merged devices where the first finger stood
    devices = []
    for key in order:
        group = groups[key]
        fixed = " ".join(f"{k}={v}" for k, v in group["fixed"])
        devices.append(
            f"{group['name']} {' '.join(group['nodes'])} {group['model']} w={group['w'] * 1e6:.4f}u "
            f"ng={group['count']} ad={group['ad']:.5g} as={group['as']:.5g} "
            f"pd={group['pd']:.5g} ps={group['ps']:.5g} {fixed}".rstrip())
    ends = next(i for i, line in enumerate(others) if line.lower().startswith(".ends"))
    return "\n".join(others[:ends] + devices + others[ends:]) + "\n", len(devices), sum(g["count"] for g in groups.values())


def schematic_devices(text):
    """Transistors of a schematic as (model, gate, bulk, drain and source, w, l, ng) by name."""
    found = {}
    for line in join_lines(text):
        fields = line.split(";")[0].split()
        if len(fields) < 6 or not line[:1].upper() == "X" or fields[5] not in MOS:
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        found[name] = (model, gate, bulk, frozenset((drain, source)), value(params["w"]),
                       value(params["l"]), int(params.get("ng", "1")))
    return found


def rename(text, schematic):
    """Merged netlist with each transistor named as the one schematic device it matches.

    Probes such as @n.xop0.xmpt.nsg13_lv_pmos[vdss] then work on the extraction too.
    A device that matches none (a shorted dummy) or several keeps its extracted name.
    """
    wanted = schematic_devices(schematic)
    lines, renamed = [], 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and line[:1].upper() == "X" and fields[5] in MOS:
            params = dict(field.split("=", 1) for field in fields[6:])
            key = (fields[5], fields[2], fields[4], frozenset((fields[1], fields[3])))
            matches = [name for name, (model, gate, bulk, ends, w, l, ng) in wanted.items()
                       if (model, gate, bulk, ends) == key and abs(w - value(params["w"])) <= 0.01 * w
                       and abs(l - value(params["l"])) <= 1e-9 and ng == int(params["ng"])]
            if len(matches) == 1:
                line = " ".join([matches[0]] + fields[1:])
                renamed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", renamed


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python -m putsinc.fingers EXTRACTED MERGED [SCHEMATIC]")
    source, target = argv[:2]
    with open(source) as handle:
        merged, devices, fingers = merge(handle.read())
    if len(argv) == 3:
        with open(argv[2]) as handle:
            merged, renamed = rename(merged, handle.read())
        print(f"fingers: {renamed} of {devices} transistors named as in {argv[2]}")
    with open(target, "w") as handle:
        handle.write(f"* Generated by python/putsinc/fingers.py from {source}, do not edit by hand.\n")
        handle.write(merged)
    print(f"fingers: {fingers} fingers merged into {devices} transistors, wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
