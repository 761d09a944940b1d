"""The cell registry: one folder per cell under cells/, each with cell.yaml, <name>.stick, schematic.py."""
import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import REPO, BUILD
from .devices import SUPPLIES
from .errors import AlkeepError, SourceError

CELLS_DIR = REPO / "cells"
WELLS = ("vpwr", "kapwr")   # the row n-well (VPB) a cell needs: the switched VPWR or the always-on KAPWR
# the well a kind sits in unless cell.yaml says `well`: headers (sources on KAPWR) and retention
# flops (shadow latch on KAPWR) are always-on by what they are
KIND_WELL = {"switch": "kapwr", "retention": "kapwr"}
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
    clamp: dict = field(default_factory=dict)      # isolation: cell.yaml `clamp` (see clamp_state)
    well: str = "vpwr"     # cell.yaml `well` (folder or variant): "kapwr" for a cell whose pfets take
                           # their source from KAPWR (or whose in-cell tap ties VPB to KAPWR): it sits
                           # in a KAPWR well; "vpwr" (default): a switched cell, may sit in a VPWR well.
                           # A tap's `well` is the net its n-tap ties VPB to.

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
        params = {k: v for k, v in self.params.items() if k not in ("width", "layout")}
        parsed = stick.parse(self.stick, {**params, "well": self.well})   # `?well=` guards (tap)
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
            if "well" in cell.params:
                cell.well = _well(cell.params.pop("well"), path, name)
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
    known = {"kind", "inputs", "outputs", "function", "description", "variants", "joins", "layout", "params", "spec", "model",
             "well", "clamp"}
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
    cell.clamp = _clamp(data.get("clamp"), cell, path) if kind == "isolation" or "clamp" in data else {}
    cell.well = _well(data.get("well", KIND_WELL.get(kind, "vpwr")), path, "well")
    for out in cell.function:
        if out not in cell.outputs:
            raise SourceError(path, _line_of(path, out), f"function given for '{out}', which is not an output")
    _check_behaviour(cell, path)
    return cell


def model_drives(model: str, out: str) -> bool:
    """Whether Verilog statements `model` assign `out` (`assign OUT =`, `OUT =`, `OUT <=`)."""
    return re.search(rf"(?<![\w$.]){re.escape(out)}\s*(?:<=|=(?!=))", model) is not None


def _check_behaviour(cell, path):
    """Every output is defined, by `function` or by a `model` that drives it: the Verilog view
    (views/alkeep.v) is the reference the sign-off compares the extracted cell with, and a module
    that only declares an output leaves it z (rdff did, and nothing compared it). Cells without
    outputs (headers, scl_bias, tap, fill, decap) are port-only modules."""
    if cell.function and cell.model:
        raise SourceError(path, _line_of(path, "model"), "give `function` or `model`, not both "
                          "(the Verilog view uses the model and would ignore the function)")
    missing = [o for o in cell.outputs
               if not (model_drives(cell.model, o) if cell.model else o in cell.function)]
    if missing:
        where = "the `model` does not drive" if cell.model else "no `function` entry or `model` for"
        raise SourceError(path, _line_of(path, "model" if cell.model else "outputs"),
                          f"{where} output(s) {', '.join(missing)}: its Verilog view would leave them undriven")


CLAMP_KEYS = ("enable", "active", "vpwr", "hold_ohm")


def _clamp(value, cell, path) -> dict:
    """An isolation cell's clamped state (cell.yaml `clamp`): `enable` the enable input, `active`
    its level (0/1) that clamps; `vpwr` the VPWR levels (fractions of VDD: 0 collapsed, asleep; 1
    up) at which the sign-off clamp test must hold the output, the data inputs floating; optional
    `hold_ohm`: the output must hold against this resistance to the opposite rail."""
    line = _line_of(path, "clamp")
    if cell.kind != "isolation":
        raise SourceError(path, line, f"`clamp` is for isolation cells, not kind {cell.kind}")
    if not isinstance(value, dict):
        raise SourceError(path, line, "an isolation cell needs `clamp: {enable: PIN, active: 0|1, vpwr: [levels]}`")
    unknown = [k for k in value if k not in CLAMP_KEYS]
    if unknown:
        raise SourceError(path, line, f"clamp: unknown key(s) {', '.join(unknown)} (known: {', '.join(CLAMP_KEYS)})")
    if value.get("enable") not in cell.inputs:
        raise SourceError(path, line, f"clamp: enable {value.get('enable')!r} is not an input ({', '.join(cell.inputs)})")
    if value.get("active") not in (0, 1):
        raise SourceError(path, line, f"clamp: active must be 0 or 1, not {value.get('active')!r}")
    levels = value.get("vpwr")
    if not isinstance(levels, list) or not levels or any(v not in (0, 1) for v in levels):
        raise SourceError(path, line, f"clamp: vpwr must be a list of VPWR levels 0 (collapsed) or 1 (up), not {levels!r}")
    hold = value.get("hold_ohm")
    if hold is not None and not (isinstance(hold, (int, float)) and hold > 0):
        raise SourceError(path, line, f"clamp: hold_ohm must be a positive resistance, not {hold!r}")
    return dict(value)


def clamp_state(cell) -> tuple[dict, list]:
    """The clamped input state of an isolation cell: ({enable: active level}, the data inputs
    (every other input, left floating by the clamp test))."""
    if cell.kind != "isolation" or not cell.clamp:
        raise AlkeepError(f"{cell.name}: not an isolation cell with a `clamp` in cell.yaml")
    en = cell.clamp["enable"]
    return {en: cell.clamp["active"]}, [p for p in cell.inputs if p != en]


def _well(value, path, key):
    if value not in WELLS:
        raise SourceError(path, _line_of(path, key), f"well must be one of {', '.join(WELLS)}, not {value!r}")
    return value


def kapwr_pfets(cell, in_row_well_only: bool = False) -> list[str]:
    """The pfets of the cell's schematic netlist (built .sch.spice) with a source or drain on
    KAPWR: in the row n-well (body VPB) they ask for a KAPWR well (a p+ junction on KAPWR would
    forward-bias a VPWR well asleep and leak awake). in_row_well_only: leave out those whose body
    is KAPWR itself, an n-well island of the cell's own tied to KAPWR (rdff's shadow pull-ups),
    which sits in any row; LVS holds the layout's island to that body net."""
    from . import extract
    sch = cell.out(".sch.spice")
    if not sch.is_file():
        raise AlkeepError(f"{sch} is missing: build the cells first (alkeep cells build)")
    ports = extract.subckt_ports(sch, cell.name)
    import re
    found, inside = [], False
    for line in re.sub(r"\n\+", " ", sch.read_text()).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell.name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and "pfet" in words[5]:
            if "KAPWR" in words[1:4:2] and not (in_row_well_only and words[4] == "KAPWR"):   # d g s b
                found.append(words[0])
    return found if "KAPWR" in ports else []


def well_problems(cell) -> list[str]:
    """Why the cell's declared `well` disagrees with its netlist and in-cell ties: KAPWR-sourced
    pfets in the row well (body VPB) or an in-cell tie of VPB to KAPWR ask for `well: kapwr`; a
    tie of VPB to VPWR for vpwr. KAPWR-sourced pfets whose body is KAPWR (an n-well island tied to
    KAPWR inside the cell, docs/template.md) may sit in a VPWR well."""
    out = []
    ties = {n for g in cell.joins if "VPB" in g for n in g if n != "VPB"}
    if cell.kind != "tap" and cell.well != "kapwr":
        pf = kapwr_pfets(cell, in_row_well_only=True)
        if pf:
            out.append(f"{cell.name}: pfets {', '.join(pf[:3])} take KAPWR in the row well (VPB) but cell.yaml "
                       f"gives well {cell.well} (needs well: kapwr, or their body on a KAPWR island)")
    if "KAPWR" in ties and cell.well != "kapwr":
        out.append(f"{cell.name}: its layout ties VPB to KAPWR but cell.yaml gives well {cell.well}")
    if "VPWR" in ties and cell.well != "vpwr":
        out.append(f"{cell.name}: its layout ties VPB to VPWR but cell.yaml gives well {cell.well}")
    return out


def _line_of(path, key):
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.lstrip().startswith(f"{key}:"):
            return n
    return 1
