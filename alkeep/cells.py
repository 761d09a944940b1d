"""The cell registry: one folder per cell under cells/, each with cell.yaml, <name>.stick, schematic.py."""
import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import REPO, BUILD
from .devices import SUPPLIES
from .errors import AlkeepError, SourceError

CELLS_DIR = REPO / "cells"
KINDS = ("logic", "tie", "tap", "fill", "decap", "switch", "isolation", "scl", "bias", "converter", "retention")


@dataclass
class Cell:
    name: str
    folder: Path
    kind: str
    inputs: list
    outputs: list
    function: dict = field(default_factory=dict)   # output -> Verilog expression
    description: str = ""
    params: dict = field(default_factory=dict)     # variant parameters (width: sites; others go to schematic())
    joins: list = field(default_factory=list)      # ports one net ties together (a tap: in cell.yaml, or a variant's `joins`)
    spec: dict = field(default_factory=dict)       # stated limits the cell's DC/transient test enforces
    model: str = ""                                # Verilog statements of a sequential model (else `function`)

    @property
    def pending(self) -> bool:
        """Schematic only: cell.yaml says `layout: pending`, for the folder or this variant."""
        return (_read(self.folder / "cell.yaml").get("layout") == "pending"
                or self.params.get("layout") == "pending")

    @property
    def base(self):
        return self.folder.name

    @property
    def ports(self):
        return self.inputs + self.outputs

    @property
    def all_ports(self):
        return self.ports + self.supplies

    @property
    def supplies(self) -> list:
        """The contract's supplies; a cell without a row well (stick `rowwell none`) has no VPB."""
        if self.stick.is_file() and self.stick_source().rowwell == "none":
            return [s for s in SUPPLIES if s != "VPB"]
        return list(SUPPLIES)

    @property
    def stick(self) -> Path:
        return self.folder / f"{self.base}.stick"

    @property
    def build(self) -> Path:
        return BUILD / "cells" / self.name

    def out(self, suffix) -> Path:
        return self.build / f"{self.name}{suffix}"

    def directions(self):
        return {**{p: "input" for p in self.inputs}, **{p: "output" for p in self.outputs}}

    def schematic(self):
        """The cell's Hdl21 module (its LVS reference)."""
        path = self.folder / "schematic.py"
        spec = importlib.util.spec_from_file_location(f"alkeep_cell_{self.name}", path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        if not hasattr(mod, "schematic"):
            raise AlkeepError(f"{path}: defines no schematic() function")
        kwargs = {k: v for k, v in self.params.items() if k not in ("width", "layout")}
        module = mod.schematic(**kwargs)
        module.name = self.name
        return module

    def stick_source(self):
        """The parsed stick file, renamed and resized for this variant."""
        from dataclasses import replace
        from . import stick
        parsed = stick.parse(self.stick, {k: v for k, v in self.params.items() if k not in ("width", "layout")})
        if parsed.name != self.base:
            raise SourceError(self.stick, 1, f"stick file names cell '{parsed.name}', its folder is '{self.base}'")
        return replace(parsed, name=self.name, width=self.params.get("width", parsed.width))


def names(pending=False):
    """Every cell name: a folder, or each variant its cell.yaml lists. Cells whose layout is
    still pending (cell.yaml `layout: pending`, schematic only) are left out unless asked."""
    out = []
    for path in sorted(CELLS_DIR.glob("*/cell.yaml")):
        if _read(path).get("layout") == "pending" and not pending:
            continue
        variants = _read(path).get("variants")
        if variants:
            out += [v for v, params in variants.items()
                    if pending or (params or {}).get("layout") != "pending"]
        else:
            out.append(path.parent.name)
    return sorted(out)


def find(name) -> Cell:
    for path in sorted(CELLS_DIR.glob("*/cell.yaml")):
        variants = names_in(path)
        if name in variants:
            cell = _load(path)
            cell.name, cell.params = name, dict(cell.variants[name] or {})
            if "joins" in cell.params:   # a variant with an in-cell tap
                cell.joins = [list(j) for j in cell.params.pop("joins")]
            return cell
        if path.parent.name == name:
            if variants:
                raise AlkeepError(f"'{name}' has variants; name one of: {', '.join(variants)}")
            return _load(path)
    raise AlkeepError(f"unknown cell '{name}' (cells: {', '.join(names())})")


def names_in(path):
    return list(_read(path).get("variants") or {})


def all_cells():
    return [find(n) for n in names()]


def _read(path: Path) -> dict:
    try:
        data = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as exc:
        line = getattr(getattr(exc, "problem_mark", None), "line", -1) + 1
        raise SourceError(path, line, f"bad YAML: {getattr(exc, 'problem', exc)}") from None
    if not isinstance(data, dict):
        raise SourceError(path, 1, "expected a mapping of keys")
    return data


def _load(path: Path) -> Cell:
    data = _read(path)
    known = {"kind", "inputs", "outputs", "function", "description", "variants", "joins", "layout", "params", "spec", "model"}
    for key in data:
        if key not in known:
            raise SourceError(path, _line_of(path, key), f"unknown key '{key}' (known: {', '.join(sorted(known))})")
    kind = data.get("kind")
    if kind not in KINDS:
        raise SourceError(path, _line_of(path, "kind"), f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    cell = Cell(path.parent.name, path.parent, kind, list(data.get("inputs") or []),
                list(data.get("outputs") or []), dict(data.get("function") or {}), data.get("description", ""))
    cell.variants = dict(data.get("variants") or {})
    cell.joins = [list(j) for j in data.get("joins") or []]
    cell.spec = dict(data.get("spec") or {})
    cell.model = data.get("model") or ""
    for out in cell.function:
        if out not in cell.outputs:
            raise SourceError(path, _line_of(path, out), f"function given for '{out}', which is not an output")
    return cell


def _line_of(path, key):
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.lstrip().startswith(f"{key}:"):
            return n
    return 1
