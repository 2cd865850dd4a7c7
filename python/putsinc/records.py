"""Readers for the files that benches write"""

import math
import os
import re

import numpy as np


def run_folder():
    """Folder of the current signoff run"""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return folder


def read_table(path, width, minimum_rows=1):
    """Rows of numbers from a whitespace table such as ngspice's wrdata, each width wide"""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: expected {width} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value that is not finite")
            rows.append(values)
    if len(rows) < max(minimum_rows, 1):
        raise ValueError(f"{path} holds {len(rows)} rows of data")
    return np.array(rows)


def boundary_values(columns, times):
    """Values of every column at the given times, which must lie on the record's grid"""
    time = columns["time"]
    step = time[1] - time[0]
    index = np.rint((np.asarray(times, dtype=float) - time[0]) / step).astype(int)
    if index.min() < 0 or index.max() >= time.size:
        raise ValueError("a boundary lies outside the record")
    if np.max(np.abs(time[index] - times)) > 1e-3 * step:
        raise ValueError("a boundary falls between grid points of the record")
    return {name: values[index] for name, values in columns.items()}


def read_columns(path, names):
    """Read an ngspice wrdata file whose vectors share one time axis

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    Returns a dict with 'time' and each name.
    """
    table = read_table(path, 2 * len(names))
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        if not np.allclose(table[:, 2 * index], table[:, 0], rtol=0, atol=1e-15):
            raise ValueError(f"{path}: column {name} has its own time axis")
        columns[name] = table[:, 2 * index + 1]
    return columns


LEVEL_LINE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$")


def read_levels(path, names=(), strict=True):
    """Values of 'name = number' lines, such as ngspice's print and echo write

    With strict set, every other non-blank line is an error. The names asked for must all
    be there, and every value must be a finite number.
    """
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = LEVEL_LINE.match(line)
            if not match:
                if strict:
                    raise ValueError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                if strict:
                    raise ValueError(f"{path}:{number}: not a number: {match.group(2)!r}") from None
                continue
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value that is not finite")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise KeyError(f"{path} lacks {', '.join(missing)}")
    return values


def read_figures(path):
    """Figures that a script or deck printed, among any other lines"""
    return read_levels(path, strict=False)


def print_figure(name, value, digits=5):
    """Print one figure in the form signoff reads"""
    if value is None or not math.isfinite(value):
        raise ValueError(f"figure {name} is not a finite number: {value}")
    print(f"{name} = {value:.{digits}g}", flush=True)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """Value of a SPICE number such as 160n, 2.5meg or 1e-9"""
    lowered = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    return float(lowered)


def read_params(path, names):
    """Plain numeric .param values of a deck, by name"""
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for assignment in line.split()[1:]:
                name, _, value = assignment.partition("=")
                if name in names and name not in found:
                    found[name] = spice_number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise KeyError(f"{path} sets no plain .param for {', '.join(missing)}")
    return found
