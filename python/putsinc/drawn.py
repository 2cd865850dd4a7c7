"""Bench decks against the drawn cells"""

import glob
import os
import re
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIGS = ("putsinc", "core", "opamp", "gm")
DECKS = ("benches/*.sp", "benches/*.inc", "benches/*.py", "python/putsinc/*.py")


def drawn_cells(root=ROOT):
    """Cells simulated from their extraction: [[cell]] entries with a layout, and analog
    libraries with an extracted netlist, in the project's configurations"""
    cells = set()
    for name in CONFIGS:
        with open(os.path.join(root, "signoff", f"{name}.toml"), "rb") as handle:
            config = tomllib.load(handle)
        cells.update(c["name"] for c in config.get("cell", []) if c.get("layout"))
        library = config.get("library", {})
        if library.get("extracted"):
            cells.update(library["cells"])
    return cells


def subckt_names(path):
    with open(path) as handle:
        return [m.group(1) for m in re.finditer(r"^\s*\.subckt\s+(\S+)", handle.read(), re.I | re.M)]


def inner_subckts(cells, root=ROOT):
    """Subcircuit name, lower case, to the drawn cell whose file defines it"""
    inner = {}
    for cell in cells:
        for name in subckt_names(os.path.join(root, "spice", f"{cell}.spice")):
            if name.lower() != cell.lower():
                inner[name.lower()] = cell
    return inner


def instances(text):
    """(line number, instance name, subcircuit) of each X line, continuations joined"""
    found, current = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0]
        stripped = line.strip()
        if stripped.startswith("+") and current:
            current[1] += " " + stripped[1:]
            continue
        if current:
            found.append(current)
            current = None
        if stripped[:1] in ("x", "X"):
            current = [number, stripped]
    if current:
        found.append(current)
    result = []
    for number, line in found:
        words = [w for w in line.split() if "=" not in w]
        if len(words) >= 2 and re.fullmatch(r"[A-Za-z_][\w.]*", words[-1]):
            result.append((number, words[0], words[-1]))
    return result


def inner_instances(text, inner):
    """X lines of text that instantiate a subcircuit from inside a drawn cell's file

    An extraction is one flat subcircuit, so such a line simulates the schematic of that
    part while the bench seems to run on the drawing.
    """
    return [(number, name, subckt, inner[subckt.lower()])
            for number, name, subckt in instances(text) if subckt.lower() in inner]


def deck_files(root=ROOT):
    files = []
    for pattern in DECKS:
        files += sorted(glob.glob(os.path.join(root, pattern)))
    return files
