"""Level 0: the command line: clear errors for unknown cells, a missing PDK, bad definitions."""
import subprocess
import sys

import pytest

from alkeep import cells, cli, pdk
from alkeep.errors import AlkeepError, SourceError


def test_unknown_cell_is_named(capsys):
    assert cli.main(["cells", "check", "nosuchcell"]) == 2
    err = capsys.readouterr().err
    assert "unknown cell 'nosuchcell'" in err and "inv" in err


def test_missing_pdk(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AlkeepError, match="PDK not found"):
        pdk.pdk_root()
    assert cli.main(["cells", "check", "inv"]) == 2
    assert "PDK not found" in capsys.readouterr().err


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(AlkeepError, match="required tool 'magic'"):
        pdk.tool("magic")


def test_bad_cell_yaml_names_file_and_line(tmp_path, monkeypatch):
    folder = tmp_path / "cells" / "broken"
    folder.mkdir(parents=True)
    (folder / "cell.yaml").write_text("kind: logic\ninputs: [A]\nbogus: 1\n")
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    with pytest.raises(SourceError) as exc:
        cells.find("broken")
    assert exc.value.line == 3 and "unknown key 'bogus'" in exc.value.message


def test_console_script_lists_cells():
    out = subprocess.run([sys.executable, "-m", "alkeep.cli", "cells", "list"], capture_output=True, text=True)
    assert out.returncode == 0 and "inv" in out.stdout.split()


@pytest.mark.parametrize("argv,words", [
    (["sim", "--cells", "inv"], "inv is a logic cell, not an SCL cell"),
    (["sim", "--cells", "scl_buf_cm_t1", "--iss", "ten"], "cannot read current 'ten'"),
    (["sim", "--corners", ","], "empty list"),
    (["tile", "tests/cases/tile/nosuch.yaml"], "nosuch.yaml:1: design file not found"),
    (["tile", "tests/cases/tile/bad_pin.yaml"], "bad_pin.yaml:5:"),
    (["sleep-leak", "nosuch"], "no design 'nosuch'"),
])
def test_commands_name_bad_input(argv, words, capsys):
    assert cli.main(argv) == 2
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("clamp,words", [
    (None, "needs `clamp:"),
    ("{enable: B, active: 1, vpwr: [0]}", "enable 'B' is not an input"),
    ("{enable: ISO, active: 2, vpwr: [0]}", "active must be 0 or 1"),
    ("{enable: ISO, active: 1, vpwr: []}", "vpwr must be a list"),
    ("{enable: ISO, active: 1, vpwr: [0], hold_ohm: -1}", "hold_ohm must be a positive"),
    ("{enable: ISO, active: 1, vpwr: [0], bogus: 1}", "unknown key(s) bogus"),
])
def test_bad_isolation_clamp_names_file_and_line(tmp_path, monkeypatch, clamp, words):
    """An isolation cell's cell.yaml `clamp` (its enable, clamping level, VPWR levels) is checked."""
    folder = tmp_path / "cells" / "clampy"
    folder.mkdir(parents=True)
    text = "kind: isolation\ninputs: [A, ISO]\noutputs: [X]\nfunction: {X: \"A & !ISO\"}\n"
    (folder / "cell.yaml").write_text(text + (f"clamp: {clamp}\n" if clamp else ""))
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    with pytest.raises(SourceError) as exc:
        cells.find("clampy")
    assert words in exc.value.message and exc.value.line == (5 if clamp else 1), exc.value


@pytest.mark.parametrize("body,line,words", [
    ("outputs: [Q]\n", 3, "no `function` entry or `model` for output(s) Q"),
    ("outputs: [Q, QN]\nfunction: {Q: \"A\"}\n", 3, "output(s) QN"),
    ("outputs: [Q]\nmodel: |\n  reg q;\n  always @(posedge A) q <= A;\n", 4, "the `model` does not drive output(s) Q"),
    ("outputs: [Q]\nfunction: {Q: \"A\"}\nmodel: |\n  assign Q = A;\n", 5, "not both"),
])
def test_undefined_output_refused(tmp_path, monkeypatch, body, line, words):
    """A cell whose Verilog view would leave an output undriven (rdff's Q was z: its cell.yaml
    had neither `function` nor `model`) is refused, with file and line."""
    folder = tmp_path / "cells" / "noout"
    folder.mkdir(parents=True)
    (folder / "cell.yaml").write_text("kind: logic\ninputs: [A]\n" + body)
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    with pytest.raises(SourceError) as exc:
        cells.find("noout")
    assert words in exc.value.message and exc.value.line == line, exc.value


def test_every_output_of_the_library_is_driven(built_cells):
    """Each cell's outputs come from its `function` or are driven by its `model`; the cells with
    no output (headers, scl_bias, tap, fill, decap) are the port-only modules of views/alkeep.v."""
    for cell in built_cells:
        for out in cell.outputs:
            assert out in cell.function or cells.model_drives(cell.model, out), (cell.name, out)
    assert sorted({c.base for c in built_cells if not c.outputs}) == ["decap", "fill", "header", "scl_bias", "tap"]
