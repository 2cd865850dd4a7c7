"""Datasheet plots from a signoff values.csv"""

import os
import subprocess
import sys

import pytest

from putsinc import plots, reference
from putsinc.reference import Sampler

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VALUES = os.path.join(ROOT, "tests", "cases", "signoff_values.csv")
CORE = os.path.join(ROOT, "spice", "core.spice")
PLOTS = ("fir_response.png", "iir_response.png", "image_rejection.png")


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def run_plots(values, out):
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"))
    return subprocess.run([sys.executable, "-m", "putsinc.plots", str(values), str(out), CORE],
                          capture_output=True, text=True, env=environment)


def without_row(tmp_path, row):
    with open(VALUES, newline="") as handle:
        lines = handle.read().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(row + ",")]
    assert len(kept) < len(lines)
    path = tmp_path / "values.csv"
    path.write_text("".join(kept), newline="")
    return path


def test_values_split_over_two_files(tmp_path):
    print("plots test: the image rows in a second values file, as a bench run again")
    with open(VALUES, newline="") as handle:
        lines = handle.read().splitlines(keepends=True)
    image = [line for line in lines if line.startswith("image_rejection")]
    first, second = tmp_path / "run.csv", tmp_path / "again.csv"
    first.write_text("".join(line for line in lines if line not in image), newline="")
    second.write_text(lines[0] + "".join(image), newline="")
    result = run_plots(f"{first},{second}", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "image_rejection.png").is_file()
    assert run_plots(first, tmp_path / "alone").returncode != 0


def test_synthetic_values_make_all_plots(tmp_path):
    plots.main([VALUES, str(tmp_path), CORE])
    for name in PLOTS:
        path = tmp_path / name
        width, height = png_size(path)
        print(f"plots test: {name} is {width} x {height} px, {path.stat().st_size // 1024} kB")
        assert (width, height) == (600, 320)
        assert path.stat().st_size < 100_000


@pytest.mark.parametrize("row", ["alias_suppression", "pole_bandwidth", "image_rejection_pretrim"])
def test_missing_row_fails(tmp_path, row):
    result = run_plots(without_row(tmp_path, row), tmp_path / "out")
    print(f"plots test: without {row}, exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert f"no row {row}" in result.stderr
    assert not (tmp_path / "out").exists()


def test_unparsed_value_fails(tmp_path):
    with open(VALUES, newline="") as handle:
        text = handle.read()
    broken = tmp_path / "values.csv"
    broken.write_text(text.replace("pole_centre,slow,86.4021", "pole_centre,slow,fail"), newline="")
    with pytest.raises(SystemExit, match="does not parse"):
        plots.main([str(broken), str(tmp_path / "out"), CORE])


def test_missing_corner_fails(tmp_path):
    with open(VALUES, newline="") as handle:
        text = handle.read()
    broken = tmp_path / "values.csv"
    broken.write_text(text.replace("alias_suppression,fast,38.5163,dB,schematic\r\n", ""), newline="")
    with pytest.raises(SystemExit, match="lacks the corner"):
        plots.main([str(broken), str(tmp_path / "out"), CORE])


@pytest.mark.parametrize("centre_hz, bandwidth_hz", [(87.5e3, 160.6e3), (-40e3, 20e3), (300e3, 1.2e6)])
def test_rebuilt_pole_keeps_centre_and_bandwidth(centre_hz, bandwidth_hz):
    window = Sampler().window_seconds
    pole = plots.pole_from_centre_and_bandwidth(centre_hz, bandwidth_hz, window)
    centre, bandwidth = reference.pole_centre_and_bandwidth(pole, window)
    print(f"plots test: {centre_hz:.0f} / {bandwidth_hz:.0f} Hz gives pole {pole:.6f}, "
          f"back {centre:.1f} / {bandwidth:.1f} Hz")
    assert abs(pole) < 1
    assert centre == pytest.approx(centre_hz, rel=1e-9)
    assert bandwidth == pytest.approx(bandwidth_hz, rel=1e-9)


def test_netlist_pole_rebuilds_itself():
    sampler = plots.sampler_from_netlist(CORE)
    centre, bandwidth = reference.pole_centre_and_bandwidth(sampler.pole, sampler.window_seconds)
    pole = plots.pole_from_centre_and_bandwidth(centre, bandwidth, sampler.window_seconds)
    print(f"plots test: netlist pole {sampler.pole:.6f}, rebuilt {pole:.6f}")
    assert abs(pole - sampler.pole) < 1e-12


def test_source_names_extracted_core(tmp_path):
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir()
    values.write_bytes(open(VALUES, "rb").read())
    figures = plots.read_row(str(values), "alias_suppression")
    bare = plots.transistor_source(str(values), figures)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "core.spice").write_text("* core, extracted by the project\n")
    extracted = plots.transistor_source(str(values), figures)
    (tmp_path / "netlists" / "opamp.spice").write_text("* opamp, extracted by the project\n")
    both = plots.transistor_source(str(values), figures)
    print(f"plots test: without the run's netlists '{bare}', with them '{extracted}', '{both}'")
    assert bare == "transistors, blocks without layout from schematics"
    assert extracted == "transistors, extracted core, other blocks schematic"
    assert both == "transistors, extracted core and opamp, other blocks schematic"
