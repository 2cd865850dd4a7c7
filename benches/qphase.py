#!/usr/bin/env python3
"""Trim test with a planted Q-phase lengthening of each sign

Runs outside CI (make qphase). For each sign the imagetrim bench picks a code at tt, and the
sampler bench then runs at code 8 and at that code, once with the wanted tone and once with
the image tone, so that the running image rejection before and after trim can be compared
with the held figure. The code is taken from the first mismatch sample of imagetrim, and the
sampler runs without mismatch.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from putsinc import records, samplerbench  # noqa: E402

CONFIG = "signoff/putsinc.toml"
WANTED_HZ = 50.0875e6
IMAGE_HZ = 49.9125e6


def sim(bench, out, settings, samples=None):
    """One signoff sim run at tt; returns the figures of its summary line"""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", out]
    if samples:
        command += ["--samples", str(samples)]
    command += [f"--at={name}={value}" for name, value in settings.items()]
    print("qphase:", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, flush=True)
    summary = result.stdout.splitlines()[0] if result.stdout else ""
    figures = dict(re.findall(r"(\w+)=([-+0-9.e]+)(?=[,\s]|$)", summary))
    if result.returncode != 0 or not figures:
        sys.exit(f"qphase: {bench} gave no figures")
    return {name: float(value) for name, value in figures.items()}


def record(out):
    """Columns and parameters of the one sampler run under out"""
    folders = glob.glob(os.path.join(out, "spec", "sampler", "*", ""))
    if len(folders) != 1:
        sys.exit(f"qphase: expected one sampler run under {out}")
    params = records.read_params(os.path.join(folders[0], "run.sp"), samplerbench.PARAMS)
    columns = records.read_columns(os.path.join(folders[0], "sampler.dat"), samplerbench.OUTPUTS)
    return columns, params


def bits(code):
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(4)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stretch", type=float, default=100e-12)
    args = parser.parse_args()

    for sign in (1, -1):
        stretch = sign * args.stretch
        label = "plus" if sign > 0 else "minus"

        # pick the code as the tester does
        out = f"build/qphase_imagetrim_{label}"
        sim("imagetrim", out, {"q_stretch": stretch}, samples=2)
        logs = glob.glob(os.path.join(out, "spec", "imagetrim", "*sample_1", "command.log"))
        if len(logs) != 1:
            sys.exit(f"qphase: no log of the first sample under {out}")
        held = records.read_figures(logs[0])
        code = int(held["code"])

        # run the sampler before and after trim
        running = {}
        for name, code_used in (("code8", 8), ("trimmed", code)):
            settings = {"q_stretch": stretch, **bits(code_used)}
            outs = {tone: f"build/qphase_{label}_{name}_{tone}" for tone in ("wanted", "image")}
            wanted = sim("sampler", outs["wanted"], {**settings, "tone_hz": WANTED_HZ})
            sim("sampler", outs["image"], {**settings, "tone_hz": IMAGE_HZ})
            running[name] = samplerbench.running_image_rejection_db(record(outs["wanted"]), record(outs["image"]))
            print(f"qphase: stretch {stretch * 1e12:+.0f} ps, {name} (code {code_used}): "
                  f"running image rejection {running[name]:.2f} dB, mirror {wanted['sideband_db']:.2f} dB",
                  flush=True)
        print(f"qphase: stretch {stretch * 1e12:+.0f} ps: held {held['irr_pretrim_db']:.2f} dB at code 8, "
              f"{held['irr_db']:.2f} dB at code {code}; running {running['code8']:.2f} dB at code 8, "
              f"{running['trimmed']:.2f} dB at code {code}; gain {running['trimmed'] - running['code8']:.2f} dB",
              flush=True)
        if not math.isfinite(running["trimmed"]):
            sys.exit("qphase: no running figure")


if __name__ == "__main__":
    main()
