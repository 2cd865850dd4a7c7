"""Tests of the wiring capacitance sum"""

import os

import pytest

from putsinc import wiring

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def test_each_capacitor_counts_on_both_its_nets():
    with open(CASE) as handle:
        totals = wiring.net_capacitance(handle.read())
    assert totals["a"] == pytest.approx(1.5e-15)
    assert totals["b"] == pytest.approx(1.5e-15)
    assert "g" not in totals


def test_a_net_with_no_capacitor_fails(capsys):
    with pytest.raises(SystemExit):
        wiring.main([CASE, "a", "g"])
    assert "a_wiring_ff = 1.5" in capsys.readouterr().out
