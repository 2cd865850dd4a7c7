"""Tests of the finger merge"""

import os

import pytest

from putsinc import fingers

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5:6] and fields[5].startswith("sg13"):
            found[fields[0]] = (fields[1:5], dict(f.split("=", 1) for f in fields[6:]))
    return found


def test_parallel_fingers_become_one_device():
    with open(CASE) as handle:
        merged, count, total = fingers.merge(handle.read())
    found = devices(merged)
    assert (count, total) == (2, 4)
    nodes, params = found["X0"]
    assert nodes == ["a", "g", "m", "vss"]
    assert params["ng"] == "3"
    assert fingers.value(params["w"]) == pytest.approx(0.45e-6)
    # the mirrored finger adds its source area to the drain side
    assert fingers.value(params["ad"]) == pytest.approx(0.2e-12)
    assert fingers.value(params["as"]) == pytest.approx(0.2e-12)
    assert params["l"] == "0.25u"


def test_other_lines_are_kept():
    with open(CASE) as handle:
        merged, _, _ = fingers.merge(handle.read())
    assert "X4 a b cap_cmim w=23.09u l=23.09u" in merged
    assert "Cw0 a b 1.5e-15" in merged
    assert merged.rstrip().endswith(".ends pair")
    assert devices(merged)["X3"][1]["ng"] == "1"


def test_different_lengths_stay_apart():
    text = ".subckt t a b g vss\n" \
        "X0 a g b vss sg13_lv_nmos w=0.15u l=0.25u\n" \
        "X1 a g b vss sg13_lv_nmos w=0.15u l=2u\n.ends t\n"
    merged, count, _ = fingers.merge(text)
    assert count == 2


def test_existing_fingers_are_refused():
    text = ".subckt t a b g vss\nX0 a g b vss sg13_lv_nmos w=0.3u l=0.25u ng=2\n.ends t\n"
    with pytest.raises(SystemExit):
        fingers.merge(text)


def test_devices_take_their_schematic_names():
    schematic = ".subckt pair a b g m vss\n" \
        "XMA a g m vss sg13_lv_nmos w=0.45u l=0.25u ng=3 m=1 ; three fingers\n" \
        "XMB m vss b vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1\n.ends pair\n"
    with open(CASE) as handle:
        merged, count, _ = fingers.merge(handle.read())
    named, renamed = fingers.rename(merged, schematic)
    found = devices(named)
    assert renamed == 2
    assert found["XMA"][0] == ["a", "g", "m", "vss"]
    assert "XMB" in found


def test_ambiguous_devices_keep_their_extracted_names():
    schematic = ".subckt pair a b g m vss\n" \
        "XMA a g m vss sg13_lv_nmos w=0.45u l=0.25u ng=3 m=1\n" \
        "XMC m g a vss sg13_lv_nmos w=0.45u l=0.25u ng=3 m=1\n.ends pair\n"
    with open(CASE) as handle:
        merged, _, _ = fingers.merge(handle.read())
    named, renamed = fingers.rename(merged, schematic)
    assert renamed == 0
    assert "X0" in devices(named)
