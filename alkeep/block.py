"""The every-cell block: OpenROAD place and route of every row cell, merged GDS, sign-off.

Flow (run(): build/block/ only):
  1. OpenROAD (flow/block/pnr.tcl, config written here): kit tech LEF + our site LEF + cell
     LEFs, floorplan on alkeep_site, taps, pdngen (met1 follow-pins; met2 KAPWR/VBN rails drawn
     per row with odb; met4 straps joined to both), placement, fill, global and detailed route.
     No Liberty is read and nothing is timing driven.
  2. KLayout: DEF + cell GDS -> every_cell.gds (kit layer map).
  3. On that GDS: kit KLayout deck, Magic DRC, Magic extraction + netgen LVS against
     flow/block/every_cell.v expanded to the cells' Hdl21 netlists.
  4. Every cell's LEF pins against its layout (alkeep.lefcheck).
"""
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, REPO, cells, extract, lefcheck, pdk, views
from .errors import AlkeepError, SourceError
from .magic import run_magic, tcl_quote
from .rules import load as load_rules
from .signoff import klayout_drc, lvs, magic_drc

TOP = "every_cell"
FLOW = REPO / "flow" / "block"
OUT = BUILD / "block"
SUPPLY_PINS = ("VPWR", "VGND", "KAPWR", "VBN")   # block supply pins (on the met4 straps)
BODY_NETS = {"VPB": "KAPWR", "VNB": "VGND"}       # as the tap cell ties the wells (one KAPWR well);
                                                  # a tiled macro gives each instance its row's (tile.Tiling.body_nets)
GRID_NETS = SUPPLY_PINS
# A guard against a hung OpenROAD, not a pass mark: the every-cell block routes in ~500 s on an
# idle 2-core machine and took over 900 s on a loaded one (the detailed router's stubborn-tile
# iterations); CI's own limit is the 60 minutes of .ci/run.
OPENROAD_TIMEOUT = 3600      # s, the every-cell block and the small designs of the tests
OPENROAD_SECONDS_PER_INSTANCE = 6.0   # a macro's guard grows with it (lfsr16: 949 instances)


@dataclass
class Floorplan:
    """Core of `rows` x `sites`; a margin of sites/rows around it for the signal pins."""
    sites: int = 80
    rows: int = 3
    margin_sites: int = 5
    margin_rows: int = 1          # the floorplan snaps the core to whole rows from the die origin
    tap: str = "tap"
    tap_distance: float = 14.0    # tapcell (checkerboard); LU.2/LU.3 (15 um) are judged by Magic DRC
    fill: tuple = ("fill_4", "fill_2", "fill_1")
    strap_width: float = 0.48     # met4 straps, VPWR VGND KAPWR VBN in turn
    strap_pitch: float = 18.4
    strap_offset: float = 2.0
    signal_layers: str = "met1-met4"   # the cells' pins are on li1, reached by mcon from met1


# --- the block's Verilog -------------------------------------------------------------

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict          # cell pin -> net
    line: int


@dataclass
class Module:
    name: str
    ports: list
    inputs: list
    outputs: list
    instances: list = field(default_factory=list)


_INST = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
_PIN = re.compile(r"^\.(\w+)\s*\(\s*(\w*)\s*\)$")


def read_verilog(path) -> Module:
    """A flat structural module: ports, input/output/wire lines, instances with named pins."""
    path = Path(path)
    text = re.sub(r"//[^\n]*", "", path.read_text())
    module = None
    for stmt, line in _statements(text):
        words = stmt.split()
        if words[0] == "module":
            m = re.match(r"module\s+(\w+)\s*\((.*)\)$", stmt, re.S)
            if not m:
                raise SourceError(path, line, "expected: module name (ports);")
            ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
            module = Module(m.group(1), ports, [], [])
        elif module is None:
            raise SourceError(path, line, "statement before 'module'")
        elif words[0] in ("input", "output", "wire"):
            names = [n.strip() for n in stmt[len(words[0]):].split(",")]
            if words[0] != "wire":
                getattr(module, words[0] + "s").extend(names)
        elif words[0] == "endmodule":
            break
        else:
            m = _INST.match(stmt)
            if not m:
                raise SourceError(path, line, f"unsupported statement: {stmt[:60]}")
            pins = {}
            for conn in filter(None, (c.strip() for c in m.group(3).split(","))):
                pm = _PIN.match(conn)
                if not pm:
                    raise SourceError(path, line, f"instance {m.group(2)}: use named pins .PIN(net), not {conn!r}")
                pins[pm.group(1)] = pm.group(2)
            module.instances.append(Instance(m.group(1), m.group(2), pins, line))
    if module is None:
        raise SourceError(path, 1, "no module")
    return module


def _statements(text):
    """(statement, line) split at ';' (and 'endmodule')."""
    line, start, buf = 1, 1, ""
    for ch in text:
        if not buf.strip():
            start = line
        if ch == "\n":
            line += 1
        if ch == ";":
            yield " ".join(buf.split()), start
            buf = ""
        else:
            buf += ch
    rest = " ".join(buf.split())
    if rest:
        for word in rest.split():
            if word != "endmodule":
                raise SourceError("<verilog>", start, f"unexpected text: {rest[:60]}")
            yield word, start


# --- place and route -----------------------------------------------------------------

@dataclass
class PnrResult:
    ok: bool                         # OpenROAD reached the end of the script
    route_drc: int = -1              # detailed-route violations
    power_grid: dict = field(default_factory=dict)   # "stage net" -> "ok" or the message
    components: dict = field(default_factory=dict)   # instance -> cell, from the DEF
    def_path: Path | None = None
    log: Path | None = None
    seconds: float = 0.0             # wall clock: reported, never a pass mark (it follows the machine's load)
    cached: bool = False             # the placement and route of an earlier run of the same inputs
    drt_violations: list = field(default_factory=list)   # violations after each detailed-route iteration

    @property
    def grid_connected(self) -> bool:
        want = {f"{s} {n}" for s in ("pdn", "final") for n in GRID_NETS}
        return want <= set(self.power_grid) and all(v == "ok" for v in self.power_grid.values())


def cell_file(name: str, suffix: str) -> Path:
    # where alkeep.cells builds them (cells.BUILD, read at call time: a test that builds cells
    # elsewhere, e.g. a damaged variant, must place and extract those, not the repository's)
    path = cells.BUILD / "cells" / name / f"{name}{suffix}"
    if not path.is_file():
        raise AlkeepError(f"{path} is missing: build the cells first (alkeep cells build)")
    return path


def library_cells() -> list[str]:
    """Every row cell of the library (each must appear in the block), but a tap of a VPWR well
    (tap_vpwr): the block is one KAPWR well (tapcell places `tap`), where tap_vpwr would short
    VPWR to KAPWR; the tiled macros place and sign it off (alkeep tile, wells: split)."""
    return [n for n in cells.names() if not (cells.find(n).kind == "tap" and cells.find(n).well != "kapwr")]


def _tcl_list(items) -> str:
    return "{" + " ".join(tcl_quote(i) for i in items) + "}"


def write_config(out: Path, verilog: Path, fp: Floorplan, cell_names, met2_rails=None, top: str = TOP,
                 placement_tcl: Path | None = None, stop_after: str = "route") -> Path:
    """config.tcl for pnr.tcl; met2_rails {net: (y, width)} defaults to the template's rails;
    stop_after "pdn" ends the run after the power grid is built and checked (no placement, no route)."""
    if stop_after not in ("route", "pdn"):
        raise AlkeepError(f"stop_after must be 'route' or 'pdn', not {stop_after!r}")
    r = load_rules()
    site = r.template["site"]
    w, h = site["width"], site["height"]
    (out / "alkeep_site.lef").write_text(views.site_lef())
    x0, y0 = fp.margin_sites * w, fp.margin_rows * h
    die = (0, 0, (fp.sites + 2 * fp.margin_sites) * w, (fp.rows + 2 * fp.margin_rows) * h)
    core = (x0, y0, x0 + fp.sites * w, y0 + fp.rows * h)
    met2_rails = met2_rails or {n: (v["y"], v["width"]) for n, v in r.template["met2_rails"].items()}
    rails = " ".join(f"{net} {y} {width}" for net, (y, width) in met2_rails.items())
    tech = pdk.pdk_root() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    if not tech.is_file():
        raise AlkeepError(f"kit tech LEF missing: {tech}")
    um = lambda v: f"{v:.3f}"
    lines = {
        "tech_lef": tcl_quote(tech), "site_lef": tcl_quote(out / "alkeep_site.lef"),
        "cell_lefs": _tcl_list(cell_file(n, ".lef") for n in cell_names),
        "verilog": tcl_quote(verilog), "top": top, "out_dir": tcl_quote(out),
        "placement_tcl": tcl_quote(placement_tcl) if placement_tcl else '""',
        "die_area": "{" + " ".join(map(um, die)) + "}", "core_area": "{" + " ".join(map(um, core)) + "}",
        "row_height": um(h), "met2_rails": "{" + rails + "}",
        "tap_cell": fp.tap, "tap_distance": fp.tap_distance, "fill_cells": _tcl_list(fp.fill),
        "strap_width": fp.strap_width, "strap_pitch": fp.strap_pitch, "strap_offset": fp.strap_offset,
        "signal_layers": fp.signal_layers, "threads": len(os.sched_getaffinity(0)), "stop_after": stop_after,
    }
    path = out / "config.tcl"
    path.write_text("".join(f"set {k} {v}\n" for k, v in lines.items())
                    + f"source {tcl_quote(FLOW / 'pnr.tcl')}\n")
    return path


def run_pnr(out: Path = OUT, verilog: Path = FLOW / f"{TOP}.v", fp: Floorplan | None = None,
            met2_rails: dict | None = None, placement_tcl: Path | None = None,
            stop_after: str = "route", timeout: float | None = None) -> PnrResult:
    """OpenROAD on the block's Verilog; with `placement_tcl` (a tiler's placement, taps and fill
    included) nothing is placed by OpenROAD, only powered and routed."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    fp = fp or sized_floorplan(verilog)
    module = read_verilog(verilog)
    top = module.name
    used = sorted({i.cell for i in module.instances} | {fp.tap, *fp.fill})
    config = write_config(out, Path(verilog).resolve(), fp, used, met2_rails, top, placement_tcl, stop_after)
    for stale in [out / f"{top}.def", *out.glob("power_grid_*.rpt"), out / "route_drc.rpt"]:
        stale.unlink(missing_ok=True)
    key = route_key(config)
    if (ROUTE_CACHE / key / "pnr.log").is_file():
        return _pnr_result(out, top, ROUTE_CACHE / key, 0.0, 0, cached=True)
    start = time.monotonic()
    log = out / "pnr.log"
    with open(log, "w") as f:       # streamed, so a slow run can be watched
        try:
            proc = subprocess.run([pdk.tool("openroad"), "-exit", "-no_init", config.name], cwd=out,
                                  stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT, text=True,
                                  timeout=timeout or OPENROAD_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise AlkeepError(f"openroad timed out after {timeout or OPENROAD_TIMEOUT:.0f} s on {config} (log {log})")
    result = _pnr_result(out, top, out, time.monotonic() - start, proc.returncode)
    if stop_after == "route" and result.route_drc == 0:
        keep = ROUTE_CACHE / key
        keep.mkdir(parents=True, exist_ok=True)
        for f in _ROUTE_OUTPUTS(top):
            if (out / f).is_file():
                (keep / f).write_bytes((out / f).read_bytes())
    return result


ROUTE_CACHE = BUILD / "route_cache"
_ROUTE_OUTPUTS = lambda top: (f"{top}.def", "route_drc.rpt", f"{top}.pnr.v", "pnr.log")


def route_key(config: Path) -> str:
    """What an OpenROAD run depends on: pnr.tcl, and each setting of config.tcl with the files it
    names read for their contents (the cell LEFs by name and content, the Verilog, the placement),
    not their paths; the output folder left out. Equal keys: the same placement and route."""
    import hashlib
    digest = hashlib.sha256((FLOW / "pnr.tcl").read_bytes())
    for line in config.read_text().splitlines():
        if not line.startswith("set "):
            continue
        _, name, value = line.split(" ", 2)
        if name == "out_dir":
            continue
        digest.update(name.encode())
        if name in ("site_lef", "verilog", "placement_tcl", "cell_lefs"):
            for path in re.findall(r"\{([^{}]*)\}", value) or [value]:
                if path and Path(path).is_file():
                    digest.update(Path(path).name.encode() + Path(path).read_bytes())
        else:
            digest.update(value.encode())
    return digest.hexdigest()[:20]


def _pnr_result(out: Path, top: str, source: Path, seconds: float, code: int, cached: bool = False) -> PnrResult:
    """The PnrResult of a run whose pnr.log, DEF and DRC report are in `source` (a cached route is
    copied into `out` first: an earlier run of the same inputs, see route_key)."""
    if cached:
        for f in _ROUTE_OUTPUTS(top):
            if (source / f).is_file():
                (out / f).write_bytes((source / f).read_bytes())
    log = out / "pnr.log"
    text = log.read_text()
    result = PnrResult(ok="ALKEEP_DONE" in text and code == 0, log=log, seconds=seconds, cached=cached)
    result.power_grid, result.route_drc = parse_pnr_log(text, out / "route_drc.rpt")
    result.drt_violations = [int(v) for v in re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)]
    if not result.ok:
        errors = [l for l in text.splitlines() if "ERROR" in l or l.startswith("Error")]
        raise AlkeepError(f"openroad failed (exit {code}, log {log}): "
                          + ("; ".join(errors[-3:]) or "did not reach the end of pnr.tcl"))
    result.def_path = out / f"{top}.def"
    result.components = def_components(result.def_path)
    return result


def parse_pnr_log(text: str, route_report: Path | None = None) -> tuple[dict, int]:
    """Power-grid verdicts ("stage net" -> "ok" or message) and detailed-route violations:
    the larger of OpenROAD's count and the violations listed in its DRC report."""
    grid, drvs = {}, -1
    for line in text.splitlines():
        if line.startswith("ALKEEP_POWER_GRID "):
            _, stage, net, verdict = line.split(" ", 3)
            grid[f"{stage} {net}"] = verdict
        elif line.startswith("ALKEEP_ROUTE_DRC "):
            drvs = int(line.split()[1])
    if route_report is not None and Path(route_report).is_file():
        listed = sum(1 for l in Path(route_report).read_text().splitlines() if l.strip().startswith("violation type:"))
        drvs = max(drvs, listed)
    return grid, drvs


def def_components(def_path) -> dict[str, str]:
    """instance -> cell of a DEF's COMPONENTS section."""
    return def_components_text(Path(def_path).read_text(), def_path)


def def_components_text(text: str, def_path="<def>") -> dict[str, str]:
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        raise AlkeepError(f"{def_path}: no COMPONENTS section")
    return dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(1), re.M))


def missing_cells(components: dict, library=None) -> list[str]:
    """Library cells the block does not hold."""
    return sorted(set(library or library_cells()) - set(components.values()))


# --- GDS merge -----------------------------------------------------------------------

def merge_gds(def_path, out_gds, cell_names, top: str = TOP) -> Path:
    """The routed DEF with each cell's own GDS in place of its LEF abstract (kit layer map)."""
    import klayout.db as db
    root = pdk.pdk_root()
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(root / "libs.tech/klayout/tech/sky130A.map")
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(root / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"),
                     str(Path(def_path).parent / "alkeep_site.lef")] + [str(cell_file(n, ".lef")) for n in cell_names]
    cfg.macro_layout_files = [str(cell_file(n, ".gds")) for n in cell_names]
    cfg.macro_resolution_mode = 2          # every macro from the GDS files, never the LEF
    cfg.produce_labels = True
    opt.lefdef_config = cfg
    layout = db.Layout()
    layout.read(str(def_path), opt)
    tops = [c.name for c in layout.top_cells()]
    if tops != [top]:
        raise AlkeepError(f"merged layout has top cells {tops}, expected [{top}]")
    for name in cell_names:                # a LEF abstract in the GDS would pass DRC unnoticed
        c = layout.cell(name)
        if c is not None and c.bbox().empty():
            raise AlkeepError(f"merged layout: cell {name} is empty (GDS not found)")
    out_gds = Path(out_gds)
    layout.write(str(out_gds))
    return out_gds


def magic_layout(gds, outdir, top: str = TOP) -> Path:
    """Read the merged GDS into Magic and write .mag files (for Magic DRC and extraction)."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for old in outdir.glob("*.mag"):
        old.unlink()
    script = (f"gds read {tcl_quote(Path(gds).resolve())}\n"
              f"load {top}\ncellname delete (UNNAMED)\nwriteall force\n")
    run_magic(script, outdir, "gds_read")
    mag = outdir / f"{top}.mag"
    if not mag.is_file():
        raise AlkeepError(f"magic wrote no {mag}")
    return mag


# --- LVS reference ------------------------------------------------------------------

def reference_spice(module: Module, out_path, body_nets: dict | None = None) -> Path:
    """The block's Verilog as a SPICE subcircuit of our cells, with the cells' Hdl21 netlists.

    Supplies join by name, VPB to KAPWR and VNB to VGND (the tap cells' ties), or as
    `body_nets` {instance: {VPB: net, VNB: net}} gives them per instance (a tiling with two well
    domains; then every instance must be in it); an open output gets a net of its own."""
    subckts, body = {}, []
    for inst in module.instances:
        sch = cell_file(inst.cell, ".sch.spice")
        ports = extract.subckt_ports(sch, inst.cell)
        subckts[inst.cell] = sch
        unknown = set(inst.pins) - set(ports)
        if unknown:
            raise AlkeepError(f"{inst.name}: {inst.cell} has no pin {', '.join(sorted(unknown))}")
        nets = []
        for p in ports:
            if p in inst.pins and inst.pins[p]:
                nets.append(inst.pins[p])
            elif p in SUPPLY_PINS:
                nets.append(p)
            elif p in BODY_NETS:
                if body_nets is not None and inst.name not in body_nets:
                    raise AlkeepError(f"{inst.name}: no body nets given for it")
                nets.append((body_nets or {}).get(inst.name, BODY_NETS)[p])
            else:
                nets.append(f"{inst.name}_{p}_open")
        body.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
    text = [f"* {module.name}: block netlist expanded to the cells' Hdl21 netlists"]
    text += [Path(p).read_text() for p in subckts.values()]
    text += [f".subckt {module.name} {' '.join(module.ports + list(SUPPLY_PINS))}", *body, ".ends", ""]
    out_path = Path(out_path)
    out_path.write_text("\n".join(text))
    return out_path


# --- the whole block -----------------------------------------------------------------

@dataclass
class BlockReport:
    pnr: PnrResult
    missing_cells: list = field(default_factory=list)
    klayout_drc: int = -1
    klayout_rules: dict = field(default_factory=dict)
    magic_drc: int = -1
    magic_rules: dict = field(default_factory=dict)
    lvs: list = field(default_factory=lambda: ["not run"])    # reasons; empty = match
    lef_problems: list = field(default_factory=list)
    gds: Path | None = None
    seconds: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return (self.pnr.route_drc == 0 and self.pnr.grid_connected and not self.missing_cells
                and self.klayout_drc == 0 and self.magic_drc == 0 and not self.lvs
                and not self.lef_problems)

    def summary(self) -> str:
        t = " ".join(f"{k}={v:.1f}s" for k, v in self.seconds.items())
        grid = "connected" if self.pnr.grid_connected else f"FAIL {self.pnr.power_grid}"
        return (f"{'PASS' if self.passed else 'FAIL'} {TOP}: route_drc={self.pnr.route_drc} "
                f"power_grid={grid} missing_cells={self.missing_cells} "
                f"klayout_drc={self.klayout_drc} magic_drc={self.magic_drc} "
                f"lvs={'match' if not self.lvs else '; '.join(self.lvs)} "
                f"lef_pins={'ok' if not self.lef_problems else len(self.lef_problems)} "
                f"drt_iterations={len(self.pnr.drt_violations)} [{t}]")


def check_lefs(cell_names) -> list[str]:
    problems = []
    for n in cell_names:
        problems += lefcheck.check_lef_pins(cell_file(n, ".lef"), cell_file(n, ".gds"), n,
                                            cell_file(n, ".mag"))
    return problems


def signoff_gds(gds, module: Module, out: Path, body_nets: dict | None = None) -> dict:
    """KLayout deck, Magic DRC, extraction and LVS of the merged block GDS (`body_nets`: the
    instances' well nets, see reference_spice)."""
    out, top = Path(out), module.name
    res, t = {}, time.monotonic()
    kl = klayout_drc.klayout_drc(gds, top, out / f"{top}.lyrdb")
    res["klayout"], res["t_klayout"] = kl, time.monotonic() - t
    t = time.monotonic()
    mag = magic_layout(gds, out / "mag", top)
    md = magic_drc.magic_drc(mag, top)
    res["magic"], res["t_magic_drc"] = md, time.monotonic() - t
    t = time.monotonic()
    lay = extract.extract_lvs(mag, top, out / "lvs")
    ref = reference_spice(module, out / "lvs" / f"{top}.ref.spice", body_nets)
    res["lvs"] = lvs.lvs(lay, top, ref, top, out / "lvs" / "lvs.out")
    res["t_lvs"] = time.monotonic() - t
    return res


def sized_floorplan(verilog: Path, sites: int = 80, utilization: float = 0.5) -> Floorplan:
    """A core `sites` wide with rows enough for the instances at about `utilization`."""
    module = read_verilog(verilog)
    used = sum(cells.find(i.cell).stick_source().width for i in module.instances)
    return Floorplan(sites=sites, rows=max(3, -(-int(used / utilization) // sites)))


def run(out: Path = OUT, verilog: Path = FLOW / f"{TOP}.v", fp: Floorplan | None = None) -> BlockReport:
    out = Path(out).resolve()
    t0 = time.monotonic()
    fp = fp or sized_floorplan(verilog)
    pnr = run_pnr(out, verilog, fp)
    report = BlockReport(pnr, missing_cells(pnr.components))
    report.seconds["openroad"] = pnr.seconds
    used = sorted(set(pnr.components.values()))
    t = time.monotonic()
    report.gds = merge_gds(pnr.def_path, out / f"{TOP}.gds", used)
    report.seconds["merge"] = time.monotonic() - t
    res = signoff_gds(report.gds, read_verilog(verilog), out)
    report.klayout_drc, report.klayout_rules = res["klayout"].count, res["klayout"].by_rule()
    report.magic_drc, report.magic_rules = res["magic"].count, res["magic"].by_rule()
    report.lvs = res["lvs"].reasons
    for k in ("t_klayout", "t_magic_drc", "t_lvs"):
        report.seconds[k[2:]] = res[k]
    t = time.monotonic()
    report.lef_problems = check_lefs(library_cells())
    report.seconds["lef_check"] = time.monotonic() - t
    report.seconds["total"] = time.monotonic() - t0
    (out / "report.txt").write_text(report.summary() + "\n")
    return report


if __name__ == "__main__":
    import sys
    try:
        r = run()
    except AlkeepError as exc:
        print(f"alkeep: error: {exc}", file=sys.stderr)
        sys.exit(2)
    print(r.summary())
    sys.exit(0 if r.passed else 1)
