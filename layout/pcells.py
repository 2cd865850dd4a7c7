"""Unit cells of the drawn core"""

import pya

UNITS = [
    # name, PCell, parameters
    ("cu", "cmim", {"w": "23.09u", "l": "23.09u"}),                # Cu = 0.80 pF, CF and CR unit
    ("n_ph37", "nmos", {"w": "5.55u", "l": "0.25u", "ng": 37}),    # main phase piece, 37 LSB
    ("n_sel37", "nmos", {"w": "5.55u", "l": "2u", "ng": 37}),      # main select piece, 37 LSB
    ("n_ph1", "nmos", {"w": "0.15u", "l": "0.25u", "ng": 1}),      # trim slice phase, 1 LSB
    ("n_ph2", "nmos", {"w": "0.3u", "l": "0.25u", "ng": 2}),
    ("n_ph4", "nmos", {"w": "0.6u", "l": "0.25u", "ng": 4}),
    ("n_ph8", "nmos", {"w": "1.2u", "l": "0.25u", "ng": 8}),
    ("n_sel1", "nmos", {"w": "0.15u", "l": "2u", "ng": 1}),        # trim slice select, 1 LSB
    ("n_sel2", "nmos", {"w": "0.3u", "l": "2u", "ng": 2}),
    ("n_sel4", "nmos", {"w": "0.6u", "l": "2u", "ng": 4}),
    ("n_sel8", "nmos", {"w": "1.2u", "l": "2u", "ng": 8}),
    ("n_tg", "nmos", {"w": "8u", "l": "0.5u", "ng": 4}),           # rotation gate NMOS
    ("p_tg", "pmos", {"w": "16u", "l": "0.5u", "ng": 8}),          # rotation gate PMOS
    ("ptap_steer", "ptap1", {"w": "120u", "l": "0.78u"}),         # substrate tie row of the switch
    ("ptap_tg", "ptap1", {"w": "0.78u", "l": "2u"}),              # substrate tie of the gate
    ("ntap_tg", "ntap1", {"w": "1u", "l": "2u"}),                 # NWell tie of the gate, 1 um wide for NBL.a
]

# make each unit once and flatten it under its own name
out = globals().get("out", "build/layout/pcells.gds")
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
for name, pcell, params in UNITS:
    variant = ly.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"pcells: the kit has no PCell {pcell}")
    unit = ly.create_cell(name)
    unit.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    unit.flatten(True)
    print(f"pcells: {name} {unit.bbox()}")
# keep only the named units
for cell in list(ly.each_cell()):
    if cell.name not in {u[0] for u in UNITS}:
        ly.delete_cell(cell.cell_index())
ly.write(out)
