"""The nets that the array joins across its columns reach both edges of the drawn column.

Sixteen columns abut side by side. A net that the array shares (the wordlines, STB and the rails) is
one net only if each column carries it from its left edge to its right edge on one track, so that
the next column's copy meets it. The column is drawn by layout/rw_column.py into a folder of the test.
"""

import runpy
from pathlib import Path

import pytest

import klayout.db as db  # the layout script needs it too; a missing module fails the test

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rw_column.py"
ROWS = 16


@pytest.fixture(scope="module")
def column(tmp_path_factory):
    """The column as drawn, with the script's own constants."""
    folder = tmp_path_factory.mktemp("layout")
    script = runpy.run_path(str(SCRIPT), run_name="drawn")
    script["main"].__globals__["GDS"] = str(folder / "rw_column.gds")
    script["main"]()
    return script["layout"], script


def metal(layout, name, script):
    number = script["LAYERS"][name]
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()


def labels(layout, name, script):
    number = script["LAYERS"][name + ".label"]
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(*number)).each():
        if shape.is_text():
            found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found


def spans_edges(region, point, left, right):
    """The track under point runs from the left edge to the right one, at one height at both."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    pieces = region.interacting(probe)
    if pieces.is_empty():
        return False, "no shape under the label"
    piece = db.Region(next(iter(pieces.each())))
    at_left = piece & db.Region(db.Box(left, point.y - 5000, left + 1, point.y + 5000))
    at_right = piece & db.Region(db.Box(right - 1, point.y - 5000, right, point.y + 5000))
    if at_left.is_empty() or at_right.is_empty():
        return False, f"the shape spans x {piece.bbox().left} to {piece.bbox().right}, not {left} to {right}"
    heights = {(box.bottom, box.top) for box in (at_left.bbox(), at_right.bbox())}
    if len(heights) != 1:
        return False, f"the track meets the edges at different heights {sorted(heights)}"
    return True, ""


def shared_nets():
    yield "STB"
    for row in range(ROWS):
        for name in ("WWL", "RWL", "RWLB"):
            yield f"{name}{row}"


@pytest.mark.parametrize("net", list(shared_nets()))
def test_shared_net_reaches_both_edges(column, net):
    layout, script = column
    for name in ("met1", "met2", "met3", "met4"):
        found = labels(layout, name, script)
        if net in found:
            ok, why = spans_edges(metal(layout, name, script), found[net], script["LEFT"], script["RIGHT"])
            assert ok, f"{net} on {name}: {why}"
            return
    pytest.fail(f"{net} has no label in the drawn column")


def test_rails_reach_both_edges(column):
    layout, script = column
    region = metal(layout, "met1", script)
    top = layout.top_cell().bbox()
    rails = [row * script["H"] for row in range(ROWS + 1)]
    rails += [-script["FOOT_READ_H"], -script["FOOT_READ_H"] - script["FOOT_LATCH_H"]]
    assert top.bottom <= rails[-1] < top.top
    for y in rails:
        ok, why = spans_edges(region, db.Point(0, y), script["LEFT"], script["RIGHT"])
        assert ok, f"the rail at y={y}: {why}"
