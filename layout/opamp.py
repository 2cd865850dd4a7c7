"""Drawn opamp of putsinc"""

import sys

import gdstk

from rows import Block, read_units, write

# devices of spice/opamp.spice: kind, terminals, w and l in um, fingers
DEVICES = {
    "XMPB": ("pmos", "ib ib vdd vdd", 24, 0.5, 3),
    "XMPT": ("pmos", "tail ib vdd vdd", 480, 0.5, 60),
    "XMPN": ("pmos", "vbn ib vdd vdd", 24, 0.5, 3),
    "XMPC": ("pmos", "vcn ib vdd vdd", 24, 0.5, 3),
    "XMPO": ("pmos", "vbo ib vdd vdd", 24, 0.5, 3),
    "XMNB": ("nmos", "vbn vbn vss vss", 8, 2, 1),
    "XMNC": ("nmos", "vcp vbn vss vss", 8, 2, 1),
    "XMCN": ("nmos", "vcn vcn vss vss", 0.8, 2, 1),
    "XMCP": ("pmos", "vcp vcp zcp vdd", 2.4, 0.25, 1),
    "XMCQ": ("pmos", "zcp vcp vdd vdd", 1, 0.5, 1),
    "XMNO": ("nmos", "vbo vbo vss vss", 4, 0.5, 1),
    "XM1": ("pmos", "f1 inm tail tail", 120, 0.5, 10),
    "XM2": ("pmos", "f2 inp tail tail", 120, 0.5, 10),
    "XM3": ("nmos", "f1 vbn vss vss", 120, 2, 15),
    "XM4": ("nmos", "f2 vbn vss vss", 120, 2, 15),
    "XM5": ("nmos", "d1 vcn f1 vss", 12, 0.5, 2),
    "XM6": ("nmos", "o1 vcn f2 vss", 12, 0.5, 2),
    "XM11": ("pmos", "d1 vcp z1 vdd", 20, 0.25, 2),
    "XM12": ("pmos", "o1 vcp z2 vdd", 20, 0.25, 2),
    "XM9": ("pmos", "z1 d1 vdd vdd", 16, 0.25, 2),
    "XM10": ("pmos", "z2 d1 vdd vdd", 16, 0.25, 2),
    "XM7": ("pmos", "out o1 vdd vdd", 72, 0.13, 12),
    "XM8": ("nmos", "out vbo vss vss", 200, 0.5, 25),
    "XRZ": ("rppd", "o1 cz vss", 1, 4.5, 1),
    "XCC": ("cmim", "cz out", 23, 23, 1),
}

# floorplan: columns left to right, each a stack of rows from the top
BIAS = [("group", "XMPB", "XMPN", "XMPC", "XMPO"), ("group", "XMCQ", "XMCP"),
        ("group", "XMNB", "XMNC", "XMCN", "XMNO")]
SIGNAL = [("single", "XMPT"), ("pair", "XM1", "XM2"), ("pair", "XM9", "XM10"), ("pair", "XM11", "XM12"),
          ("pair", "XM5", "XM6"), ("pair", "XM3", "XM4")]
OUTPUT = [("capacitor", "XCC"), ("single", "XM7"), ("resistor", "XRZ"), ("single", "XM8")]
DUMMIES = {"XM1"}          # pairs with a dummy finger at each end
OWN_WELL = {"XM1"}         # pairs in a well of their own, kept clear of the others

# columns, each with a row of its own level with a row placed before
COLUMNS = [("bias", BIAS, None, False), ("signal", SIGNAL, None, False), ("output", OUTPUT, ("XM7", "XM11"), False)]

# spines of each column, from the rows outwards, left and right
SPINES = {
    "bias": ([], ["zcp", "vcp", "vbo", "vcn", "vbn", "ib", "vss", "vdd"]),
    "signal": (["vdd", "vss", "inm", "inp", "vcp", "vcn", "vbn", "ib"],
               ["tail", "f1", "f2", "z1", "z2", "d1", "o1"]),
    "output": (["vbo", "o1"], ["cz", "out", "vdd", "vss"]),
}
PORTS = {"inm": "signal", "inp": "signal", "ib": "bias", "out": "output"}


def main():
    pcells, out = sys.argv[1], sys.argv[2]
    schematic = sys.argv[3] if len(sys.argv) > 3 else "spice/opamp.spice"
    block = Block("opamp", DEVICES, COLUMNS, SPINES, PORTS, dummies=DUMMIES, own_well=OWN_WELL)
    block.check_schematic(schematic)
    top = gdstk.Cell("opamp")
    lines, spines = block.draw(top, read_units(pcells))
    o1 = [line for line in lines["signal"] + lines["output"] if line[0] == "o1"]
    span = max(line[1] for line in o1) - min(line[1] for line in o1)
    block.say(f"o1 spans {span:.1f} um in height, {spines['output']['o1'] - spines['signal']['o1']:.1f} um across")
    write(top, f"{out}/opamp.gds")
    block.say(f"wrote {out}/opamp.gds")


if __name__ == "__main__":
    main()
