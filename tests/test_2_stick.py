"""Level 2: the stick parser and converter: good input parses; each malformed line is named."""
from pathlib import Path

import pytest

from alkeep import layout, stick
from alkeep.errors import SourceError

CASES = Path(__file__).parent / "cases" / "stick"
GOOD = (CASES / "good.stick").read_text()


def test_good_stick_parses_and_draws():
    s = stick.parse(CASES / "good.stick")
    assert s.name == "good" and s.width == 3
    geo = layout.geometry(s, ["A"], {"A": "input"})
    layers = {r.layer for r in geo.rects}
    assert {"ndiff", "poly", "poly_contact", "ndiff_contact", "li", "met1", "met2", "nwell", "pwell"} <= layers
    assert [l.name for l in geo.labels] == ["A", "VPWR", "VGND", "KAPWR", "VBN", "VPB", "VNB"]
    tcl = layout.magic_tcl(geo)
    assert "paint ndiffc" in tcl and "port make 1" in tcl


@pytest.mark.parametrize("line, lineno, message", [
    ("frob 1 2", 10, "unknown keyword 'frob'"),
    ("diff q 2:4 1:3", 10, "diff kind 'q'"),
    ("diff n 2:x 1:3", 10, "column 'x' is not an integer"),
    ("diff n 4:2 1:3", 10, "runs backwards"),
    ("poly 3,1 4,2", 10, "diagonal"),
    ("li 3,1.25 3,2", 10, "off the half-track grid"),
    ("li 3,1 3,14", 10, "outside the row"),
    ("li 9,1 9,2", 10, "outside the cell"),
    ("dcon 2 1:2.5", 10, "whole tracks"),
    ("pin A", 10, "pin takes"),
    ("width", 10, "'width' takes 1 value"),
])
def test_malformed_line_is_named(tmp_path, line, lineno, message):
    path = tmp_path / "bad.stick"
    path.write_text(GOOD + line + "\n")
    with pytest.raises(SourceError) as exc:
        stick.parse(path)
    assert exc.value.line == lineno and message in exc.value.message
    assert str(path) in str(exc.value)


@pytest.mark.parametrize("line, message", [
    ("dcon 6 1:2", "does not lie on a diff strip"),
    ("diff n 2:4 5:6", "below difftap.2"),
    ("poly 0,1 0,4", "edge_keepout.poly"),
    ("pin B 3,5", "not a port"),
])
def test_converter_errors_name_the_line(tmp_path, line, message):
    path = tmp_path / "bad.stick"
    path.write_text(GOOD + line + "\n")
    s = stick.parse(path)
    with pytest.raises(SourceError) as exc:
        layout.geometry(s, ["A"])
    assert message in exc.value.message and exc.value.line == 10


def test_pin_off_paint_and_missing_pin(tmp_path):
    path = tmp_path / "bad.stick"
    path.write_text(GOOD.replace("pin A 3,5", "pin A 5,7"))
    with pytest.raises(SourceError, match="not on li paint"):
        layout.geometry(stick.parse(path), ["A"])
    path.write_text(GOOD.replace("pin A 3,5", ""))
    with pytest.raises(SourceError, match="port 'A' has no pin"):
        layout.geometry(stick.parse(path), ["A"])


def test_missing_header(tmp_path):
    path = tmp_path / "bad.stick"
    path.write_text("width 2\n")
    with pytest.raises(SourceError, match="missing 'cell NAME'"):
        stick.parse(path)


def test_bad_stick_leaves_no_output(tmp_path):
    path = tmp_path / "good.stick"
    path.write_text(GOOD + "dcon 6 1:2\n")
    out = tmp_path / "out"
    with pytest.raises(SourceError):
        layout.write_cell(stick.parse(path), ["A"], {}, out)
    assert not list(out.glob("*.mag")) and not list(out.glob("*.gds"))


ISLANDS = """cell isl
width 14
rowwell none
island 6:10 2:6 Y
"""


def test_island_keepouts(tmp_path):
    path = tmp_path / "isl.stick"
    path.write_text(ISLANDS)
    geo = layout.geometry(stick.parse(path), [])
    assert "VPB" not in [l.name for l in geo.labels]            # no row well, no VPB net
    assert not [x for x in geo.rects if x.layer == "nwell" and not x.line]
    for extra, message in [("island 11:14 2:6 Y_N", "closer than 1.27"),       # islands too close
                           ("island 18:23 2:6 Y_N", "left/right edge"),         # too near the right edge
                           ("island 16:21 2:8.5 Y_N", "mirrored row above"),    # too high
                           ("island 16:21 1:6 Y_N", "mirrored row below")]:     # too low
        path.write_text(ISLANDS + extra + "\n")
        with pytest.raises(SourceError, match=message) as exc:
            layout.geometry(stick.parse(path), [])
        assert exc.value.line == 5
    path.write_text(ISLANDS + "island 16:21 2:6 Y_N\n")           # 1.38 um apart: legal
    layout.geometry(stick.parse(path), [])
    # an island labelled with a port's name would be joined to it by name in extraction
    with pytest.raises(SourceError, match="port name") as exc:
        layout.geometry(stick.parse(path), ["Y"])
    assert exc.value.line == 4


def test_rowwell_top_strip(tmp_path):
    """`rowwell top`: a strip of nwell.1 under VPWR keeps the row's n-well whole (VPB port);
    islands stay nwell.2a below it."""
    path = tmp_path / "isl.stick"
    path.write_text(ISLANDS.replace("rowwell none", "rowwell top").replace("2:6 Y", "2:5.5 Y"))
    geo = layout.geometry(stick.parse(path), [])
    vpb = [l for l in geo.labels if l.name == "VPB"]
    assert vpb and round(vpb[0].rect.y2 - vpb[0].rect.y1, 3) == 0.84
    path.write_text(ISLANDS.replace("rowwell none", "rowwell top"))      # top 2.04 > 4.08 - 0.84 - 1.27
    with pytest.raises(SourceError, match="row-well strip"):
        layout.geometry(stick.parse(path), [])


def test_row_well_piece(tmp_path):
    """`well C1:C2`: a piece of the row n-well from the top edge down to the n-taps under it less
    difftap.10 (room for an in-cell n-tap under a `rowwell top` strip); it must hold an n-tap, have
    a row well to join, be nwell.1 wide and keep nwell.2a (max(dx, dy)) from the islands; it is not
    an island (no label, no island keep-outs)."""
    path = tmp_path / "isl.stick"
    base = ISLANDS.replace("rowwell none", "rowwell top").replace("2:6 Y", "2:5.5 Y")
    path.write_text(base + "diff ntap 17:19 10:11\nwell 15:21\n")     # 1.35 um above the island: legal
    geo = layout.geometry(stick.parse(path), [])
    assert [l.name for l in getattr(geo, "island_labels", [])] == ["Y"]
    piece = [x for x in geo.rects if x.layer == "nwell" and x.line == 6]
    assert len(piece) == 1 and round(piece[0].y1, 3) == round(0.34 * 10 - 0.18, 3) and piece[0].y2 == 4.08
    for extra, message in [("diff ntap 17:19 8:9\nwell 13:19", "closer than 1.27"),   # reaches down beside the island
                           ("diff ntap 17:19 10:11\nwell 17:19", "narrower than nwell.1"),
                           ("diff ntap 17:19 10:11\nwell 23:27", "holds no n-tap")]:
        path.write_text(base + extra + "\n")
        with pytest.raises(SourceError, match=message) as exc:
            layout.geometry(stick.parse(path), [])
        assert exc.value.line == 6
    path.write_text(ISLANDS + "diff ntap 17:19 10:11\nwell 15:21\n")   # rowwell none: nothing to join
    with pytest.raises(SourceError, match="needs a row well"):
        layout.geometry(stick.parse(path), [])


def test_guards_select_variant_lines(tmp_path):
    path = tmp_path / "g.stick"
    path.write_text(GOOD + "?load=dt li 5,1 5,2\n?load=cm,xx li 5,3 5,4\n")
    dt = stick.parse(path, {"load": "dt"})
    cm = stick.parse(path, {"load": "cm"})
    assert [i.points for i in dt.of("li")] == [[(5, 1.0), (5, 2.0)]]
    assert [i.points for i in cm.of("li")] == [[(5, 3.0), (5, 4.0)]]
    with pytest.raises(SourceError, match="guard names parameter 'load'") as exc:
        stick.parse(path, {})
    assert exc.value.line == 10
    path.write_text(GOOD + "?load li 5,1 5,2\n")
    with pytest.raises(SourceError, match="is not \\?KEY=VALUE"):
        stick.parse(path, {"load": "dt"})


def test_island_fit_and_full_piece(tmp_path):
    """`island C1:C2 fit NET`: the island spans its diffusions (pdiff, n-tap) grown by their nwell
    enclosure (difftap.8, difftap.10), and is held to the same limits (too tall under a `rowwell
    top` strip is refused); other diffusion inside is an error. `well C1:C2 full`: a piece of the
    row well down to the n/p split (1.87) without an n-tap, still kept nwell.2a from islands.
    Quarter-track diffusion edges give W 0.425; an edge off that grid is named."""
    path = tmp_path / "fit.stick"
    base = "cell fit\nwidth 14\nrowwell top\n"
    path.write_text(base + "island 6:16 fit kw\ndiff p 8:10 3:4.25\ndiff ntap 13:13 2.5:4.5\nwell 22:28 full\n")
    geo = layout.geometry(stick.parse(path), [])
    isl = [x for x in geo.rects if x.layer == "nwell" and x.line == 4]
    assert len(isl) == 1 and (round(isl[0].y1, 3), round(isl[0].y2, 3)) == (round(0.85 - 0.18, 3), round(1.53 + 0.18, 3))   # the n-tap sets both
    pdiff = [x for x in geo.rects if x.layer == "pdiff"]
    assert round(pdiff[0].y2 - pdiff[0].y1, 3) == 0.425
    piece = [x for x in geo.rects if x.layer == "nwell" and x.line == 7]
    assert len(piece) == 1 and round(piece[0].y1, 3) == 1.87 and piece[0].y2 == 4.08
    for body, message, line in [
            ("island 6:16 fit kw\ndiff p 8:10 3:6\n", "row-well strip", 4),            # pdiff too tall
            ("island 6:16 fit kw\ndiff n 8:10 3:4.5\n", "needs pdiff or n-tap inside", 4),
            ("island 6:16 fit kw\ndiff p 8:10 3:4.5\nwell 19:25 full\n", "closer than 1.27", 6),
            ("island 6:16 fit kw\ndiff p 8:10 3:4.5\nwell 20:28 maybe\n", "well takes", 6)]:
        path.write_text(base + body)
        with pytest.raises(SourceError, match=message) as exc:
            layout.geometry(stick.parse(path), [])
        assert exc.value.line == line
    path.write_text(base + "diff n 2:4 1:2.1\n")
    with pytest.raises(SourceError, match="off the quarter-track grid"):
        stick.parse(path)
