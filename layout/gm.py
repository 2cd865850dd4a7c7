"""Drawn transconductor of putsinc"""

import sys

import gdstk

from rows import Block, read_units, write

# devices of spice/gm.spice, flattened: kind, terminals, w and l in um, fingers (ng times m)
DEVICES = {
    "XBIAS_XRV1": ("rhigh", "vdd vref vss", 0.5, 32.28, 1),
    "XBIAS_XRV2": ("rhigh", "vref xbias_third vss", 0.5, 35.15, 1),
    "XBIAS_XRV3": ("rhigh", "xbias_third vss vss", 0.5, 33.7, 1),
    "XBIAS_XCV": ("cmim", "vref vss", 18.26, 18.26, 1),
    "XBIAS_XMPD": ("pmos", "ib ib vdd vdd", 3.97, 0.5, 1),
    "XBIAS_XMPT": ("pmos", "vbt ib vdd vdd", 3.97, 0.5, 1),
    "XBIAS_XMTD": ("nmos", "vbt vbt vss vss", 1.62, 0.5, 1),
    "XBIAS_XRREP1": ("rppd", "vdd xbias_rep1 vss", 1.0, 30.68, 1),
    "XBIAS_XRREP2": ("rppd", "xbias_rep1 xbias_rep2 vss", 1.0, 30.68, 1),
    "XBIAS_XRREP3": ("rppd", "xbias_rep2 xbias_rep3 vss", 1.0, 30.68, 1),
    "XBIAS_XRREP4": ("rppd", "xbias_rep3 xbias_rep4 vss", 1.0, 30.68, 1),
    "XBIAS_XRREP5": ("rppd", "xbias_rep4 xbias_rep vss", 1.0, 30.68, 1),
    "XBIAS_XMR": ("nmos", "xbias_rep vbn vss vss", 1.12, 1.0, 2),
    "XBIAS_XMRT": ("pmos", "xbias_rtail ib vdd vdd", 3.97, 0.5, 1),
    "XBIAS_XMR1": ("pmos", "xbias_rdiode xbias_rep xbias_rtail vdd", 17.0, 1.0, 4),
    "XBIAS_XMR2": ("pmos", "vbn xbias_third xbias_rtail vdd", 17.0, 1.0, 4),
    "XBIAS_XMR3": ("nmos", "xbias_rdiode xbias_rdiode vss vss", 1.75, 2.0, 1),
    "XBIAS_XMR4": ("nmos", "vbn xbias_rdiode vss vss", 1.75, 2.0, 1),
    "XBIAS_XCN": ("cmim", "vbn vss", 26.0, 26.0, 1),
    "XSIDEP_XRIN1": ("rppd", "ifp xsidep_mid vss", 1.0, 10.59, 1),
    "XSIDEP_XRIN2": ("rppd", "xsidep_mid xp vss", 1.0, 10.59, 1),
    "XSIDEP_XRTOP1": ("rppd", "vdd xsidep_top vss", 1.0, 30.68, 1),
    "XSIDEP_XRTOP2": ("rppd", "xsidep_top xp vss", 1.0, 30.68, 1),
    "XSIDEP_XMCG": ("pmos", "outp xsidep_gate xp xp", 38.0, 0.25, 8),
    "XSIDEP_XMA1": ("nmos", "xsidep_amp sensep xsidep_tail vss", 38.4, 0.25, 8),
    "XSIDEP_XMA2": ("nmos", "xsidep_mir vref xsidep_tail vss", 38.4, 0.25, 8),
    "XSIDEP_XMP1": ("pmos", "xsidep_mir xsidep_mir vdd vdd", 24.8, 0.25, 4),
    "XSIDEP_XMP2": ("pmos", "xsidep_amp xsidep_mir vdd vdd", 24.8, 0.25, 4),
    "XSIDEP_XMT": ("nmos", "xsidep_tail vbt vss vss", 38.88, 0.5, 24),
    "XSIDEP_XCC": ("cmim", "xsidep_amp vss", 11.0, 11.0, 1),
    "XSIDEP_XMF": ("nmos", "vdd xsidep_amp xsidep_gate vss", 3.0, 0.25, 1),
    "XSIDEP_XMFS": ("nmos", "xsidep_gate vbt vss vss", 4.86, 0.5, 3),
    "XSIDEP_XMBOT": ("nmos", "outp vbn vss vss", 1.12, 1.0, 2),
    "XSIDEP_XMCTL": ("nmos", "outp vctl vss vss", 0.28, 1.0, 1),
    "XSIDEN_XRIN1": ("rppd", "ifn xsiden_mid vss", 1.0, 10.59, 1),
    "XSIDEN_XRIN2": ("rppd", "xsiden_mid xn vss", 1.0, 10.59, 1),
    "XSIDEN_XRTOP1": ("rppd", "vdd xsiden_top vss", 1.0, 30.68, 1),
    "XSIDEN_XRTOP2": ("rppd", "xsiden_top xn vss", 1.0, 30.68, 1),
    "XSIDEN_XMCG": ("pmos", "outn xsiden_gate xn xn", 38.0, 0.25, 8),
    "XSIDEN_XMA1": ("nmos", "xsiden_amp sensen xsiden_tail vss", 38.4, 0.25, 8),
    "XSIDEN_XMA2": ("nmos", "xsiden_mir vref xsiden_tail vss", 38.4, 0.25, 8),
    "XSIDEN_XMP1": ("pmos", "xsiden_mir xsiden_mir vdd vdd", 24.8, 0.25, 4),
    "XSIDEN_XMP2": ("pmos", "xsiden_amp xsiden_mir vdd vdd", 24.8, 0.25, 4),
    "XSIDEN_XMT": ("nmos", "xsiden_tail vbt vss vss", 38.88, 0.5, 24),
    "XSIDEN_XCC": ("cmim", "xsiden_amp vss", 11.0, 11.0, 1),
    "XSIDEN_XMF": ("nmos", "vdd xsiden_amp xsiden_gate vss", 3.0, 0.25, 1),
    "XSIDEN_XMFS": ("nmos", "xsiden_gate vbt vss vss", 4.86, 0.5, 3),
    "XSIDEN_XMBOT": ("nmos", "outn vbn vss vss", 1.12, 1.0, 2),
    "XSIDEN_XMCTL": ("nmos", "outn vctl vss vss", 0.28, 1.0, 1),
}


def side(s):
    """Rows of one side's column, top to bottom: the common-gate device first, nearest its x."""
    return [("single", f"XSIDE{s}_XMCG"), ("pair", f"XSIDE{s}_XMP1", f"XSIDE{s}_XMP2"),
            ("pair", f"XSIDE{s}_XMA1", f"XSIDE{s}_XMA2"), ("single", f"XSIDE{s}_XMT"),
            ("group", f"XSIDE{s}_XMF", f"XSIDE{s}_XMFS"), ("capacitor", f"XSIDE{s}_XCC")]


# shared rows between the sides: the top resistors, the input halves, the output sinks
CENTRE = [("resistors", "rtop"), ("resistors", "rin"),
          ("pair", "XSIDEP_XMBOT", "XSIDEN_XMBOT"), ("pair", "XSIDEP_XMCTL", "XSIDEN_XMCTL")]
BIAS = [("resistors", "bias"), ("group", "XBIAS_XMPD", "XBIAS_XMPT", "XBIAS_XMRT"),
        ("pair", "XBIAS_XMR1", "XBIAS_XMR2"), ("pair", "XBIAS_XMR3", "XBIAS_XMR4"),
        ("group", "XBIAS_XMTD", "XBIAS_XMR")]
CAPACITORS = [("capacitor", "XBIAS_XCN"), ("capacitor", "XBIAS_XCV")]

# resistor rows: units left to right as (device, net of its bottom end), None for a dummy;
# Metal2 track levels above and below, nearest first
RESISTOR_ROWS = {
    # each side's two top units, the x unit inner, mirrored
    "rtop": {"units": [("XSIDEP_XRTOP1", "vdd"), ("XSIDEP_XRTOP2", "xp"), ("XSIDEN_XRTOP2", "xn"),
                       ("XSIDEN_XRTOP1", "vdd")],
             "top": [["xsidep_top", "xsiden_top"]], "bottom": [["xp", "xn"], ["vdd"]]},
    # p and n halves alternate, each side's x half outermost, so the two sides are mirror images
    "rin": {"units": [(None, None), ("XSIDEP_XRIN2", "xsidep_mid"), ("XSIDEN_XRIN1", "xsiden_mid"),
                      ("XSIDEP_XRIN1", "xsidep_mid"), ("XSIDEN_XRIN2", "xsiden_mid"), (None, None)],
            "dummy": "vss",
            "top": [["xp", "xn"], ["ifp"], ["ifn"], ["vss"]],
            "bottom": [["xsidep_mid"], ["xsiden_mid"], ["vss"]]},
    "bias": {"units": [("XBIAS_XRV1", "vref"), ("XBIAS_XRV2", "vref"), ("XBIAS_XRV3", "vss"),
                       ("XBIAS_XRREP1", "xbias_rep1"), ("XBIAS_XRREP2", "xbias_rep1"),
                       ("XBIAS_XRREP3", "xbias_rep3"), ("XBIAS_XRREP4", "xbias_rep3"),
                       ("XBIAS_XRREP5", "xbias_rep")],
             "top": [["vdd", "xbias_rep2", "xbias_rep4"], ["xbias_third"]],
             "bottom": [["vref", "xbias_rep1", "xbias_rep3", "xbias_rep"], ["vss"]]},
}
LOCAL = {"xsidep_mid", "xsiden_mid", "xsidep_top", "xsiden_top", "xbias_rep1", "xbias_rep2", "xbias_rep3",
         "xbias_rep4"}
OWN_WELL = {"XSIDEP_XMCG", "XSIDEN_XMCG"}    # the common-gate device's well is its source, x

# columns left to right: name, rows, (own row, row it is level with), mirrored
COLUMNS = [("sidep", side("P"), None, False),
           ("centre", CENTRE, ("XSIDEP_XRIN2", "XSIDEP_XMCG"), False),
           ("siden", side("N"), None, True),
           ("bias", BIAS, None, False),
           ("capacitors", CAPACITORS, None, False)]

# spines of each column, from the rows outwards, left and right; side n mirrors side p
SIDE_INNER = ["x{s}", "out{s}", "vref", "vbt", "vdd", "vss"]
SIDE_OUTER = ["xside{s}_amp", "xside{s}_mir", "xside{s}_tail", "xside{s}_gate", "sense{s}"]


def nets(names, s):
    return [n.format(s=s) for n in names]


SPINES = {
    "sidep": (nets(SIDE_OUTER, "p"), nets(SIDE_INNER, "p")),
    "centre": (["xp", "outp", "ifp", "vbn", "vdd"], ["xn", "outn", "ifn", "vctl", "vss"]),
    "siden": (nets(SIDE_INNER, "n"), nets(SIDE_OUTER, "n")),
    "bias": (["vref", "vbt", "vbn", "ib", "vdd", "vss"], ["xbias_third", "xbias_rep", "xbias_rtail", "xbias_rdiode"]),
    "capacitors": ([], ["vref", "vbn", "vss"]),
}
PORTS = {"ifp": "centre", "ifn": "centre", "outp": "centre", "outn": "centre", "vctl": "centre",
         "ib": "bias", "xp": "centre", "xn": "centre", "sensep": "sidep", "sensen": "siden"}


def main():
    pcells, out = sys.argv[1], sys.argv[2]
    schematic = sys.argv[3] if len(sys.argv) > 3 else "spice/gm.spice"
    block = Block("gm", DEVICES, COLUMNS, SPINES, PORTS, own_well=OWN_WELL, local=LOCAL,
                  resistor_rows=RESISTOR_ROWS)
    block.check_schematic(schematic)
    top = gdstk.Cell("gm")
    lines, spines = block.draw(top, read_units(pcells))

    # the held nodes' Metal2 inside the columns, which should be equal
    for s in "pn":
        length = sum(x1 - x0 for name in lines for net, _, x0, x1, _ in lines[name] if net == f"x{s}")
        block.say(f"x{s} has {length:.1f} um of row lines")
    write(top, f"{out}/gm.gds")
    block.say(f"wrote {out}/gm.gds")


if __name__ == "__main__":
    main()
