#!/usr/bin/env python3
"""Logic bench and reset test in Icarus"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PHASEGEN = os.path.join(ROOT, "rtl", "phasegen.sv")
MODEL = os.path.join(ROOT, "model", "putsinc_model.sv")
MODEL_PARAMS = os.path.join(ROOT, "tests", "cases", "model_nominal.params")

# bench, its sources and the figure it prints
RUNS = (
    ("phasegen_tb", [os.path.join(ROOT, "tb", "phasegen_tb.sv"), PHASEGEN, MODEL], "failures",
     [f"+model_params={MODEL_PARAMS}"]),
    ("phasegen_reset_tb", [os.path.join(ROOT, "tb", "phasegen_reset_tb.sv"), PHASEGEN], "unknown_outputs", []),
)


class BenchError(Exception):
    pass


def compile_bench(name, sources, folder):
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} is missing")
    image = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", image, *sources]
    print(f"logic: compiling {name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog stopped on {name} with exit code {result.returncode}")
    return image


def run_bench(name, image, figure, plusargs, folder):
    """Run one bench, pass its progress through and return its figure"""
    print(f"logic: running {name}", flush=True)
    pattern = re.compile(rf"^{figure} = (-?\d+)\s*$")
    values = []
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["vvp", "-n", image, *plusargs], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = pattern.match(line)
            if match:
                values.append(int(match.group(1)))
            elif "=" in line and line.split("=")[0].strip() in ("failures", "unknown_outputs"):
                raise BenchError(f"{name} printed an unparsed figure line: {line.strip()}")
            else:
                sys.stdout.write(line)
                sys.stdout.flush()
        code = process.wait()
    if code != 0:
        raise BenchError(f"vvp stopped on {name} with exit code {code}")
    if len(values) != 1:
        raise BenchError(f"{name} printed {figure} {len(values)} times, once expected")
    return values[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "run")
    os.makedirs(folder, exist_ok=True)

    # collect every figure before printing any
    figures = {}
    try:
        for name, sources, figure, plusargs in RUNS:
            image = compile_bench(name, sources, folder)
            figures[figure] = run_bench(name, image, figure, plusargs, folder)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
