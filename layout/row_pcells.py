"""Unit cells of a block drawn in rows (layout/rows.py): one finger of each transistor size,
each resistor and each capacitor, from the device table of the block's script"""

import ast

import pya

# substrate and well tie strips, tiled along the rows
TAP_LENGTH = 4.0
TIES = [
    ("ntap_strip", "ntap1", {"w": f"{TAP_LENGTH}u", "l": "1u"}),     # 1 um wide for NBL.a
    ("ptap_strip", "ptap1", {"w": f"{TAP_LENGTH}u", "l": "0.78u"}),
]


def unit_name(kind, width, length):
    return f"{kind}_{round(width * 1000)}_{round(length * 1000)}"


# read the size table of the block's script, so that sizes live in one place
table = globals().get("table", "layout/opamp.py")
with open(table) as handle:
    tree = ast.parse(handle.read())
devices = next(ast.literal_eval(node.value) for node in tree.body
               if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "DEVICES")

# one finger of every transistor size, the resistor and the capacitor
units = {}
for name, (kind, pins, width, length, fingers) in devices.items():
    if kind in ("pmos", "nmos"):
        finger = width / fingers
        units[unit_name(kind, finger, length)] = (kind, {"w": f"{finger:.3f}u", "l": f"{length}u", "ng": 1})
    elif kind in ("rppd", "rhigh"):
        units[name.lower()] = (kind, {"w": f"{width}u", "l": f"{length}u"})
    elif kind == "cmim":
        units[name.lower()] = ("cmim", {"w": f"{width}u", "l": f"{length}u"})
for name, pcell, params in TIES:
    units[name] = (pcell, params)

# make each unit once and flatten it under its own name
out = globals().get("out", "build/layout/opamp_pcells.gds")
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
for name, (pcell, params) in units.items():
    variant = ly.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"row_pcells: the kit has no PCell {pcell}")
    unit = ly.create_cell(name)
    unit.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    unit.flatten(True)
    print(f"row_pcells: {name} {unit.bbox()}")

# keep only the named units
for cell in list(ly.each_cell()):
    if cell.name not in units:
        ly.delete_cell(cell.cell_index())
ly.write(out)
print(f"row_pcells: wrote {out}")
