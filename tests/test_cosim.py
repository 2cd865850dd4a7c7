"""Phase generator through d_cosim from run folders with capitals"""

import os
import shutil
import subprocess

import numpy as np
import pytest

from putsinc import imagetrim, records

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ("rtl/phasegen.sv", "benches/phasegen_cosim.sv")
PHASES = ("ph0", "ph1", "ph2", "ph3")
START = 1e-9
TAP = 5e-9
STOP = 300e-9

@pytest.fixture
def folder(tmp_path, monkeypatch):
    """Run folder in a copy of the project whose path has capitals, as a clone under such a folder"""
    project = tmp_path / "CapsFolder" / "Project"
    (project / "benches").mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "benches", "phasegen.inc"), project / "benches")
    monkeypatch.setattr(imagetrim, "ROOT", str(project))

    # compile an own image, because make test can run before make cosim
    image = project / imagetrim.IMAGE
    image.parent.mkdir(parents=True)
    command = ["iverilog", "-g2012", "-s", "phasegen_cosim", "-o", str(image)]
    command += [os.path.join(ROOT, name) for name in SOURCES]
    subprocess.run(command, check=True)

    run = project / "build" / "Run"
    run.mkdir()
    imagetrim.link_image(str(run))
    return str(run)


def phase_deck():
    saved = " ".join(f"v({name}_src)" for name in PHASES)
    return f"""* phase generator alone
.param vdd=1.2
.param start={START:g}
.param edge=50p
.param q_stretch=0
Vrot_en rot_en 0 {{vdd}}
{imagetrim.bench_file("phasegen.inc")}
.control
tran 10p {STOP:g}
linearize {saved}
wrdata phases.dat {saved}
.endc
.end
"""


def test_phase_generator_runs_from_a_folder_with_capitals(folder):
    print(f"phase generator for {STOP * 1e9:.0f} ns in {folder}")
    deck = os.path.join(folder, "phases.sp")
    with open(deck, "w") as handle:
        handle.write(phase_deck())
    imagetrim.run_ngspice(deck, folder, "phases")

    # sample the ring in the middle of every tap after reset
    columns = records.read_columns(os.path.join(folder, "phases.dat"), PHASES)
    middles = START + TAP * (np.arange(1, int((STOP - START) / TAP)) + 0.5)
    levels = np.array([np.interp(middles, columns["time"], columns[name]) > 0.6 for name in PHASES])
    rises = [int(np.count_nonzero(~row[:-1] & row[1:])) for row in levels]
    print(f"{middles.size} taps, rising edges of ph0 to ph3: {rises}")
    assert np.all(levels.sum(axis=0) == 1)
    assert np.all(np.argmax(levels[:, 1:], axis=0) == (np.argmax(levels[:, :-1], axis=0) + 1) % 4)
    assert min(rises) >= 10


def test_load_failure_stops_ngspice(folder):
    print("deck naming an absent image, run without the check beforehand")
    deck = os.path.join(folder, "absent.sp")
    with open(deck, "w") as handle:
        handle.write(phase_deck().replace('"./phasegen.vvp"', '"./absent.vvp"'))
    with pytest.raises(RuntimeError, match="Unable to open input file"):
        imagetrim.watch_ngspice(deck, folder, "absent")


@pytest.mark.parametrize("image, words", [("./absent.vvp", "missing"), ("./PhaseGen.vvp", "capitals")])
def test_image_is_checked_before_ngspice_starts(folder, image, words):
    deck = os.path.join(folder, "checked.sp")
    with open(deck, "w") as handle:
        handle.write(phase_deck().replace('"./phasegen.vvp"', f'"{image}"'))
    with pytest.raises(RuntimeError, match=words):
        imagetrim.run_ngspice(deck, folder, "checked")
    assert not os.path.exists(os.path.join(folder, "checked.log"))
