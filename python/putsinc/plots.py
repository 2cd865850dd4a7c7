"""Image rejection over corners and seeds"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow", "fast"]


def read_rows(path, row):
    """(corner, sample, value, netlist) of one row of a values.csv from signoff."""
    found = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            corner, _, sample = record["where"].partition(" sample ")
            if corner not in CORNERS or not sample:
                raise SystemExit(f"plots: unexpected place '{record['where']}' in {path}")
            found.append((corner, int(sample), float(record["value"]), record["netlist"]))
    if not found:
        raise SystemExit(f"plots: no row {row} in {path}")
    return found


def main(argv):
    values, out, netlist = argv
    after = read_rows(values, "image_rejection")
    before = read_rows(values, "image_rejection_pretrim")
    print(f"plots: {len(after)} trimmed and {len(before)} untrimmed figures from {values}")

    # draw one group of seeds a corner
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for records, marker, name in ((before, "o", "code 8"), (after, "s", "after trim")):
        xs = [CORNERS.index(c) + (s - 2) * 0.12 + (0.04 if marker == "s" else -0.04) for c, s, _, _ in records]
        axes.scatter(xs, [v for _, _, v, _ in records], marker=marker, label=name)
    axes.axhline(35, color="red", linewidth=1, label="limit 35 dB")
    axes.axhline(45, color="orange", linewidth=1, linestyle="--", label="stretch 45 dB")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("image rejection (dB)")
    axes.set_title(f"imagetrim, three seeds a corner ({netlist})", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
