"""Window charges of the rotation-held benches"""

import math
import os
import sys

import numpy as np

from putsinc import records

OUTPUTS = ("oip", "oqp", "oin", "oqn", "vcmo", "sip", "sqp", "sin", "sqn")
SAVED = "v(oip) v(oqp) v(oin) v(oqn) v(xdut.vcmo) v(xdut.sip) v(xdut.sqp) v(xdut.sin) v(xdut.sqn)"
SWING_LIMIT = 0.36


def check_range(columns, start_time, limit=SWING_LIMIT):
    """Fail when an output leaves vcmo +/- limit from start_time on"""
    span = columns["time"] >= start_time
    if not span.any():
        raise ValueError("the record ends before the measured windows")
    for name in OUTPUTS[:4]:
        excursion = np.max(np.abs(columns[name][span] - columns["vcmo"][span]))
        if excursion > limit:
            raise ValueError(f"{name} leaves vcmo by {excursion:.3f} V, more than {limit} V")


def across_states(columns, times):
    """I and Q across the feedback capacitors (output less summing node), as an (n, 2) array

    The voltage across each CF holds the integrated charge even where the opamp still lags
    at a boundary, so a tone whose current differs from one boundary to the next reads its
    charge and not its settling.
    """
    values = records.boundary_values(columns, times)
    across = {name: values["o" + name] - values["s" + name] for name in ("ip", "qp", "in", "qn")}
    return np.column_stack([across["ip"] - across["in"], across["qp"] - across["qn"]])


def output_states(columns, times):
    """I and Q at the outputs, oip - oin and oqp - oqn, as an (n, 2) array"""
    values = records.boundary_values(columns, times)
    return np.column_stack([values["oip"] - values["oin"], values["oqp"] - values["oqn"]])


def lag_states(columns, times):
    """I and Q of the summing nodes, the part of the outputs that the opamps still owe"""
    values = records.boundary_values(columns, times)
    return np.column_stack([values["sip"] - values["sin"], values["sqp"] - values["sqn"]])


def window_steps(columns, boundaries):
    """Change of I and Q over each window, taken across the feedback capacitors"""
    states = across_states(columns, np.asarray(boundaries, dtype=float))
    return np.diff(states[:, 0]), np.diff(states[:, 1])


def alias_suppression(columns, tone_on, window):
    """Wanted window charge over alias window charge, from the second window of each tone"""
    boundaries = tone_on + window * np.arange(5)
    check_range(columns, tone_on - window)
    steps_i, steps_q = window_steps(columns, boundaries)
    wanted = math.hypot(steps_i[1], steps_q[1])
    alias = math.hypot(steps_i[3], steps_q[3])
    if wanted == 0 or alias == 0:
        raise ValueError("a tone left no charge in its window")
    return 20 * math.log10(wanted / alias)


def main_alias(argv=None):
    """Post script of the alias bench"""
    folder = records.run_folder()
    print(f"alias: reading {folder}", file=sys.stderr, flush=True)
    params = records.read_params(os.path.join(folder, "run.sp"), ("tone_on", "window"))
    columns = records.read_columns(os.path.join(folder, "alias.dat"), OUTPUTS)
    records.print_figure("suppression_db", alias_suppression(columns, params["tone_on"], params["window"]))
