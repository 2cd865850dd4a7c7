"""Transistor cells of the drawn core"""

import os
import sys

import gdstk

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)

# wire sizes
VIA = 0.19
STRAP = 0.26   # Metal1, 0.035 around a Via1
BUS = 0.3      # Metal2
PAD = 0.5      # Metal2 length under a via, for M2.d area
TRACK = 0.5    # Metal3 tracks and pins
END = 0.145    # half a via and its 0.05 endcap

# device wiring, relative to the device origin
BAR = (-0.48, -0.18)      # poly bar of the gates, below the channel
DOWN = (-0.95, -0.69)     # Metal1 strap of the odd contacts
GATE = (-0.32, -0.33)     # centre of the gate contact and its via
UP_SPACE = 0.22           # from the top of the contact pads to the strap of the even contacts

# core_steer floorplan: Metal2 buses on the left, rows of devices, output bus on the right
STEER_VSS_X = 0.6
STEER_IN_X = 1.4
STEER_G_X = 2.2
STEER_PHASE_X = 3.6
STEER_SELECT_X = 30.6      # leaves the select gate contact clear of the last phase contact
STEER_TRIM_OUT_X = 51.6    # second select of a trim slice, past the widest first one
STEER_DUMP_X = STEER_SELECT_X + 2.59   # over contact 1 of every select device
STEER_TIE_X = 0.3
STEER_TRIM_Y = [2.7, 4.9, 7.1, 9.3]
STEER_MAIN_Y = [12.5, 14.7, 16.9, 19.1, 21.3]
STEER_TIE_Y = [0.6, 10.4, 22.4]
STEER_HEIGHT = 23.8
STEER_ABOVE = 0.67         # Metal3 track of a row above its gate track, a pin pitch away

# core_tg floorplan, NMOS left, PMOS right
TG_Y = 1.67                # NWell and nBuLay stay 1.3 um inside for a neighbour of another net
TG_A_X = 0.6
TG_TIE_X = 1.0
TG_N_X = 2.6
TG_P_X = 7.4               # NWell 0.67 from the NMOS
TG_NTAP_X = 15.24
TG_B_X = 17.2
TG_WIDTH = 17.8
TG_HEIGHT = 5.6

# outlines of the cells drawn so far, name -> (width, height)
OUTLINES = {}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def strap(cell, x0, x1, y):
    box(cell, METAL1, x0, y - STRAP / 2, x1, y + STRAP / 2)


def stub(cell, x, y0, y1):
    # Metal2 from a Via1 at y0 to a Via2 at y1, long enough for M2.d
    low, high = min(y0, y1), max(y0, y1)
    if high - low < PAD - 2 * END:
        middle = (low + high) / 2
        low, high = middle - PAD / 2 + END, middle + PAD / 2 - END
    box(cell, METAL2, x - BUS / 2, low - END, x + BUS / 2, high + END)


def drop(cell, x, y_metal1, y_track):
    via(cell, VIA1, x, y_metal1)
    stub(cell, x, y_metal1, y_track)
    via(cell, VIA2, x, y_track)


def pin(cell, name, x0, x1, y, edge_x):
    box(cell, METAL3, x0, y - TRACK / 2, x1, y + TRACK / 2)
    label_x = edge_x + (0.25 if edge_x == 0 else -0.25)
    cell.add(gdstk.Label(name, (label_x, y), layer=METAL3_LABEL[0], texttype=METAL3_LABEL[1]))


def shapes(unit, layer):
    found = set()
    for polygon in unit.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def device(cell, unit, x, y):
    """Place one transistor unit and wire its contacts and gates"""
    cell.add(gdstk.Reference(unit, (x, y)))
    columns = shapes(unit, METAL1)
    fingers = shapes(unit, POLY)
    up = max(c[3] for c in columns) + UP_SPACE

    # extend even contacts up, odd contacts down
    for i, (x0, y0, x1, y1) in enumerate(columns):
        if i % 2 == 0:
            box(cell, METAL1, x + x0, y + y0, x + x1, y + up + STRAP)
        else:
            box(cell, METAL1, x + x0, y + DOWN[0], x + x1, y + y1)

    # join the fingers in a bar
    for x0, y0, x1, y1 in fingers:
        box(cell, POLY, x + x0, y + BAR[0], x + x1, y + y0 + 0.05)
    box(cell, POLY, x + GATE[0] - 0.15, y + BAR[0], x + fingers[-1][2], y + BAR[1])

    # contact the bar left of the channel
    gx, gy = x + GATE[0], y + GATE[1]
    box(cell, CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    box(cell, METAL1, x - 0.52, gy - 0.145, x - 0.175, gy + 0.145)   # 0.1 um2 for M1.d

    centres = [x + (c[0] + c[2]) / 2 for c in columns]
    return {
        "even": centres[0::2],
        "odd": centres[1::2],
        "up": y + up + STRAP / 2,
        "down": y + (DOWN[0] + DOWN[1]) / 2,
        "gate": (gx, gy),
    }


def steer_cell(units):
    cell = gdstk.Cell("core_steer")
    half = 0.08   # half a contact pad
    select_width = units["n_sel37"].bounding_box()[1][0]
    out_x = STEER_SELECT_X + select_width + 0.6
    width = round(out_x + 0.6, 2)
    rows = []

    # place the five main pieces, phase and select in one row each
    for k, y in enumerate(STEER_MAIN_Y):
        phase = device(cell, units["n_ph37"], STEER_PHASE_X, y)
        select = device(cell, units["n_sel37"], STEER_SELECT_X, y)
        strap(cell, phase["even"][0] - half, select["even"][-1] + half, phase["up"])
        strap(cell, select["odd"][0] - half, out_x + END, select["down"])
        via(cell, VIA1, out_x, select["down"])
        via(cell, VIA1, *select["gate"])
        rows.append(phase)

    # place the trim slices, phase, select to the dump, select to the output
    for b, y in enumerate(STEER_TRIM_Y):
        n = 2 ** b
        phase = device(cell, units[f"n_ph{n}"], STEER_PHASE_X, y)
        to_dump = device(cell, units[f"n_sel{n}"], STEER_SELECT_X, y)
        to_out = device(cell, units[f"n_sel{n}"], STEER_TRIM_OUT_X, y)
        strap(cell, phase["even"][0] - half, to_out["even"][-1] + half, phase["up"])
        strap(cell, min(to_dump["odd"][0] - half, STEER_DUMP_X - END),
              max(to_dump["odd"][-1] + half, STEER_DUMP_X + END), to_dump["down"])
        via(cell, VIA1, STEER_DUMP_X, to_dump["down"])
        strap(cell, to_out["odd"][0] - half, out_x + END, to_out["down"])
        via(cell, VIA1, out_x, to_out["down"])

        # bring both select gates to their pins, one pitch apart
        dump_x, gate_y = to_dump["gate"]
        drop(cell, dump_x, gate_y, y + STEER_ABOVE)
        pin(cell, f"d{b}", 0, dump_x + TRACK / 2, y + STEER_ABOVE, 0)
        out_gate_x = to_out["gate"][0]
        drop(cell, out_gate_x, gate_y, gate_y)
        pin(cell, f"s{b}", 0, out_gate_x + TRACK / 2, gate_y, 0)
        rows.append(phase)

    # tie every phase device to in and g on the left buses
    for phase in rows:
        strap(cell, STEER_IN_X - END, phase["odd"][-1] + half, phase["down"])
        via(cell, VIA1, STEER_IN_X, phase["down"])
        gx, gy = phase["gate"]
        box(cell, METAL1, STEER_G_X - END, gy - 0.145, gx - 0.1, gy + 0.145)
        via(cell, VIA1, STEER_G_X, gy)

    # lay the substrate ties, fed from the vss bus
    tie = units["ptap_steer"]
    activ = shapes(tie, ACTIV)[0]
    tie_middle = (activ[1] + activ[3]) / 2
    for y in STEER_TIE_Y:
        cell.add(gdstk.Reference(tie, (STEER_TIE_X, y)))
        via(cell, VIA1, STEER_VSS_X, y + tie_middle)

    # run the vertical Metal2 buses
    low_trim, high_main = STEER_TRIM_Y[0], STEER_MAIN_Y[-1]
    gate_dy, down_dy = GATE[1], (DOWN[0] + DOWN[1]) / 2
    tracks = {name: STEER_MAIN_Y[k] + STEER_ABOVE for k, name in enumerate(["dump", "vdd", "in", "g", "vss"])}
    buses = [
        ("vss", STEER_VSS_X, STEER_TIE_Y[0] + tie_middle, STEER_TIE_Y[-1] + tie_middle),
        ("in", STEER_IN_X, low_trim + down_dy, high_main + down_dy),
        ("g", STEER_G_X, low_trim + gate_dy, high_main + gate_dy),
        ("vdd", STEER_SELECT_X + GATE[0], STEER_MAIN_Y[0] + gate_dy, high_main + gate_dy),
        ("dump", STEER_DUMP_X, low_trim + down_dy, tracks["dump"]),
        ("out", out_x, low_trim + down_dy, high_main + down_dy),
    ]
    for name, x, y0, y1 in buses:
        box(cell, METAL2, x - BUS / 2, y0 - END, x + BUS / 2, y1 + END)

    # connect the left pins to their buses
    for name, x, _, _ in buses[:-1]:
        via(cell, VIA2, x, tracks[name])
        pin(cell, name, 0, x + TRACK / 2, tracks[name], 0)

    # connect out on the right
    out_y = STEER_MAIN_Y[2] + STEER_ABOVE
    via(cell, VIA2, out_x, out_y)
    pin(cell, "out", out_x - TRACK / 2, width, out_y, width)
    OUTLINES[cell.name] = (width, STEER_HEIGHT)
    return cell


def tg_cell(units):
    cell = gdstk.Cell("core_tg")
    y = TG_Y
    half = 0.08
    nmos = device(cell, units["n_tg"], TG_N_X, y)
    pmos = device(cell, units["p_tg"], TG_P_X, y)

    # strap a over the gates and b under them
    strap(cell, TG_A_X - END, pmos["even"][-1] + half, nmos["up"])
    strap(cell, nmos["odd"][0] - half, TG_B_X + END, nmos["down"])

    # place the ties and the well
    cell.add(gdstk.Reference(units["ptap_tg"], (TG_TIE_X, y)))
    cell.add(gdstk.Reference(units["ntap_tg"], (TG_NTAP_X, y)))
    box(cell, NWELL, TG_P_X - 0.31, y - 0.31, TG_NTAP_X + 1.0 + 0.31, y + 2.31)

    # drop every net to its Metal3 pin
    tie_x = TG_TIE_X + 0.39
    ntap_x = TG_NTAP_X + 0.5
    nets = [
        # name, x, y on Metal1, track y, left edge
        ("a", TG_A_X, nmos["up"], nmos["up"], True),
        ("b", TG_B_X, nmos["down"], nmos["down"], False),
        ("on", nmos["gate"][0], nmos["gate"][1], y + 0.3, False),
        ("vss", tie_x, y + 1.3, y + 1.3, False),
        ("vdd", ntap_x, y + 1.8, y + 2.3, False),
        ("off", pmos["gate"][0], pmos["gate"][1], y + 3.3, False),
    ]
    for name, x, y_metal1, y_track, left in nets:
        drop(cell, x, y_metal1, y_track)
        if left:
            pin(cell, name, 0, x + TRACK / 2, y_track, 0)
        else:
            pin(cell, name, x - TRACK / 2, TG_WIDTH, y_track, TG_WIDTH)
    OUTLINES[cell.name] = (TG_WIDTH, TG_HEIGHT)
    return cell


def write(cell, path):
    width, height = OUTLINES[cell.name]
    (x0, y0), (x1, y1) = cell.bounding_box()
    if x0 < -1e-6 or y0 < -1e-6 or x1 > width + 1e-6 or y1 > height + 1e-6:
        raise SystemExit(f"cells: {cell.name} sticks out of its {width} x {height} outline: {x0, y0, x1, y1}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    print(f"cells: wrote {path}, {cell.name} {width} x {height} um")


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/pcells.gds")
    target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "build/layout")
    print(f"cells: reading units from {source}")
    units = {cell.name: cell for cell in gdstk.read_gds(source).cells}
    write(steer_cell(units), os.path.join(target, "core_steer.gds"))
    write(tg_cell(units), os.path.join(target, "core_tg.gds"))
