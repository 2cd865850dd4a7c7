"""Drawn core of putsinc"""

import sys

import gdstk

from cells import OUTLINES, steer_cell, tg_cell

# layers (number, datatype) of the kit
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
TV1, TM1, TV2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
VIAS = [V1, V2, V3, V4, TV1, TV2]

# via size, via space (V*.b1, arrays) and the metal pad on both sides in a stack
VIA_RULES = {
    V1: (0.19, 0.29, 0.6),
    V2: (0.19, 0.29, 0.6),
    V3: (0.19, 0.29, 0.6),
    V4: (0.19, 0.29, 0.6),
    TV1: (0.42, 0.42, 1.3),    # TopMetal1 encloses by 0.42 (TV1.d)
    TV2: (0.9, 1.06, 2.0),
}

# capacitor array
UNIT = 23.09          # Cu side, 0.80 pF
RIM = 0.6             # Metal5 around the MIM (MIM.c)
TOP_INSET = 0.205     # TopMetal1 inside the MIM edge, as the PCell draws it
PITCH = 26.0          # 1.71 um between bottom plates, 3.32 um between top plates
CHANNEL = 8.0         # extra height of each routing channel beside the CR row
COLUMNS = 19          # 17 active columns and two dummy columns
ROWS = ["dummy", "ip", "qp", "in", "qn", "cr", "qn", "in", "qp", "ip", "dummy"]
CR_ROW = ROWS.index("cr")
CR_PLACES = {0: (0, 11, 13), 1: (1, 9, 14), 2: (2, 7, 15), 3: (3, 5, 16)}
STUB_OFFSET = 6.0     # summing stub below and output stub above a row's centre
TRACK_PITCH = 1.4
TRACK_WIDTH = 0.6

# buses, Metal2 columns
BUS_WIDTH = 1.0
BUS_PITCH = 2.2
LEFT_BUSES = ["outp", "outn", "vgnd", "g0", "g1", "g2", "g3", "ts0", "ts1", "ts2", "ts3",
              "tsb0", "tsb1", "tsb2", "tsb3", "vdd", "vss"]
SUM_BUSES = ["sip", "sqp", "sin", "sqn"]
PLATE_BUSES = ["top0", "top1", "top2", "top3", "bot0", "bot1", "bot2", "bot3"]
# Supply buses part outputs, summing nodes and rotation lines, because a rotation line
# beside one summing node put a different charge into it in every rotation state.
RIGHT_BUSES = ["oip", "oqp", "oin", "oqn", "vdd", "sip", "sqp", "sin", "sqn", "vss",
               "rot0", "rot1", "rot2", "rot3", "rotb0", "rotb1", "rotb2", "rotb3"]
PORTS = ["outp", "outn", "vgnd", "sip", "sqp", "sin", "sqn", "oip", "oqp", "oin", "oqn",
         "g0", "g1", "g2", "g3", "ts0", "ts1", "ts2", "ts3", "tsb0", "tsb1", "tsb2", "tsb3",
         "rot0", "rot1", "rot2", "rot3", "rotb0", "rotb1", "rotb2", "rotb3", "vdd", "vss"]

# steering switches: name, input, summing node, gate, selects s0..s3 and d0..d3
FIXED_I = ["vss", "vss", "vss", "vdd", "vdd", "vdd", "vdd", "vss"]
TRIM_Q = ["ts0", "ts1", "ts2", "ts3", "tsb0", "tsb1", "tsb2", "tsb3"]
STEER = [
    ("0p", "outp", "sip", "g0", FIXED_I), ("0n", "outn", "sin", "g0", FIXED_I),
    ("1p", "outp", "sqp", "g1", TRIM_Q), ("1n", "outn", "sqn", "g1", TRIM_Q),
    ("2p", "outp", "sin", "g2", FIXED_I), ("2n", "outn", "sip", "g2", FIXED_I),
    ("3p", "outp", "sqn", "g3", TRIM_Q), ("3n", "outn", "sqp", "g3", TRIM_Q),
]
RING = [("sip", "oip"), ("sqn", "oqn"), ("sin", "oin"), ("sqp", "oqp")]
STEER_GAP = 2.0
TG_GAP = 1.0


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def vias(cell, via, x0, y0, x1, y1):
    """Fill a box with as many cuts of one via as fit, centred."""
    size, space, _ = VIA_RULES[via]
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            rect(cell, via, x, y, x + size, y + size)


def stack(cell, x, y, low, high):
    """Pads and cuts from metal low up to metal high, centred on (x, y)."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        via = VIAS[level]
        size, _, pad = VIA_RULES[via]
        rect(cell, METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        rect(cell, METALS[level + 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        vias(cell, via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def column_x(c):
    return c * PITCH


def row_y(r):
    return r * PITCH + CHANNEL * (r > CR_ROW - 1) + CHANNEL * (r > CR_ROW)


def free_y(target, busy, half, step=0.05):
    """Nearest y to target whose band of +/- half clears every busy interval."""
    for k in range(400):
        for y in (target + k * step, target - k * step):
            if all(y + half <= lo or y - half >= hi for lo, hi in busy):
                return y
    raise SystemExit(f"core: no free track near y = {target:.2f}")


def draw_array(core, units):
    """CF rows, the CR row with its channels, the dummy ring and the row stubs."""
    cu = units["cu"]
    stubs = []      # (net, layer, y, x where the stub leaves the array, side)
    tracks = []     # (net, y) of Metal4 tracks in the channels
    right_edge = column_x(COLUMNS - 1) + UNIT + RIM

    # place every unit
    for r, kind in enumerate(ROWS):
        for c in range(COLUMNS):
            core.add(gdstk.Reference(cu, (column_x(c), row_y(r))))

    # join the CF rows
    for r, tag in enumerate(ROWS):
        if tag in ("dummy", "cr"):
            continue
        y = row_y(r)
        x_first, x_last = column_x(1), column_x(COLUMNS - 2)
        rect(core, M5, x_first - RIM, y - RIM, x_last + UNIT + RIM, y + UNIT + RIM)
        centre = y + UNIT / 2
        rect(core, TM1, x_first + TOP_INSET, centre - 3, x_last + UNIT - TOP_INSET, centre + 3)

        # drop the summing node to Metal4 at both ends
        low = centre - STUB_OFFSET
        for x in (x_first, x_last + UNIT - 3):
            rect(core, M4, x, low - 1, x + 3, low + 1)
            vias(core, V4, x + 0.2, low - 0.8, x + 2.8, low + 0.8)
        stubs.append((f"s{tag}", M4, low, x_first, "left"))
        stubs.append((f"s{tag}", M4, low, x_last + UNIT - 3, "right"))

        # lift the output to TopMetal2 at the right end
        high = centre + STUB_OFFSET
        rect(core, TM2, x_last + UNIT - 6, high - 2, x_last + UNIT - 0.5, high + 2)
        vias(core, TV2, x_last + UNIT - 5.5, high - 1.5, x_last + UNIT - 1, high + 1.5)
        stubs.append((f"o{tag}", TM2, high, x_last + UNIT - 6, "right"))

    # tracks of the CR row, bottom plates below and top plates above
    y_cr = row_y(CR_ROW)
    bottom_tracks = {f"bot{j}": y_cr - RIM - 1.5 - j * TRACK_PITCH for j in range(4)}
    bottom_tracks["vss"] = y_cr - RIM - 1.5 - 4 * TRACK_PITCH
    top_tracks = {f"top{j}": y_cr + UNIT + RIM + 1.8 + j * TRACK_PITCH for j in range(4)}
    x_track = column_x(1) - RIM
    for net, y in list(bottom_tracks.items()) + list(top_tracks.items()):
        rect(core, M4, x_track, y - TRACK_WIDTH / 2, right_edge + 2, y + TRACK_WIDTH / 2)
        tracks.append((net, y))

    # connect each CR unit to its own tracks
    owner = {place: j for j, places in CR_PLACES.items() for place in places}
    for place in range(COLUMNS - 2):
        x = column_x(place + 1)
        centre = x + UNIT / 2
        if place in owner:
            j = owner[place]
            yb = bottom_tracks[f"bot{j}"]
            rect(core, M5, centre - 1, yb - 0.5, centre + 1, y_cr)
            vias(core, V4, centre - 0.3, yb - 0.25, centre + 0.3, yb + 0.25)
            yt = top_tracks[f"top{j}"]
            rect(core, TM1, centre - 1, y_cr + UNIT - 1, centre + 1, yt + 0.65)
            stack(core, centre, yt, M4, TM1)
        else:
            # short a filler's plates and tie them to vss
            yv = bottom_tracks["vss"]
            rect(core, M5, centre - 1, yv - 0.5, centre + 1, y_cr)
            vias(core, V4, centre - 0.3, yv - 0.25, centre + 0.3, yv + 0.25)
            ytab = y_cr - RIM - 0.7
            rect(core, TM1, centre - 1, ytab - 0.65, centre + 1, y_cr + 1)
            vias(core, TV1, centre - 0.21, ytab - 0.21, centre + 0.21, ytab + 0.21)

    # join the dummy ring and short its plates
    ring = [(r, c) for r in range(len(ROWS)) for c in range(COLUMNS)
            if ROWS[r] == "dummy" or c in (0, COLUMNS - 1)]
    for r, c in ring:
        x, y = column_x(c), row_y(r)
        if (r, c + 1) in ring:
            rect(core, M5, x + UNIT, y + UNIT / 2 - 3, column_x(c + 1), y + UNIT / 2 + 3)
            rect(core, TM1, x + UNIT - 1, y + UNIT / 2 - 3, column_x(c + 1) + 1, y + UNIT / 2 + 3)
            gap = (x + UNIT + column_x(c + 1)) / 2
            vias(core, TV1, gap - 0.9, y + UNIT / 2 - 2, gap + 0.9, y + UNIT / 2 + 2)
        if (r + 1, c) in ring:
            rect(core, M5, x + UNIT / 2 - 3, y + UNIT, x + UNIT / 2 + 3, row_y(r + 1))
            rect(core, TM1, x + UNIT / 2 - 3, y + UNIT - 1, x + UNIT / 2 + 3, row_y(r + 1) + 1)
            gap = (y + UNIT + row_y(r + 1)) / 2
            vias(core, TV1, x + UNIT / 2 - 2, gap - 0.9, x + UNIT / 2 + 2, gap + 0.9)

    # tie the filler track to the right dummy column
    x_dummy = column_x(COLUMNS - 1) + UNIT / 2
    vias(core, V4, x_dummy - 1, bottom_tracks["vss"] - 0.25, x_dummy + 1, bottom_tracks["vss"] + 0.25)
    return stubs, tracks


def pins(cell):
    """Pin name -> (x, y) of the Metal3 labels of a cell."""
    found = {}
    for text in cell.get_labels(depth=0):
        if (text.layer, text.texttype) == (M3[0], 25):
            found[text.text] = text.origin
    return found


def connect(core, layer, x_from, y, bus_x, busy, width=None):
    """Run a stub on its layer to a bus, jog clear of Metal3 there and drop to Metal2."""
    width = width or {M3: 0.5, M4: 2.0, TM2: 4.0}[layer]
    drop = y if layer == M3 else free_y(y, busy, 0.55)
    end = bus_x + (width / 2 if bus_x >= x_from else -width / 2)
    rect(core, layer, x_from, y - width / 2, end, y + width / 2)
    if drop != y:
        rect(core, layer, bus_x - width / 2, y, bus_x + width / 2, drop)
    if layer == M3:
        vias(core, V2, bus_x - 0.25, y - 0.15, bus_x + 0.25, y + 0.15)
    else:
        stack(core, bus_x, drop, M2, layer)


def column(core, cell, x, y, count, gap):
    """Stack count copies of a cell upwards from (x, y); return their origins."""
    width, height = OUTLINES[cell.name]
    origins = []
    for k in range(count):
        origin = (x, y + k * (height + gap))
        core.add(gdstk.Reference(cell, origin))
        origins.append(origin)
    return origins, width, height


def draw_core(core, units, steer, gate):
    stubs, tracks = draw_array(core, units)
    steer_pins, gate_pins = pins(steer), pins(gate)
    right_edge = column_x(COLUMNS - 1) + UNIT + RIM
    bottom, top = -20.0, row_y(len(ROWS) - 1) + UNIT + 20.0
    bus = {}

    # place the summing buses and the steering column on the left
    x = -RIM - 3
    for name in SUM_BUSES:
        bus[("sum", name)] = x
        x -= BUS_PITCH
    steer_x = x - 2 - OUTLINES[steer.name][0]
    array_top = row_y(len(ROWS) - 1) + UNIT
    steer_height = OUTLINES[steer.name][1]
    steer_y = (array_top - len(STEER) * (steer_height + STEER_GAP) + STEER_GAP) / 2
    steer_origins, steer_width, steer_height = column(core, steer, steer_x, steer_y, len(STEER), STEER_GAP)
    x = steer_x - 3
    for name in LEFT_BUSES:
        bus[("left", name)] = x
        x -= BUS_PITCH
    left_end = x

    # place the plate buses, the gate column and the right buses
    x = right_edge + 3
    for name in PLATE_BUSES:
        bus[("plate", name)] = x
        x += BUS_PITCH
    gate_width, gate_height = OUTLINES[gate.name]
    gate_x = x + 1
    y_cr = row_y(CR_ROW)
    keep_out = [(y_cr - RIM - 2 - 5 * TRACK_PITCH, y_cr - 0.5), (y_cr + UNIT + 1, y_cr + UNIT + 3 + 4 * TRACK_PITCH)]

    # keep the gates from under the summing stubs, whose crossings differed by rotation state
    keep_out += [(y - 1.6, y + 1.6) for net, layer, y, _, side in stubs if side == "right" and layer == M4]
    keep_out.sort()
    gate_origins = []
    y = (array_top - 32 * (gate_height + TG_GAP) - sum(hi - lo for lo, hi in keep_out)) / 2
    for k in range(32):
        for lo, hi in keep_out:
            if y < hi + 0.5 and y + gate_height > lo - 0.5:
                y = hi + 0.5
        origins, _, _ = column(core, gate, gate_x, y, 1, 0)
        gate_origins += origins
        y += gate_height + TG_GAP
    x = gate_x + gate_width + 3
    for name in RIGHT_BUSES:
        bus[("right", name)] = x
        x += BUS_PITCH
    right_end = x
    top = max(top, y + 10)

    # draw the buses and label the ports
    labelled = set()
    for (side, name), x in bus.items():
        rect(core, M2, x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, top)
        if name in PORTS and name not in labelled:
            label(core, M2, name, x, top - 1)
            labelled.add(name)

    # wire the steering switches
    left_busy, sum_busy = [], []
    for (name, source, node, gate_net, selects), (ox, oy) in zip(STEER, steer_origins):
        nets = {"in": source, "dump": "vgnd", "g": gate_net, "vdd": "vdd", "vss": "vss"}
        nets.update({f"s{b}": selects[b] for b in range(4)})
        nets.update({f"d{b}": selects[4 + b] for b in range(4)})
        for pin, net in nets.items():
            px, py = steer_pins[pin]
            connect(core, M3, ox + px, oy + py, bus[("left", net)], left_busy)
            left_busy.append((oy + py - 0.25, oy + py + 0.25))
        px, py = steer_pins["out"]
        connect(core, M3, ox + px, oy + py, bus[("sum", node)], sum_busy)
        sum_busy.append((oy + py - 0.25, oy + py + 0.25))

    # wire the rotation gates
    right_busy, plate_busy = [], []
    gates = [(j, s, plate) for j in range(4) for s in range(4) for plate in ("top", "bot")]
    for (j, s, plate), (ox, oy) in zip(gates, gate_origins):
        node, output = RING[(j + s) % 4]
        nets = {"b": output if plate == "top" else node, "on": f"rot{s}", "off": f"rotb{s}",
                "vdd": "vdd", "vss": "vss"}
        for pin, net in nets.items():
            px, py = gate_pins[pin]
            connect(core, M3, ox + px, oy + py, bus[("right", net)], right_busy)
            right_busy.append((oy + py - 0.25, oy + py + 0.25))
        px, py = gate_pins["a"]
        connect(core, M3, ox + px, oy + py, bus[("plate", f"{plate}{j}")], plate_busy)
        plate_busy.append((oy + py - 0.25, oy + py + 0.25))

    # bring the array's stubs and tracks to their buses
    for net, layer, y, x_from, side in stubs:
        if side == "left":
            connect(core, layer, x_from, y, bus[("sum", net)], sum_busy)
        else:
            connect(core, layer, x_from, y, bus[("right", net)], right_busy)
    for net, y in tracks:
        key = ("plate", net) if net != "vss" else ("right", "vss")
        connect(core, M4, right_edge, y, bus[key], plate_busy if net != "vss" else right_busy, TRACK_WIDTH)

    # strap the supplies under the dummy rows, vss also into the ring
    for net, y in (("vss", UNIT / 2), ("vdd", row_y(len(ROWS) - 1) + UNIT / 2)):
        connect(core, M4, bus[("left", net)], y, bus[("right", net)], right_busy)
        connect(core, M4, bus[("left", net)], y, bus[("left", net)], left_busy)
    for c in range(COLUMNS):
        x = column_x(c) + UNIT / 2
        vias(core, V4, x - 1, UNIT / 2 - 0.7, x + 1, UNIT / 2 + 0.7)
    print(f"core: {right_end - left_end:.1f} x {top - bottom:.1f} um")


def main():
    pcells, out = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(pcells)
    units = {cell.name: cell for cell in library.cells}
    core = gdstk.Cell("core")
    steer = steer_cell(units)
    gate = tg_cell(units)
    draw_core(core, units, steer, gate)
    result = gdstk.Library("putsinc", unit=1e-6, precision=1e-9)
    result.add(core, *core.dependencies(True))
    result.write_gds(f"{out}/core.gds")
    print(f"core: wrote {out}/core.gds")


if __name__ == "__main__":
    main()
