"""Datasheet plots"""

import cmath
import csv
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from putsinc import netlist, reference  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MARKERS = {"tt": "o", "slow": "v", "fast": "^"}
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
LOW_IF_HZ = 87.5e3
WANTED_HZ = 50e6 + LOW_IF_HZ
ALIAS_HZ = 56.25e6 + LOW_IF_HZ
ALIAS_LIMIT_DB = 30
IMAGE_LIMIT_DB = 35
IMAGE_STRETCH_DB = 45
SIZE_INCHES = (6.0, 3.2)
DPI = 100

# Words for the netlist column of values.csv; DRAWN is filled with the drawn blocks
# that the run extracted
NETLIST_WORDS = {
    ("configured", True): "transistors, extracted DRAWN",
    ("configured", False): "transistors, configured netlists",
    ("layout", True): "transistors, extracted layout",
    ("layout", False): "transistors, extracted layout",
    ("schematic", True): "transistors, extracted DRAWN, other blocks schematic",
    ("schematic", False): "transistors, blocks without layout from schematics",
}
DRAWN_BLOCKS = ("core", "opamp")


@dataclass(frozen=True)
class Figure:
    corner: str
    sample: int
    value: float
    netlist: str


def fail(message):
    raise SystemExit(f"plots: {message}")


def read_row(paths, row, samples=False):
    """Figures of one row of signoff values.csv files (paths joined by commas), every corner present"""
    found = []
    for path in paths.split(","):
        found += read_file_row(path, row, samples)

    # check that no corner is left out
    if not found:
        fail(f"{paths} has no row {row}")
    absent = [corner for corner in CORNERS if corner not in {figure.corner for figure in found}]
    if absent:
        fail(f"row {row} in {paths} lacks the corner(s) {', '.join(absent)}")
    return found


def read_file_row(path, row, samples):
    """Figures of one row in one values.csv"""
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            fail(f"{path} lacks the column(s) {', '.join(sorted(missing))}")

        # parse each line of the row, place first
        for line, record in enumerate(reader, start=2):
            if record["row"] != row:
                continue
            where = record["where"]
            corner, _, sample = where.partition(" sample ")
            if corner not in CORNERS or bool(sample) != samples:
                fail(f"{path} line {line}: unexpected place '{where}' for row {row}")
            try:
                value = float(record["value"])
                number = int(sample) if samples else 0
            except ValueError:
                fail(f"{path} line {line}: '{record['value']}' of row {row} at {where} does not parse")
            if not math.isfinite(value):
                fail(f"{path} line {line}: row {row} at {where} is {record['value']}")
            found.append(Figure(corner, number, value, record["netlist"]))
    return found


def one_per_corner(figures, row):
    """Single figure of each corner, for rows without samples"""
    by_corner = {}
    for figure in figures:
        if figure.corner in by_corner:
            fail(f"row {row} has more than one figure at {figure.corner}")
        by_corner[figure.corner] = figure
    return by_corner


def extracted_blocks(values):
    """Drawn blocks whose extraction every run that wrote the values.csv files simulated"""
    runs = [os.path.dirname(os.path.dirname(os.path.abspath(path))) for path in values.split(",")]
    return [block for block in DRAWN_BLOCKS
            if all(os.path.isfile(os.path.join(run, "netlists", f"{block}.spice")) for run in runs)]


def transistor_source(values, *rows):
    """Caption words for the netlists behind some rows"""
    # Ask the run's netlists folder about the drawn blocks. The column says schematic as
    # soon as one block of a bench has no layout, although a drawn block was extracted.
    blocks = extracted_blocks(values)
    extracted = bool(blocks)
    kinds = sorted({figure.netlist for figures in rows for figure in figures})
    unknown = [kind for kind in kinds if (kind, extracted) not in NETLIST_WORDS]
    if unknown:
        fail(f"unknown netlist '{unknown[0]}' in {values}")
    return " and ".join(NETLIST_WORDS[kind, extracted].replace("DRAWN", " and ".join(blocks)) for kind in kinds)


def reference_source(core_netlist):
    shown = os.path.relpath(core_netlist)
    if shown.startswith(".."):
        shown = core_netlist
    return f"reference from the netlist's capacitors ({shown})"


def sampler_from_netlist(path):
    """Reference sampler on the mean feedback and rotating capacitance of a core netlist"""
    try:
        feedback, rotating = netlist.core_capacitors(path)
    except (OSError, ValueError) as error:
        fail(f"no capacitors from {path}: {error}")
    fixed = float(np.mean(list(feedback.values())))
    turning = float(np.mean(list(rotating.values())))
    print(f"plots: {path} gives CF {fixed * 1e12:.3f} pF and CR {turning * 1e12:.3f} pF")
    return reference.Sampler(fixed_farad=fixed, rotating_farad=turning)


def pole_from_centre_and_bandwidth(centre_hz, bandwidth_hz, window_seconds):
    """Pole whose IIR has this centre and 3-dB bandwidth, the inverse of reference.pole_centre_and_bandwidth"""
    cosine = math.cos(math.pi * bandwidth_hz * window_seconds)
    if not (bandwidth_hz > 0 and -1 < cosine < 1):
        raise ValueError(f"a bandwidth of {bandwidth_hz} Hz fits no pole")

    # take the root of r^2 - 2 (2 - cos) r + 1 = 0 inside the unit circle
    half_sum = 2 - cosine
    radius = half_sum - math.sqrt(half_sum ** 2 - 1)
    return cmath.rect(radius, 2 * math.pi * centre_hz * window_seconds)


def pole_response_db(pole, window_seconds, output_hz):
    """IIR magnitude on Z of one pole, 0 dB at its peak"""
    delay = np.exp(-2j * np.pi * np.asarray(output_hz, dtype=float) * window_seconds)
    return 20 * np.log10((1 - abs(pole)) / np.abs(1 - pole * delay))


def new_axes():
    return plt.subplots(figsize=SIZE_INCHES, dpi=DPI)


def save(chart, path):
    chart.tight_layout()
    chart.savefig(path, dpi=DPI)
    plt.close(chart)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_fir(sampler, suppression, sources, path):
    # compute the window charge relative to the wanted tone
    frequencies = np.linspace(40e6, 66e6, 2601)
    wanted = abs(reference.window_charge(sampler, WANTED_HZ))
    charges = np.array([abs(reference.window_charge(sampler, f)) for f in frequencies])
    level = 20 * np.log10(np.maximum(charges / wanted, 1e-6))
    alias_db = reference.alias_suppression_db(sampler, WANTED_HZ, ALIAS_HZ)
    print(f"plots: reference alias suppression {alias_db:.1f} dB")

    # draw the curve, the alias, the limit and the transistor figures
    chart, axes = new_axes()
    axes.plot(frequencies / 1e6, level, color="black", linewidth=1, label=f"reference, alias {alias_db:.1f} dB")
    axes.axvline(ALIAS_HZ / 1e6, color="grey", linewidth=1, linestyle=":")
    axes.axhline(-ALIAS_LIMIT_DB, color="red", linewidth=1, label=f"limit {ALIAS_LIMIT_DB} dB")
    for corner in CORNERS:
        value = suppression[corner].value
        axes.scatter([ALIAS_HZ / 1e6], [-value], marker=MARKERS[corner], color=COLOURS[corner], zorder=3,
                     label=f"{corner} {value:.1f} dB")
    axes.annotate("56.25 MHz + 87.5 kHz", (ALIAS_HZ / 1e6, 2), xytext=(4, 0), textcoords="offset points",
                  fontsize=7, va="bottom")
    axes.set_xlim(40, 66)
    axes.set_ylim(-70, 8)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("window charge (dB)")
    axes.set_title(f"Window FIR, 0 dB at 50 MHz + 87.5 kHz\ncurve {sources[0]}\npoints {sources[1]}", fontsize=8)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.grid(alpha=0.3)
    save(chart, path)


def plot_iir(sampler, corner_poles, sources, path):
    window = sampler.window_seconds
    offsets = np.linspace(-400e3, 400e3, 1601)
    centre, bandwidth = reference.pole_centre_and_bandwidth(sampler.pole, window)
    print(f"plots: reference pole gives {centre / 1e3:.1f} kHz and {bandwidth / 1e3:.1f} kHz")

    # draw the reference pole
    chart, axes = new_axes()
    axes.plot(offsets / 1e3, pole_response_db(sampler.pole, window, offsets), color="black", linewidth=1.5,
              label=f"reference {centre / 1e3:.1f} kHz, {bandwidth / 1e3:.1f} kHz wide")

    # draw the pole of each corner
    for corner in CORNERS:
        pole, centre_khz, bandwidth_khz = corner_poles[corner]
        axes.plot(offsets / 1e3, pole_response_db(pole, window, offsets), color=COLOURS[corner], linewidth=1,
                  linestyle="--", label=f"{corner} {centre_khz:.1f} kHz, {bandwidth_khz:.1f} kHz wide")

    # mark the wanted side and its image
    for offset, name in ((LOW_IF_HZ, "+87.5 kHz"), (-LOW_IF_HZ, "-87.5 kHz")):
        axes.axvline(offset / 1e3, color="grey", linewidth=1, linestyle=":")
        axes.annotate(name, (offset / 1e3, -1), xytext=(3, 0), textcoords="offset points", fontsize=7, va="top")
    axes.set_xlim(-400, 400)
    axes.set_ylim(-24, 1.5)
    axes.set_xlabel("output frequency (kHz)")
    axes.set_ylabel("IIR on Z (dB)")
    axes.set_title(f"IIR on Z = I - jQ, 0 dB at the peak\nsolid {sources[0]}\ndashed {sources[1]}", fontsize=8)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    axes.grid(alpha=0.3)
    save(chart, path)


def spread(figures):
    """Horizontal place of each figure, its corner's seeds side by side"""
    places = []
    for figure in figures:
        seeds = sorted(other.sample for other in figures if other.corner == figure.corner)
        rank = seeds.index(figure.sample) - (len(seeds) - 1) / 2
        places.append(CORNERS.index(figure.corner) + 0.12 * rank)
    return places


def plot_image_rejection(before, after, outputs, source, path):
    # draw each corner's seeds, untrimmed left of trimmed
    chart, axes = new_axes()
    for figures, marker, shift, name in ((before, "o", -0.04, "held, code 8"), (after, "s", 0.04, "held, after trim")):
        axes.scatter([place + shift for place in spread(figures)], [figure.value for figure in figures],
                     marker=marker, label=name)

    # the running figure at the outputs, one a corner
    axes.scatter([CORNERS.index(figure.corner) + 0.3 for figure in outputs], [figure.value for figure in outputs],
                 marker="D", color="black", label="outputs, running, code 8")

    # mark the limit and the stretch
    axes.axhline(IMAGE_LIMIT_DB, color="red", linewidth=1, label=f"limit {IMAGE_LIMIT_DB} dB")
    axes.axhline(IMAGE_STRETCH_DB, color="orange", linewidth=1, linestyle="--",
                 label=f"stretch {IMAGE_STRETCH_DB} dB")
    # leave room below the points for the legend
    values = [figure.value for figure in before + after + outputs] + [IMAGE_LIMIT_DB, IMAGE_STRETCH_DB]
    axes.set_ylim(min(values) - 9, max(values) + 3)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("image rejection (dB)")
    axes.set_title(f"Image rejection over corners and seeds\n{source}", fontsize=8)
    axes.legend(fontsize=7, loc="lower center", ncol=3)
    axes.grid(alpha=0.3)
    save(chart, path)


def rebuilt_poles(sampler, centres, bandwidths):
    """Pole of each corner from its fitted centre and bandwidth in kHz"""
    poles = {}
    for corner in CORNERS:
        centre_khz, bandwidth_khz = centres[corner].value, bandwidths[corner].value
        try:
            pole = pole_from_centre_and_bandwidth(centre_khz * 1e3, bandwidth_khz * 1e3, sampler.window_seconds)
        except ValueError as error:
            fail(f"no pole at {corner}: {error}")
        poles[corner] = (pole, centre_khz, bandwidth_khz)
    return poles


def main(argv):
    if len(argv) != 3:
        fail("usage: python -m putsinc.plots VALUES_CSV OUTDIR CORE_NETLIST")
    values, out, core_netlist = argv

    # read and check every row before drawing anything
    for path in values.split(","):
        if not os.path.isfile(path):
            fail(f"no values file {path}")
    suppression = one_per_corner(read_row(values, "alias_suppression"), "alias_suppression")
    centres = one_per_corner(read_row(values, "pole_centre"), "pole_centre")
    bandwidths = one_per_corner(read_row(values, "pole_bandwidth"), "pole_bandwidth")
    after = read_row(values, "image_rejection", samples=True)
    before = read_row(values, "image_rejection_pretrim", samples=True)
    outputs = list(one_per_corner(read_row(values, "pins_image"), "pins_image").values())
    print(f"plots: {len(after)} trimmed, {len(before)} untrimmed and {len(outputs)} running image figures from {values}")
    sampler = sampler_from_netlist(core_netlist)
    corner_poles = rebuilt_poles(sampler, centres, bandwidths)
    capacitors = reference_source(core_netlist)
    fir_source = transistor_source(values, suppression.values())
    iir_source = transistor_source(values, centres.values(), bandwidths.values())
    image_source = transistor_source(values, before, after, outputs)

    # draw the three plots
    os.makedirs(out, exist_ok=True)
    plot_fir(sampler, suppression, (capacitors, fir_source), os.path.join(out, "fir_response.png"))
    plot_iir(sampler, corner_poles, (capacitors, iir_source), os.path.join(out, "iir_response.png"))
    plot_image_rejection(before, after, outputs, image_source, os.path.join(out, "image_rejection.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
