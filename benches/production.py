#!/usr/bin/env python3
"""Production trim on the transistors"""

import argparse
import glob
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import imagetrim, production, records, transistortrim  # noqa: E402
from putsinc.ringmodel import FIXED_CODE  # noqa: E402

FIGURES = ("q_stretch_ps", "irr_pretrim_db", "irr_db", "code", "step_pct")


def log(text):
    print(f"production: {text}", file=sys.stderr, flush=True)


def children_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def trim():
    """Whole trim of one die at the corner of the run, with the Q stretch that the run sets"""
    folder = records.run_folder()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stretch = imagetrim.q_stretch()
    log(f"Q stretch {stretch * 1e12:+.0f} ps, runs in {folder}")

    with transistortrim.TransistorReader(header, netlist, folder, stretch) as reader:
        pole = reader.pole()
        log(f"pole {pole.real:.6f}{pole.imag:+.6f}j from the capacitors of {reader.netlist}")

        # start code 8 and both ends of the step together, since none needs another
        reader.start((FIXED_CODE,) + production.STEP_CODES)
        result = production.trim(reader, pole)

    # print the figures
    records.print_figure("q_stretch_ps", stretch * 1e12)
    records.print_figure("irr_pretrim_db", result.pretrim.irr_db)
    records.print_figure("irr_db", result.trimmed.irr_db)
    records.print_figure("code", float(result.code))
    records.print_figure("step_pct", 100 * result.step_per_code)
    records.print_figure("gain_ratio_pretrim", result.pretrim.gain_ratio)
    records.print_figure("gain_ratio", result.trimmed.gain_ratio)
    records.print_figure("phase_error_pretrim_deg", result.pretrim.phase_error_deg)
    records.print_figure("phase_error_deg", result.trimmed.phase_error_deg)
    log(f"{children_cpu_minutes():.1f} CPU minutes in ngspice")


def summary(folders):
    """One line a run folder, from the figures that its bench printed"""
    for folder in folders:
        logs = glob.glob(os.path.join(folder, "spec", "production", "*", "command.log"))
        if len(logs) != 1:
            raise RuntimeError(f"expected one production log under {folder}, found {len(logs)}")
        figures = records.read_figures(logs[0])
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise KeyError(f"{logs[0]} lacks {', '.join(missing)}")
        print(f"production: stretch {figures['q_stretch_ps']:+.0f} ps: image rejection "
              f"{figures['irr_pretrim_db']:.2f} dB at code {FIXED_CODE}, {figures['irr_db']:.2f} dB at code "
              f"{figures['code']:.0f}, step {figures['step_pct']:+.3f} % a code ({folder})", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", nargs="+", metavar="FOLDER", help="print the result of these runs")
    args = parser.parse_args()
    if args.summary:
        summary(args.summary)
    else:
        trim()


if __name__ == "__main__":
    main()
