"""A macro described in YAML (tests/cases/lfsr16.yaml): ports, instances of our cells (with
`repeat` blocks over an index), floorplan. Expands to a flat structural Verilog module.

Templates: a pin's net may hold `${expr}`, expr over the repeat index and the design's `vars`
(lists or numbers): integers, + - * //, names and subscripts, e.g. `q${i-1}`, `${seedp[i]}`.
Every error names the YAML file and line."""
from __future__ import annotations

import ast
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import cells
from .block import Instance, Module
from .errors import SourceError


class _LineLoader(yaml.SafeLoader):
    """Mappings carry the line they start on as '__line__'."""


def _construct_mapping(loader, node, deep=False):
    mapping = yaml.SafeLoader.construct_mapping(loader, node, deep=True)
    mapping["__line__"] = node.start_mark.line + 1
    return mapping


_LineLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


WELL_MODES = ("split", "kapwr")


@dataclass
class Floorplan:
    row_sites: int                 # sites per row (the tiler fills each row to this width)
    tap: str = "tap"
    tap_every_um: float | None = None  # cells between two taps span at most this; default
                                       # 2 x min(LU.2, LU.3) - 1 (every diffusion within 15 um of a tap)
    fill: tuple = ("fill_4", "fill_2", "fill_1")
    density: float = 1.0           # share of each row the tiler packs with cells and taps; the
                                   # rest is spread between them as fill (routing room)
    wells: str = "split"           # split: always-on cells (cell.yaml well: kapwr) in KAPWR-well row
                                   # pairs tapped by `tap`, the others in VPWR-well pairs tapped by
                                   # `tap_vpwr`; kapwr: every row well on KAPWR (one domain, `tap`)
    tap_vpwr: str = "tap_vpwr"     # the tap of the VPWR-well rows (wells: split)


@dataclass
class Design:
    path: Path
    module: Module
    floorplan: Floorplan
    vars: dict = field(default_factory=dict)
    meta: dict = field(default_factory=dict)     # name, description, polynomial, seed ...


_ALLOWED = (ast.Expression, ast.BinOp, ast.Add, ast.Sub, ast.Mult, ast.FloorDiv, ast.Mod,
            ast.Name, ast.Load, ast.Constant, ast.Subscript, ast.UnaryOp, ast.USub)


def _eval(expr: str, env: dict, path, line):
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError:
        raise SourceError(path, line, f"cannot read template expression '${{{expr}}}'")
    for node in ast.walk(tree):
        if not isinstance(node, _ALLOWED):
            raise SourceError(path, line, f"'${{{expr}}}': only integers, + - * // %, names and [index] allowed")
    try:
        return eval(compile(tree, "<template>", "eval"), {"__builtins__": {}}, dict(env))
    except NameError as exc:
        raise SourceError(path, line, f"'${{{expr}}}': {exc} (known: {', '.join(sorted(env))})")
    except (IndexError, TypeError, KeyError) as exc:
        raise SourceError(path, line, f"'${{{expr}}}': {exc}")


def expand(text, env: dict, path, line) -> str:
    return re.sub(r"\$\{([^}]*)\}", lambda m: str(_eval(m.group(1), env, path, line)), str(text))


def _need(d: dict, key, path, what):
    if key not in d:
        raise SourceError(path, d.get("__line__", 1), f"{what}: missing '{key}'")
    return d[key]


def _instance(spec: dict, env: dict, path) -> Instance:
    line = spec.get("__line__", 1)
    unknown = set(spec) - {"cell", "name", "pins", "__line__"}
    if unknown:
        raise SourceError(path, line, f"instance: unknown key(s) {', '.join(sorted(unknown))} (cell, name, pins)")
    cell = expand(_need(spec, "cell", path, "instance"), env, path, line)
    name = expand(_need(spec, "name", path, "instance"), env, path, line)
    pins = {k: expand(v, env, path, line) for k, v in (spec.get("pins") or {}).items() if k != "__line__"}
    return Instance(cell, name, pins, line)


def load(path) -> Design:
    path = Path(path)
    if not path.is_file():
        raise SourceError(path, 1, "design file not found")
    try:
        data = yaml.load(path.read_text(), Loader=_LineLoader)
    except yaml.YAMLError as exc:
        mark = getattr(exc, "problem_mark", None)
        raise SourceError(path, mark.line + 1 if mark else 1, f"not valid YAML: {getattr(exc, 'problem', exc)}")
    if not isinstance(data, dict):
        raise SourceError(path, 1, "expected a mapping (name, ports, instances, floorplan)")
    known = {"name", "description", "polynomial", "seed", "ports", "vars", "instances", "repeat", "floorplan", "__line__"}
    for key in data:
        if key not in known:
            raise SourceError(path, _line_of(path, key), f"unknown key '{key}' (known: {', '.join(sorted(known - {'__line__'}))})")
    name = _need(data, "name", path, "design")
    ports = _need(data, "ports", path, "design")
    inputs = list(ports.get("inputs") or [])
    outputs = list(ports.get("outputs") or [])
    env = {k: v for k, v in (data.get("vars") or {}).items() if k != "__line__"}
    instances = [_instance(s, env, path) for s in data.get("instances") or []]
    for block in data.get("repeat") or []:
        line = block.get("__line__", 1)
        index = block.get("index", "i")
        rng = _need(block, "range", path, "repeat")
        if not (isinstance(rng, list) and len(rng) == 2 and all(isinstance(v, int) for v in rng)):
            raise SourceError(path, line, "repeat: range must be [first, last] (integers)")
        for k in range(rng[0], rng[1] + 1):
            for spec in _need(block, "instances", path, "repeat"):
                instances.append(_instance(spec, {**env, index: k}, path))
    fp_data = _need(data, "floorplan", path, "design")
    try:
        fp = Floorplan(**{k: (tuple(v) if isinstance(v, list) else v) for k, v in fp_data.items() if k != "__line__"})
    except TypeError as exc:
        raise SourceError(path, fp_data.get("__line__", 1), f"floorplan: {exc}")
    if fp.wells not in WELL_MODES:
        raise SourceError(path, fp_data.get("__line__", 1), f"floorplan: wells must be one of {', '.join(WELL_MODES)}, not {fp.wells!r}")
    module = Module(name, inputs + outputs, inputs, outputs, instances)
    _check(module, path)
    meta = {k: data.get(k) for k in ("name", "description", "polynomial", "seed")}
    return Design(path, module, fp, env, meta)


def _line_of(path, key):
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith(f"{key}:"):
            return n
    return 1


def _check(module: Module, path):
    """Cells exist and are laid out; pins exist; every input pin is connected; each net has
    at most one driver and every net read has a driver (a port or a cell output)."""
    seen, drivers = set(), {p: "port" for p in module.inputs}
    for inst in module.instances:
        if inst.name in seen:
            raise SourceError(path, inst.line, f"instance name '{inst.name}' used twice")
        seen.add(inst.name)
        try:
            cell = cells.find(inst.cell)
        except Exception as exc:
            raise SourceError(path, inst.line, str(exc))
        unknown = set(inst.pins) - set(cell.inputs + cell.outputs)
        if unknown:
            raise SourceError(path, inst.line, f"{inst.name}: {inst.cell} has no pin {', '.join(sorted(unknown))} "
                              f"(pins: {', '.join(cell.inputs + cell.outputs)})")
        missing = [p for p in cell.inputs if not inst.pins.get(p)]
        if missing:
            raise SourceError(path, inst.line, f"{inst.name}: input {', '.join(missing)} of {inst.cell} not connected")
        for p in cell.outputs:
            net = inst.pins.get(p)
            if net:
                if net in drivers:
                    raise SourceError(path, inst.line, f"net '{net}' driven by {inst.name}.{p} and {drivers[net]}")
                drivers[net] = f"{inst.name}.{p}"
    for inst in module.instances:
        cell = cells.find(inst.cell)
        for p in cell.inputs:
            if inst.pins[p] not in drivers:
                raise SourceError(path, inst.line, f"{inst.name}.{p}: net '{inst.pins[p]}' has no driver")
    for out in module.outputs:
        if out not in drivers:
            raise SourceError(path, 1, f"output port '{out}' has no driver")
    nets = {n.lower(): n for n in drivers}
    if len(nets) != len(drivers):
        raise SourceError(path, 1, "two nets differ only in letter case (SPICE would join them)")


def verilog(module: Module) -> str:
    """Flat structural Verilog (named pins), as alkeep.block.read_verilog reads it."""
    wires = sorted({n for i in module.instances for n in i.pins.values()} - set(module.ports))
    lines = [f"// {module.name}: written by alkeep.design from its YAML; do not edit",
             f"module {module.name} ({', '.join(module.ports)});"]
    lines += [f"    input {p};" for p in module.inputs] + [f"    output {p};" for p in module.outputs]
    lines += [f"    wire {w};" for w in wires]
    for inst in module.instances:
        pins = ", ".join(f".{p}({n})" for p, n in inst.pins.items())
        lines.append(f"    {inst.cell} {inst.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
