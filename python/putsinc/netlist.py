"""Capacitors of the core as the netlist draws them"""

import os
import re

from putsinc.records import spice_number

CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
FEEDBACK_PAIRS = {("oip", "sip"), ("oqp", "sqp"), ("oin", "sin"), ("oqn", "sqn")}
CORE = os.path.join(os.path.dirname(__file__), "..", "..", "spice", "core.spice")


def cmim_farad(width_m, length_m):
    """Typical capacitance of one cap_cmim, area and perimeter terms as in the kit's model"""
    width_um, length_um = width_m * 1e6, length_m * 1e6
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def subckt_lines(path, name):
    """Lines of one subcircuit, continuation lines joined"""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line.split(";")[0])
    raise ValueError(f"{path} has no complete subcircuit {name}")


def core_capacitors(path=CORE):
    """Feedback capacitance of each integrator and each rotating capacitor, in farad"""
    feedback = {}
    rotating = {}
    for line in subckt_lines(path, "core"):
        words = line.split()
        if "cap_cmim" not in words:
            continue
        plus, minus = words[1], words[2]

        # skip the dummy ring, whose plates are tied together
        if plus == minus:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        value = cmim_farad(spice_number(params["w"]), spice_number(params["l"]))
        if (plus, minus) in FEEDBACK_PAIRS:
            feedback[plus] = feedback.get(plus, 0.0) + value
        elif plus.startswith("o") or minus.startswith("s"):
            raise ValueError(f"capacitor {words[0]} touches an integrator but is no feedback unit")
        else:
            rotating[(plus, minus)] = rotating.get((plus, minus), 0.0) + value
    if len(feedback) != 4 or len(rotating) != 4:
        raise ValueError(f"expected 4 feedback and 4 rotating capacitors, found {len(feedback)} and {len(rotating)}")
    return feedback, rotating
