"""`alkeep tile DESIGN.yaml`: our deterministic tiler, then OpenROAD routing and sign-off.

1. alkeep.design expands the YAML to a flat module of our cells.
2. Rows of `row_sites` sites, filled in instance order: each row opens with a tap, a tap
   follows whenever the cells since the last one would span more than tap_every_um, each row
   closes with a tap, fill makes up the width. Rows alternate R0 / MX (shared rails), so the
   placement is a pure function of the YAML.
3. OpenROAD (flow/block/pnr.tcl with the placement fixed): pdngen (met1 rails, met2 KAPWR and VBN
   rails, met4 straps), pins, global and detailed route. VPWR is the switched rail the headers
   drive; it is a macro pin for observation only.
4. Merged GDS -> Magic DRC, kit KLayout deck, netgen LVS against the Verilog expanded to our
   Hdl21 cell netlists (alkeep.block.signoff_gds); LEF of the macro from Magic.
Outputs in build/tile/<name>/ (GDS, DEF, .mag, LEF, Verilog, SPICE reference).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, block, cells
from .block import Instance, Module
from .design import Design, load, verilog
from .errors import AlkeepError
from .magic import run_magic
from .rules import load as load_rules

OUT = BUILD / "tile"
MIN_ROWS = 3   # with two rows there is one VPWR rail, and pdngen drops a met4 strap that meets one rail


@dataclass
class Placed:
    inst: Instance
    row: int
    x_sites: int
    width_sites: int
    orient: str


@dataclass
class Tiling:
    module: Module                       # the design plus taps and fill
    placed: list
    rows: int
    row_sites: int

    def utilization(self) -> float:
        logic = sum(p.width_sites for p in self.placed if not p.inst.name.startswith(("TAP_", "FILL_")))
        return logic / (self.rows * self.row_sites)


def _sites(cell_name: str) -> int:
    return int(cells.find(cell_name).stick_source().width)


def tile(design: Design) -> Tiling:
    """Pack the instances in order into rows (taps at both ends and wherever the cells since the
    last tap would span more than the tap distance), each row filled to `density` of its width;
    then spread each row: the spare sites go as fill into the gaps between its items, evenly
    (room for the router between cells). The tap distance is taken at `density`, so it still
    holds once the row is spread."""
    fp = design.floorplan
    r = load_rules()
    site_w = r.site_width
    tap_w = _sites(fp.tap)
    every = fp.tap_every_um or 2 * min(r["LU.2"], r["LU.3"]) - 1.0
    tap_span = int(every / site_w * fp.density)        # sites of cells between two taps, packed
    capacity = int(fp.row_sites * fp.density)
    fills = sorted(((f, _sites(f)) for f in fp.fill), key=lambda t: -t[1])
    rows, row, since_tap = [], [], 0

    def tap():
        nonlocal since_tap
        row.append((Instance(fp.tap, "", {}, 0), tap_w))
        since_tap = 0

    def close_row():
        nonlocal row
        if since_tap or len(row) == 1:
            tap()
        rows.append(row)
        row = []

    tap()
    for inst in design.module.instances:
        w = _sites(inst.cell)
        if w > tap_span:
            raise AlkeepError(f"{design.path}:{inst.line}: {inst.name} ({inst.cell}, {w} sites) is wider than "
                              f"the tap spacing at density {fp.density} ({tap_span} sites)")
        if w + 3 * tap_w > capacity:
            raise AlkeepError(f"{design.path}:{inst.line}: {inst.name} does not fit a row of {capacity} sites")
        used = sum(x[1] for x in row)
        need_tap = since_tap + w > tap_span
        if used + w + (tap_w if need_tap else 0) + tap_w > capacity:
            close_row()
            tap()
            need_tap = False
        if need_tap:
            tap()
        row.append((inst, w))
        since_tap += w
    close_row()
    while len(rows) < MIN_ROWS:      # rows of tap and fill only
        tap()
        close_row()
    placed, extra = [], []
    for n, items in enumerate(rows):
        orient = "R0" if n % 2 == 0 else "MX"
        spare = fp.row_sites - sum(w for _, w in items)
        x = 0
        for k, (inst, w) in enumerate(items):
            if inst.cell == fp.tap:
                inst = Instance(fp.tap, f"TAP_{n}_{x}", {}, 0)
                extra.append(inst)
            placed.append(Placed(inst, n, x, w, orient))
            x += w
            # after each item a gap of its width x (1/density - 1), so no span grows beyond
            # 1/density (the tap distance holds); what is left closes the row
            gap = min(spare, int(w * (1 / fp.density - 1))) if k < len(items) - 1 else fp.row_sites - x
            spare -= gap
            for name, fw in fills:
                while gap >= fw:
                    f = Instance(name, f"FILL_{n}_{x}", {}, 0)
                    extra.append(f)
                    placed.append(Placed(f, n, x, fw, orient))
                    x += fw
                    gap -= fw
    m = design.module
    module = Module(m.name, m.ports, m.inputs, m.outputs, list(m.instances) + extra)
    return Tiling(module, placed, len(rows), fp.row_sites)


def placement_tcl(t: Tiling, fp: block.Floorplan) -> str:
    """odb calls that place every instance (FIRM) on the rows pnr.tcl made."""
    r = load_rules().template["site"]
    w, h = r["width"], r["height"]
    lines = ["# written by alkeep.tile: the tiler's placement. pnr.tcl places the taps before",
             "# pdngen (as tapcell does) and the other cells after it.",
             "proc alkeep_place {taps} {", "set block [ord::get_db_block]",
             "set dbu [$block getDbUnitsPerMicron]"]
    for taps in (1, 0):
        lines.append(f"if {{$taps == {taps}}} {{")
        for p in t.placed:
            if (p.inst.cell == fp.tap) != bool(taps):
                continue
            x = (fp.margin_sites + p.x_sites) * w
            y = (fp.margin_rows + p.row) * h
            lines += [f"set inst [$block findInst {p.inst.name}]",
                      f'if {{$inst eq "NULL"}} {{ error "ALKEEP: no instance {p.inst.name}" }}',
                      f"$inst setOrient {p.orient}",
                      f"$inst setLocation [expr {{round({x:.3f} * $dbu)}}] [expr {{round({y:.3f} * $dbu)}}]",
                      "$inst setPlacementStatus FIRM"]
        lines.append("}")
    lines.append("}")
    return "\n".join(lines) + "\n"


@dataclass
class TileReport:
    name: str
    rows: int
    row_sites: int
    area_um2: float
    utilization: float
    pnr: block.PnrResult | None = None
    klayout_drc: int = -1
    magic_drc: int = -1
    lvs: list = field(default_factory=lambda: ["not run"])
    gds: Path | None = None
    lef: Path | None = None
    seconds: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

    @property
    def passed(self):
        return (self.pnr is not None and self.pnr.route_drc == 0 and self.pnr.grid_connected
                and self.klayout_drc == 0 and self.magic_drc == 0 and not self.lvs)

    def summary(self) -> str:
        grid = "connected" if self.pnr and self.pnr.grid_connected else f"FAIL {self.pnr and self.pnr.power_grid}"
        return (f"{'PASS' if self.passed else 'FAIL'} {self.name}: {self.rows} rows x {self.row_sites} sites, "
                f"{self.area_um2:.1f} um2, utilization {self.utilization:.2f}; route_drc="
                f"{self.pnr.route_drc if self.pnr else '-'} power_grid={grid} klayout_drc={self.klayout_drc} "
                f"magic_drc={self.magic_drc} lvs={'match' if not self.lvs else '; '.join(self.lvs)} "
                f"[{' '.join(f'{k}={v:.1f}s' for k, v in self.seconds.items())}]")


def run(path, out: Path | None = None, progress=print, placer: str = "tiler") -> TileReport:
    """Tile (placer='tiler') or let OpenROAD place (placer='openroad') the design, route, sign off."""
    t0 = time.monotonic()
    design = load(path)
    name = design.module.name
    out = Path(out or OUT / (name if placer == "tiler" else f"{name}_openroad")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    used = sorted({i.cell for i in design.module.instances} | {design.floorplan.tap, *design.floorplan.fill})
    for c in used:
        if not cells.find(c).out(".lef").is_file():
            raise AlkeepError(f"cell {c} is not built (run: alkeep cells build)")
    site = load_rules().template["site"]
    if placer == "tiler":
        t = tile(design)
        module, rows = t.module, t.rows
        util = t.utilization()
        progress(f"tiled {name}: {len(t.placed)} instances in {rows} rows of {t.row_sites} sites "
                 f"(utilization {util:.2f})")
    else:
        module = design.module
        logic = sum(_sites(i.cell) for i in module.instances)
        rows = -(-logic // int(design.floorplan.row_sites * 0.6)) + 1
        util = logic / (rows * design.floorplan.row_sites)
    fp = block.Floorplan(sites=design.floorplan.row_sites, rows=rows, tap=design.floorplan.tap,
                         tap_distance=design.floorplan.tap_every_um or block.Floorplan.tap_distance,
                         fill=design.floorplan.fill, signal_layers="met1-met5")
    vpath = out / f"{name}.v"
    vpath.write_text(verilog(module))
    ptcl = None
    if placer == "tiler":
        ptcl = out / "placement.tcl"
        ptcl.write_text(placement_tcl(t, fp))
    report = TileReport(name, rows, fp.sites, rows * fp.sites * site["width"] * site["height"], util)
    progress(f"openroad: {'routing the tiled placement' if ptcl else 'place and route'}")
    budget = max(block.OPENROAD_TIMEOUT, block.OPENROAD_SECONDS_PER_INSTANCE * len(module.instances))
    report.pnr = block.run_pnr(out, vpath, fp, placement_tcl=ptcl, timeout=budget)
    report.seconds["openroad"] = report.pnr.seconds
    progress(f"route: {report.pnr.route_drc} violations; merging GDS")
    placed_cells = sorted(set(report.pnr.components.values()))
    report.gds = block.merge_gds(report.pnr.def_path, out / f"{name}.gds", placed_cells, top=name)
    progress("sign-off: KLayout deck, Magic DRC, LVS")
    t = time.monotonic()
    res = block.signoff_gds(report.gds, block.read_verilog(vpath), out)
    report.klayout_drc, report.magic_drc = res["klayout"].count, res["magic"].count
    report.rules = {"klayout": res["klayout"].by_rule(), "magic": res["magic"].by_rule()}
    report.lvs = res["lvs"].reasons
    report.seconds["signoff"] = time.monotonic() - t
    report.lef = _macro_lef(out / "mag" / f"{name}.mag", out)
    report.seconds["total"] = time.monotonic() - t0
    (out / "report.txt").write_text(report.summary() + "\n")
    progress(report.summary())
    return report


def _macro_lef(mag: Path, out: Path) -> Path:
    run_magic(f"load {mag.stem}\nproperty LEFclass BLOCK\nlef write {out / mag.stem}.lef -hide\n",
              mag.parent, "lef")
    return out / f"{mag.stem}.lef"
