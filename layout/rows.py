"""Rows of kit PCells in columns, for drawn blocks"""

import math
import re

import gdstk

# layers (number, datatype) of the kit
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = 25
GRID = 0.005

# rows
ROW_WIDTH = 32.0           # longer devices and pairs are split into rows
SEGMENT_GAP = 1.5
ROW_GAP = 1.0
WELL_GAP = 3.5             # NBL.c and NBL.d between wells of different nets
TAP_GAP = 0.4              # pSD.b between tie tiles
SLOT = 0.7                 # least height of one source or drain track
GATE_PITCH = 0.6
LINE = 0.29                # Metal2 gate lines, a via and its endcaps
RESISTOR_GAP = 1.0         # between resistor units of one row
TRACK_PITCH = 0.8          # Metal2 tracks above and below a resistor row
TRACK = 0.4

# spines and lanes
MARGIN = 1.0
SPINE = 0.6
SUPPLY_SPINE = 1.2
SPINE_GAP = 0.5
LANE = 0.6
LANE_PITCH = 1.2
RAIL = 2.0
VIA = 0.19
VIA_SPACE = 0.22
SUPPLIES = ("vdd", "vss")

MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "rppd": "rppd", "rhigh": "rhigh",
          "cap_cmim": "cmim"}
SCALE = {"": 1, "u": 1e-6, "n": 1e-9}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, via, x0, y0, x1, y1, size=VIA, space=VIA_SPACE):
    """Fill a box with as many cuts as fit, centred; at least one."""
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(cell, via, x, y, x + size, y + size)


def unit_name(kind, width, length):
    return f"{kind}_{round(width * 1000)}_{round(length * 1000)}"


def layer_box(unit, layer):
    boxes = [p.bounding_box() for p in unit.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def spine_width(net):
    return SUPPLY_SPINE if net in SUPPLIES else SPINE


# the schematic, flattened

def logical_lines(path):
    lines = []
    for line in open(path):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def flatten(path, top):
    """Devices of subcircuit top as {NAME: (kind, pins, w, l, fingers)}, hierarchy flattened.

    Names join the instance path with '_' (XSIDEP_XMCG); inner nets are prefixed by their
    instance (xsidep_gate). A transistor's w is its whole width over ng and m, fingers ng * m;
    a resistor's or capacitor's w and l are its own, and fingers its m.
    """
    subckts, body = {}, None
    for line in logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            body = subckts[fields[1]] = {"ports": fields[2:], "lines": []}
        elif fields[0].lower() == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(fields)

    devices = {}

    def expand(name, prefix, nets):
        for fields in subckts[name]["lines"]:
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            words = [f for f in fields if "=" not in f]
            model = words[-1]
            mapped = [nets.get(n, f"{prefix}{n}") for n in words[1:-1]]
            label = (prefix + fields[0]).upper()
            if model in subckts:
                expand(model, f"{prefix}{fields[0].lower()}_",
                       dict(zip(subckts[model]["ports"], mapped)))
                continue
            values = {}
            for key in ("w", "l"):
                number, unit = re.fullmatch(r"([0-9.eE+-]+?)([un]?)", params[key]).groups()
                values[key] = round(float(number) * SCALE[unit] * 1e6, 4)
            kind = MODELS[model]
            count = int(params.get("m", 1))
            if kind in ("pmos", "nmos"):
                count *= int(params.get("ng", 1))
                width = round(values["w"] * int(params.get("m", 1)), 4)
                pins = " ".join(mapped)
            else:
                width = values["w"]
                pins = " ".join(mapped[:3] if kind != "cmim" else mapped[:2])
            devices[label] = (kind, pins, width, values["l"], count)

    expand(top, "", {p: p for p in subckts[top]["ports"]})
    return devices


class Block:
    """One drawn block: its device table, floorplan and the rows drawn from them.

    Columns stand left to right, each a stack of rows with Metal3 spines beside it. Each row
    brings its nets out on Metal2 lines, the lines run out to their spines, and Metal4 lanes
    join a net's spines across columns. A mirrored column is the mirror image of its rows.
    """

    def __init__(self, name, devices, columns, spines, ports, dummies=(), own_well=(),
                 local=(), resistor_rows=None):
        self.name = name
        self.devices = devices
        self.columns = columns          # (name, rows, anchor, mirrored)
        self.spines = spines            # column: (left nets, right nets), from the rows outwards
        self.ports = ports              # net: column of its label
        self.dummies = set(dummies)     # pairs with a dummy finger at each end
        self.own_well = set(own_well)   # rows in a well of their own, kept clear of the others
        self.local = set(local)         # nets joined inside one row, with no spine
        self.resistor_rows = resistor_rows or {}

    def say(self, text):
        print(f"{self.name}: {text}")

    def stop(self, text):
        raise SystemExit(f"{self.name}: {text}")

    def check_schematic(self, path):
        """Stop when the table and the schematic disagree, which LVS would report later."""
        found = flatten(path, self.name)
        for name, entry in self.devices.items():
            if found.get(name) != entry:
                self.stop(f"{name} is {found.get(name)} in {path}, {entry} here")
        if set(found) != set(self.devices):
            self.stop(f"{path} and the table differ in {set(found) ^ set(self.devices)}")

    # finger patterns

    def terminals(self, name):
        drain, gate, source, bulk = self.devices[name][1].split()
        return drain, gate, source, bulk

    @staticmethod
    def abba(a, b, count, dummies):
        """Finger order of two matched devices: double fingers for a source at each end, else single."""
        doubles = count % 4 == 0 or (dummies and count % 2 == 0)
        size = 2 if doubles else 1
        units = (count * 2) // size
        order = []
        for k in range(units):
            order += [a if k % 4 in (0, 3) else b] * size
        return order

    def diffusions(self, order):
        """Split a finger order into segments of shared diffusion, each with the nets between its fingers."""
        runs = []
        for name in order:
            if runs and runs[-1][0] == name:
                runs[-1][1] += 1
            else:
                runs.append([name, 1])
        shared = []
        for (a, _), (b, _) in zip(runs, runs[1:]):
            ta, tb = self.terminals(a), self.terminals(b)
            common = {ta[0], ta[2]} & {tb[0], tb[2]}
            shared.append(common.pop() if common else None)
        segments, current = [], None
        for k, (name, count) in enumerate(runs):
            drain, gate, source, _ = self.terminals(name)
            left = shared[k - 1] if k else None
            right = shared[k] if k < len(shared) else None
            if left:
                start = left
            elif right:
                start = right if count % 2 == 0 else ({drain, source} - {right}).pop()
            else:
                start = source
            other = drain if start == source else source
            nets = [start if i % 2 == 0 else other for i in range(count + 1)]
            if right and nets[-1] != right:
                self.stop(f"fingers of {name} cannot share diffusion with their neighbours")
            if current is None or not left:
                current = {"gates": [], "nets": [nets[0]], "devices": []}
                segments.append(current)
            current["gates"] += [gate] * count
            current["nets"] += nets[1:]
            current["devices"] += [name] * count
        return segments

    @staticmethod
    def with_dummies(segment):
        """A dummy finger at each end, its gate, source and drain on the end net, so LVS drops it."""
        first, last = segment["nets"][0], segment["nets"][-1]
        segment["gates"] = ["dummy"] + segment["gates"] + ["dummy"]
        segment["nets"] = [first] + segment["nets"] + [last]
        segment["devices"] = [None] + segment["devices"] + [None]
        return segment

    @staticmethod
    def split(segments, pitch):
        """Cut segments longer than a row into rows of equal finger counts."""
        rows = []
        for segment in segments:
            count = len(segment["gates"])
            parts = max(1, -(-count * pitch // ROW_WIDTH))
            size = -(-count // int(parts))
            for start in range(0, count, size):
                end = min(count, start + size)
                rows.append([{key: segment[key][start:end] for key in ("gates", "devices")}
                             | {"nets": segment["nets"][start:end + 1]}])
        return rows

    def plan(self, spec, units):
        """Rows of one floorplan entry: (cell name, segments, kind, body, options)."""
        kind = spec[0]
        names = spec[1:]
        device = self.devices[names[0]]
        mos = device[0]
        body = self.terminals(names[0])[3]
        finger = device[2] / device[4]
        unit = unit_name(mos, finger, device[3])
        pitch = units[unit]["pitch"]
        if kind == "single":
            segments = self.diffusions([names[0]] * device[4])
            rows = self.split(segments, pitch)
        elif kind == "pair":
            a, b = names
            order = self.abba(a, b, device[4], a in self.dummies)
            segments = self.diffusions(order)
            if a in self.dummies:
                segments = [self.with_dummies(s) for s in segments]
                rows = [segments]
            else:
                rows = self.split(segments, pitch) if len(segments) == 1 else [segments]
        else:
            rows = [[]]
            for name in names:
                rows[0] += self.diffusions([name] * self.devices[name][4])
        result = []
        for k, segments in enumerate(rows):
            for segment in segments:
                first = self.devices[next(d for d in segment["devices"] if d)]
                segment["unit"] = unit_name(first[0], first[2] / first[4], first[3])
            result.append((f"{self.name}_{names[0].lower()}_{k}", segments, mos, body,
                           names[0] in self.own_well))
        return result

    # drawn rows

    def mos_row(self, name, segments, kind, body, units):
        """Transistor row: fingers, gate bars, source and drain tracks on Metal2, and a tie strip."""
        cell = gdstk.Cell(name)
        lines = []
        gate_nets = []
        for segment in segments:
            for gate in segment["gates"]:
                if gate != "dummy" and gate not in gate_nets:
                    gate_nets.append(gate)
        dual = any("dummy" in s["gates"] for s in segments) or (
            len(segments) == 1 and len(gate_nets) == 2)
        top_nets = gate_nets[1:] if dual else []
        bottom_nets = gate_nets[:1] if dual else gate_nets
        bar = (-0.70, -0.40) if dual else (-0.48, -0.18)
        bar_y = (bar[0] + bar[1]) / 2
        track_nets = []
        for segment in segments:
            for net in segment["nets"]:
                if net not in track_nets:
                    track_nets.append(net)

        # place the fingers
        x = 0.0
        placed = []
        for segment in segments:
            unit = units[segment["unit"]]
            pitch = unit["pitch"]
            for i in range(len(segment["gates"])):
                cell.add(gdstk.Reference(unit["cell"], (x + i * pitch, 0)))
            columns = [x + 0.15 + i * pitch for i in range(len(segment["nets"]))]
            polys = [(x + i * pitch + unit["poly"][0], x + i * pitch + unit["poly"][1])
                     for i in range(len(segment["gates"]))]
            placed.append((segment, unit, columns, polys))
            x = columns[-1] + 0.15 + SEGMENT_GAP
        right = x - SEGMENT_GAP
        tallest = max(u["height"] for _, u, _, _ in placed)

        # share the height among the source and drain tracks
        band_top = max(tallest - 0.1, 0.1 + SLOT * len(track_nets))
        if dual and band_top > tallest - 0.1:
            self.stop(f"{name} is too short for its tracks under a top gate bar")
        slot = (band_top - 0.1) / len(track_nets)
        width = min(slot - 0.3, 2.0)
        track_y = {net: 0.1 + slot * (j + 0.5) for j, net in enumerate(track_nets)}
        spans = {}
        top = tallest + 0.18
        for segment, unit, columns, _ in placed:
            for xc, net in zip(columns, segment["nets"]):
                y = track_y[net]
                count = max(1, int((width - 0.1 + VIA_SPACE) // (VIA + VIA_SPACE)))
                low = y - (count * VIA + (count - 1) * VIA_SPACE) / 2
                high = low + count * VIA + (count - 1) * VIA_SPACE
                vias(cell, V1, xc - VIA / 2, low, xc + VIA / 2, high)
                rect(cell, M1, xc - 0.105, low - 0.06, xc + 0.105, high + 0.06)
                if high + 0.06 > unit["height"]:
                    rect(cell, M1, xc - 0.08, unit["height"] - 0.01, xc + 0.08, high + 0.06)
                    top = max(top, high + 0.06)
                x0, x1 = spans.get(net, (xc, xc))
                spans[net] = (min(x0, xc), max(x1, xc))
        for net, (x0, x1) in spans.items():
            y = track_y[net]
            rect(cell, M2, x0 - 0.145, y - width / 2, x1 + 0.145, y + width / 2)
            lines.append((net, y, x0 - 0.145, x1 + 0.145, width))

        # join the gates in bars, one Metal2 line per gate net
        line_y = {net: bar_y - k * GATE_PITCH for k, net in enumerate(bottom_nets)}
        line_y.update({net: tallest + 0.55 for net in top_nets})
        gate_spans = {}
        bottom = min(line_y[n] for n in bottom_nets) - LINE / 2
        for segment, unit, columns, polys in placed:
            height = unit["height"]
            for net in gate_nets:
                fingers = [polys[i] for i, g in enumerate(segment["gates"]) if g == net]
                if not fingers:
                    continue
                on_top = net in top_nets
                low, high = (height + 0.40, height + 0.70) if on_top else bar
                for x0, x1 in fingers:
                    if on_top:
                        rect(cell, POLY, x0, height + 0.1, x1, high)
                    else:
                        rect(cell, POLY, x0, low, x1, 0.0 - 0.1)
                # widen the bar past short fingers so that the end contacts keep Cnt.d
                reach = max(0.0, 0.15 - (fingers[0][1] - fingers[0][0]) / 2)
                rect(cell, POLY, fingers[0][0] - reach, low, fingers[-1][1] + reach, high)
                middle = (low + high) / 2
                centres = [(x0 + x1) / 2 for x0, x1 in fingers]
                for xc in centres:
                    rect(cell, CONT, xc - 0.08, middle - 0.08, xc + 0.08, middle + 0.08)
                strip0, strip1 = centres[0] - 0.16, centres[-1] + 0.16
                if strip1 - strip0 < 0.5:
                    strip0, strip1 = (strip0 + strip1) / 2 - 0.25, (strip0 + strip1) / 2 + 0.25
                if abs(line_y[net] - middle) < 1e-6:
                    for xc in centres:
                        vias(cell, V1, xc - VIA / 2, middle - VIA / 2, xc + VIA / 2, middle + VIA / 2)
                    points = centres
                else:
                    # drop to the net's own line left of the segment
                    xd = columns[0] - 0.6
                    strip0 = xd - 0.13
                    rect(cell, M1, xd - 0.13, line_y[net] - 0.145, xd + 0.13, middle)
                    vias(cell, V1, xd - VIA / 2, line_y[net] - VIA / 2, xd + VIA / 2, line_y[net] + VIA / 2)
                    points = [xd]
                rect(cell, M1, strip0, middle - 0.13, strip1, middle + 0.13)
                x0, x1 = gate_spans.get(net, (points[0], points[-1]))
                gate_spans[net] = (min(x0, points[0]), max(x1, points[-1]))
                if on_top:
                    top = max(top, high + 0.1)

            # tie each dummy to its outer column
            for i, gate in enumerate(segment["gates"]):
                if gate != "dummy":
                    continue
                x0, x1 = polys[i]
                xc = (x0 + x1) / 2
                outer = columns[0] if i == 0 else columns[-1]
                low, high = -0.70, -0.40
                middle = (low + high) / 2
                rect(cell, POLY, x0, low, x1, 0.0 - 0.1)
                rect(cell, CONT, xc - 0.08, middle - 0.08, xc + 0.08, middle + 0.08)
                rect(cell, M1, min(outer - 0.08, xc - 0.13), middle - 0.13, max(outer + 0.08, xc + 0.13), middle + 0.13)
                rect(cell, M1, outer - 0.08, middle, outer + 0.08, 0.1)
        for net, (x0, x1) in gate_spans.items():
            y = line_y[net]
            rect(cell, M2, x0 - 0.145, y - LINE / 2, x1 + 0.145, y + LINE / 2)
            lines.append((net, y, x0 - 0.145, x1 + 0.145, LINE))
        top = max(top, max(line_y[n] for n in top_nets) + LINE / 2) if top_nets else top

        # tie strip along the row, above a PMOS row and below an NMOS row
        tie = units["ntap_strip" if kind == "pmos" else "ptap_strip"]
        length, tie_height = tie["length"], tie["height"]
        count = max(1, int((right + TAP_GAP) // (length + TAP_GAP)))
        start = snap((right - count * length - (count - 1) * TAP_GAP) / 2)
        tie_y = top + 0.9 if kind == "pmos" else bottom - 0.7 - tie_height
        middle = tie_y + tie_height / 2
        for k in range(count):
            tx = start + k * (length + TAP_GAP)
            cell.add(gdstk.Reference(tie["cell"], (tx, tie_y)))
            vias(cell, V1, tx + 0.3, middle - VIA / 2, tx + length - 0.3, middle + VIA / 2, space=0.4)
        x1 = start + count * length + (count - 1) * TAP_GAP
        rect(cell, M2, start + 0.2, middle - 0.2, x1 - 0.2, middle + 0.2)
        lines.append((body, middle, start + 0.2, x1 - 0.2, 0.4))

        # one well over the row and its ties
        if kind == "pmos":
            rect(cell, NWELL, min(0, start) - 0.31, -0.31, max(right, x1) + 0.31, tie_y + tie_height + 0.31)
        return cell, lines

    def resistor_row(self, name, units):
        """One resistor, its ends brought up to short Metal2 lines."""
        cell = gdstk.Cell(f"{self.name}_{name.lower()}")
        unit = units[name.lower()]
        first, second, _ = self.devices[name][1].split()
        cell.add(gdstk.Reference(unit["cell"], (0, 0)))
        lines = []
        for net, (y0, y1) in zip((first, second), unit["ends"]):
            y = (y0 + y1) / 2
            xc = unit["middle"]
            vias(cell, V1, xc - 0.3, y - VIA / 2, xc + 0.3, y + VIA / 2)
            rect(cell, M2, xc - 0.4, y - 0.2, xc + 0.4, y + 0.2)
            lines.append((net, y, xc - 0.4, xc + 0.4, 0.4))
        return cell, lines

    def resistors_row(self, name, units):
        """Resistor units side by side, as the row's plan orders them, with Metal2 tracks above and below.

        Each unit is (device, net at its bottom end) or (None, None) for a dummy of the first
        device's size, both ends on the plan's dummy net. Tracks lists the nets of each Metal2
        level above (top) and below (bottom), nearest first; nets on one level must not overlap.
        """
        plan = self.resistor_rows[name]
        cell = gdstk.Cell(f"{self.name}_{name}")
        first = next(d for d, _ in plan["units"] if d)
        x = 0.0
        ends = {"top": {}, "bottom": {}}
        height = 0.0
        for device, bottom_net in plan["units"]:
            unit = units[(device or first).lower()]
            (bx0, by0), (bx1, by1) = unit["cell"].bounding_box()
            cell.add(gdstk.Reference(unit["cell"], (x - bx0, -by0)))
            xc = x - bx0 + unit["middle"]
            if device:
                a, b, _ = self.devices[device][1].split()
                if bottom_net not in (a, b):
                    self.stop(f"{device} has no end on {bottom_net}")
                nets = (bottom_net, b if bottom_net == a else a)
            else:
                nets = (plan["dummy"], plan["dummy"])
            for side, net, (y0, y1) in zip(("bottom", "top"), nets, unit["ends"]):
                ends[side].setdefault(net, []).append((xc, y0 - by0, y1 - by0))
            height = max(height, by1 - by0)
            x += bx1 - bx0 + RESISTOR_GAP
        lines = []
        for side, sign in (("top", 1), ("bottom", -1)):
            levels = plan[side]
            if set(ends[side]) != {n for level in levels for n in level}:
                self.stop(f"{name}: {side} tracks {levels} but ends on {sorted(ends[side])}")
            for k, level in enumerate(levels):
                y = height + 0.6 + k * TRACK_PITCH if sign > 0 else -0.6 - k * TRACK_PITCH
                for net in level:
                    xs = []
                    for xc, y0, y1 in ends[side][net]:
                        edge = y1 if sign > 0 else y0
                        rect(cell, M1, xc - 0.15, min(edge - 0.2, y) if sign > 0 else y - TRACK / 2,
                             xc + 0.15, y + TRACK / 2 if sign > 0 else max(edge + 0.2, y))
                        vias(cell, V1, xc - VIA / 2, y - VIA / 2, xc + VIA / 2, y + VIA / 2)
                        xs.append(xc)
                    x0, x1 = min(xs) - 0.3, max(xs) + 0.3
                    rect(cell, M2, x0, y - TRACK / 2, x1, y + TRACK / 2)
                    lines.append((net, y, x0, x1, TRACK))
        return cell, lines

    @staticmethod
    def stack(cell, x, y, levels, pad=0.6):
        """Pads and cuts from Metal2 up to the last of levels, centred on (x, y)."""
        layers = [M2, M3, M4, M5]
        cuts = [V2, V3, V4]
        for k in range(levels):
            for layer in (layers[k], layers[k + 1]):
                rect(cell, layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            vias(cell, cuts[k], x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def capacitor_row(self, name, units):
        """MIM capacitor with both plates brought down to Metal2 on its right."""
        cell = gdstk.Cell(f"{self.name}_{name.lower()}")
        unit = units[name.lower()]
        top_net, bottom_net = self.devices[name][1].split()
        cell.add(gdstk.Reference(unit["cell"], (0, 0)))
        size = unit["mim"]
        rim = unit["bottom"][2]

        # bottom plate out through a Metal5 tab
        yb = 2.0
        rect(cell, M5, rim - 0.1, yb - 1.0, rim + 2.0, yb + 1.0)
        self.stack(cell, rim + 1.2, yb, 3)

        # top plate out through TopMetal1 onto a Metal5 island
        yt = size - 2.5
        island = rim + 2.5
        rect(cell, TM1, unit["top"][2] - 1.0, yt - 1.0, island + 1.8, yt + 1.0)
        rect(cell, M5, island, yt - 0.9, island + 1.8, yt + 0.9)
        vias(cell, TV1, island + 0.5, yt - 0.45, island + 1.3, yt + 0.45, size=0.42, space=0.42)
        self.stack(cell, island + 0.9, yt, 3)
        lines = [(bottom_net, yb, rim + 0.9, rim + 1.5, 0.6), (top_net, yt, island + 0.6, island + 1.2, 0.6)]
        return cell, lines

    # columns, spines and lanes

    def build_column(self, specs, units):
        elements = []
        for spec in specs:
            if spec[0] == "resistor":
                elements.append((*self.resistor_row(spec[1], units), False, spec[1:]))
            elif spec[0] == "resistors":
                names = [d for d, _ in self.resistor_rows[spec[1]]["units"] if d]
                elements.append((*self.resistors_row(spec[1], units), False, names))
                order = " ".join(d or "dummy" for d, _ in self.resistor_rows[spec[1]]["units"])
                self.say(f"{self.name}_{spec[1]} {order}")
            elif spec[0] == "capacitor":
                elements.append((*self.capacitor_row(spec[1], units), False, spec[1:]))
            else:
                letters = {device: "AB"[k] if spec[0] == "pair" else device for k, device in enumerate(spec[1:])}
                letters[None] = "d"
                for cell_name, segments, kind, body, own in self.plan(spec, units):
                    cell, lines = self.mos_row(cell_name, segments, kind, body, units)
                    elements.append((cell, lines, own, spec[1:]))
                    if spec[0] == "pair":
                        order = " ".join("".join(letters[d] for d in s["devices"]) for s in segments)
                    else:
                        order = " ".join(f"{s['devices'][0]}x{len(s['devices'])}" for s in segments)
                    self.say(f"{cell_name} {order}")
        return elements

    @staticmethod
    def place_column(top, elements, x, y_top, mirrored=False):
        """Stack elements downwards from y_top, centred on one axis; lines in top-level coordinates.

        A mirrored column holds each element reflected about the vertical, so that it is the
        mirror image of the same column drawn plainly.
        """
        width = max(c.bounding_box()[1][0] - c.bounding_box()[0][0] for c, *_ in elements)
        lines, where = [], {}
        y = y_top
        previous_own = False
        for k, (cell, local, own, names) in enumerate(elements):
            (bx0, by0), (bx1, by1) = cell.bounding_box()
            if k:
                y -= WELL_GAP if (own or previous_own) else ROW_GAP
            left = x + (width - (bx1 - bx0)) / 2
            dy = snap(y - by1)
            if mirrored:
                dx = snap(left + bx1)
                if top is not None:
                    top.add(gdstk.Reference(cell, (dx, dy), rotation=math.pi, x_reflection=True))
                for net, line_y, x0, x1, width_line in local:
                    lines.append((net, line_y + dy, dx - x1, dx - x0, width_line))
            else:
                dx = snap(left - bx0)
                if top is not None:
                    top.add(gdstk.Reference(cell, (dx, dy)))
                for net, line_y, x0, x1, width_line in local:
                    lines.append((net, line_y + dy, x0 + dx, x1 + dx, width_line))
            for device in names:
                where.setdefault(device, (y, by0 + dy))
            y = by0 + dy
            previous_own = own
        return lines, width, y, where

    def spine_positions(self, column, x0, x1):
        left, right = self.spines[column]
        xs = {}
        edge = x0 - MARGIN
        for net in left:
            w = spine_width(net)
            xs[net] = edge - w / 2
            edge -= w + SPINE_GAP
        left_edge = edge
        edge = x1 + MARGIN
        for net in right:
            w = spine_width(net)
            xs[net] = edge + w / 2
            edge += w + SPINE_GAP
        return xs, left_edge, edge

    def free_y(self, target, taken, pitch):
        for k in range(2000):
            for y in (target + k * 0.05, target - k * 0.05):
                if all(abs(y - t) >= pitch for t in taken):
                    return y
        self.stop(f"no free lane near y = {target:.2f}")

    def draw(self, top, units):
        """Place the columns, run their lines out to spines, join spines and add the rails.

        Returns the lines of each column, top-level coordinates, for reports.
        """
        built = {name: self.build_column(specs, units) for name, specs, _, _ in self.columns}

        # place the columns left to right with their channels
        x = 0.0
        spines, lines, extent = {}, {}, {}
        where = {}
        for name, _, anchor, mirrored in self.columns:
            width = max(c.bounding_box()[1][0] - c.bounding_box()[0][0] for c, *_ in built[name])
            left = sum(spine_width(n) + SPINE_GAP for n in self.spines[name][0])
            x0 = x + (MARGIN + left if left else 0)
            y_top = 0.0
            if anchor:
                own, other = anchor
                y_top = where[other][0] - self.place_column(None, built[name], x0, 0.0, mirrored)[3][own][0]
            column_lines, width, bottom, placed = self.place_column(top, built[name], x0, y_top, mirrored)
            where.update(placed)
            xs, left_edge, right_edge = self.spine_positions(name, x0, x0 + width)
            spines[name], lines[name] = xs, column_lines
            extent[name] = (left_edge, right_edge, y_top, bottom)
            x = right_edge + 2.0

        # run every line out to its spine
        # A column's lines reach only its own channels, so that Metal2 lines of different nets
        # never meet. Nets shared by columns are joined on Metal4 instead.
        reach = {}
        for name, column_lines in lines.items():
            xs = spines[name]
            for net, y, x0, x1, w in column_lines:
                if net in self.local:
                    continue
                if net not in xs:
                    self.stop(f"no spine for {net} in the {name} column")
                xs_net = xs[net]
                half = spine_width(net) / 2
                if xs_net < x0:
                    rect(top, M2, xs_net - half, y - w / 2, x0, y + w / 2)
                else:
                    rect(top, M2, x1, y - w / 2, xs_net + half, y + w / 2)
                vias(top, V2, xs_net - half + 0.05, y - w / 2 + 0.05, xs_net + half - 0.05, y + w / 2 - 0.05)
                low, high = reach.get((name, net), (y, y))
                reach[(name, net)] = (min(low, y - w / 2), max(high, y + w / 2))

        # join the spines of a net across columns with Metal4 lanes
        taken = []
        nets = {}
        for (name, net) in reach:
            nets.setdefault(net, []).append(name)
        for net, names in sorted(nets.items()):
            if len(names) < 2 or net in SUPPLIES:
                continue
            ys = sorted(y for name, columns_lines in lines.items() for n, y, *_ in columns_lines if n == net)
            y = self.free_y(ys[len(ys) // 2], taken, LANE_PITCH)
            taken.append(y)
            xs = [spines[name][net] for name in names]
            rect(top, M4, min(xs) - 0.3, y - LANE / 2, max(xs) + 0.3, y + LANE / 2)
            for name in names:
                xs_net = spines[name][net]
                vias(top, V3, xs_net - 0.25, y - 0.25, xs_net + 0.25, y + 0.25)
                low, high = reach[(name, net)]
                reach[(name, net)] = (min(low, y - LANE / 2), max(high, y + LANE / 2))

        # rails across the top and the bottom
        y_high = max(e[2] for e in extent.values()) + 2.0
        y_low = min(e[3] for e in extent.values()) - 2.0
        x_left = min(e[0] for e in extent.values()) - 1.0
        x_right = max(e[1] for e in extent.values()) + 1.0
        rect(top, M3, x_left, y_high, x_right, y_high + RAIL)
        rect(top, M3, x_left, y_low - RAIL, x_right, y_low)
        top.add(gdstk.Label("vdd", (x_left + 1.0, y_high + RAIL / 2), layer=M3[0], texttype=TEXT))
        top.add(gdstk.Label("vss", (x_left + 1.0, y_low - RAIL / 2), layer=M3[0], texttype=TEXT))
        for (name, net), (low, high) in reach.items():
            if net == "vdd":
                high = y_high + RAIL / 2
            if net == "vss":
                low = y_low - RAIL / 2
            half = spine_width(net) / 2
            xs_net = spines[name][net]
            rect(top, M3, xs_net - half, low - 0.1, xs_net + half, high + 0.1)
            if self.ports.get(net) == name:
                top.add(gdstk.Label(net, (xs_net, (low + high) / 2), layer=M3[0], texttype=TEXT))
        width, height = x_right - x_left, y_high + RAIL - (y_low - RAIL)
        self.say(f"{width:.1f} x {height:.1f} um")
        return lines, spines


def read_units(path):
    """Unit cells of a PCell library, with the geometry that rows need."""
    units = {}
    for cell in gdstk.read_gds(path).cells:
        entry = {"cell": cell}
        name = cell.name
        if name.startswith(("pmos_", "nmos_")):
            activ = layer_box(cell, ACTIV)
            poly = layer_box(cell, POLY)
            entry.update(pitch=round(activ[2] - 0.3, 3), height=activ[3], poly=(poly[0], poly[2]))
        elif name.endswith("_strip"):
            activ = layer_box(cell, ACTIV)
            entry.update(length=activ[2], height=activ[3])
        elif any(p.layer == 126 for p in cell.polygons):
            entry.update(mim=layer_box(cell, (36, 0))[2], bottom=layer_box(cell, M5), top=layer_box(cell, TM1))
        else:
            metal = sorted({tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == M1})
            entry.update(ends=[(b[0][1], b[1][1]) for b in metal], middle=(metal[0][0][0] + metal[0][1][0]) / 2)
        units[name] = entry
    return units


def write(top, path):
    library = gdstk.Library("putsinc", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
