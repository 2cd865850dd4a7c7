#!/usr/bin/env python3
"""Trim test with a planted Q-phase lengthening of each sign"""

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import records  # noqa: E402

CONFIG = "signoff/putsinc.toml"
IMPROVEMENT_DB = 15.0
AGREEMENT_DB = 1.0


def sim(bench, out, settings):
    """Figures of the summary line of one nominal signoff sim run at tt"""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--out", out]
    command += [f"--at={name}={value}" for name, value in settings.items()]
    print("qphase: running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(out + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    summary = result.stdout.splitlines()[0] if result.stdout else ""
    figures = dict(re.findall(r"(\w+)=([-+0-9.e]+)(?=[,\s]|$)", summary))
    if result.returncode != 0 or not figures:
        raise RuntimeError(f"{bench} in {out} gave no figures, see {out}.log")
    return {name: float(value) for name, value in figures.items()}


def bits(code):
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(4)}


def held_code(stretch, label):
    """Code and held image rejection from the imagetrim bench"""
    out = f"build/qphase/imagetrim_{label}"
    sim("imagetrim", out, {"q_stretch": stretch})
    logs = glob.glob(os.path.join(out, "spec", "imagetrim", "*", "command.log"))
    if len(logs) != 1:
        raise RuntimeError(f"expected one imagetrim log under {out}, found {len(logs)}")
    held = records.read_figures(logs[0])
    print(f"qphase: stretch {stretch * 1e12:+.0f} ps: code {int(held['code'])}", flush=True)
    return held


def running_at(stretch, label, name, code):
    """Figures of the running sampler at one code"""
    return sim("sampler", f"build/qphase/sampler_{label}_{name}", {"q_stretch": stretch, **bits(code)})


def verdict(stretch, code, held, running):
    """Print the figures of one sign and whether the trim test holds"""
    before, after = running["code8"]["image_running_db"], running["trimmed"]["image_running_db"]
    print(f"qphase: stretch {stretch * 1e12:+.0f} ps, code {code}", flush=True)
    print(f"  held image rejection     {held['irr_pretrim_db']:7.2f} dB at code 8, {held['irr_db']:7.2f} dB trimmed")
    print(f"  running image rejection  {before:7.2f} dB at code 8, {after:7.2f} dB trimmed")
    print(f"  running mirror           {running['code8']['sideband_db']:7.2f} dB at code 8, "
          f"{running['trimmed']['sideband_db']:7.2f} dB trimmed")
    improved = after - before >= IMPROVEMENT_DB
    agree = (abs(held["irr_pretrim_db"] - before) <= AGREEMENT_DB
             and abs(held["irr_db"] - after) <= AGREEMENT_DB)
    print(f"  improvement {after - before:+.2f} dB (at least {IMPROVEMENT_DB:g}): {'met' if improved else 'missed'}")
    print(f"  held against running within {AGREEMENT_DB:g} dB: {'met' if agree else 'missed'}", flush=True)
    return improved and agree


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stretch", type=float, default=100e-12, help="Q-phase lengthening in seconds")
    args = parser.parse_args()
    os.makedirs("build/qphase", exist_ok=True)

    signs = {"plus": args.stretch, "minus": -args.stretch}

    # start the held benches and the code-8 runs together, four ngspice runs at most
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        held = {label: pool.submit(held_code, stretch, label) for label, stretch in signs.items()}
        code8 = {label: pool.submit(running_at, stretch, label, "code8", 8) for label, stretch in signs.items()}
        trimmed = {label: pool.submit(running_at, stretch, label, "trimmed", int(held[label].result()["code"]))
                   for label, stretch in signs.items()}
        results = {label: (held[label].result(), {"code8": code8[label].result(), "trimmed": trimmed[label].result()})
                   for label in signs}

    met = [verdict(signs[label], int(held_figures["code"]), held_figures, running)
           for label, (held_figures, running) in results.items()]
    print(f"qphase: {sum(met)} of {len(met)} signs met the trim test", flush=True)


if __name__ == "__main__":
    main()
