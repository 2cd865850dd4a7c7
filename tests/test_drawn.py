"""No bench deck reaches inside a drawn cell"""

import os

from putsinc import drawn

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_drawn_cells_listed():
    cells = drawn.drawn_cells()
    print(f"drawn cells: {sorted(cells)}")
    assert {"core", "opamp", "gm"} <= cells


def test_planted_deck_is_caught():
    inner = drawn.inner_subckts({"gm"})
    with open(os.path.join(CASES, "deck_inner_subckt.sp")) as handle:
        found = drawn.inner_instances(handle.read(), inner)
    print(found)
    assert [(name, subckt) for _, name, subckt, _ in found] == [("xbias", "gm_bias"), ("xsidep", "gm_side")]


def test_no_deck_instantiates_inside_a_drawn_cell():
    cells = drawn.drawn_cells()
    inner = drawn.inner_subckts(cells)
    print(f"subcircuits inside drawn cells: {sorted(inner)}")
    files = drawn.deck_files()
    assert files, "no bench decks found"
    found = []
    for path in files:
        with open(path) as handle:
            found += [(os.path.relpath(path, drawn.ROOT), *hit) for hit in drawn.inner_instances(handle.read(), inner)]
    print(f"read {len(files)} deck files")
    assert not found, f"decks that instantiate inside a drawn cell: {found}"
