"""`alkeep tile DESIGN.yaml`: our deterministic tiler, then OpenROAD routing and sign-off.

1. alkeep.design expands the YAML to a flat module of our cells.
2. Rows of `row_sites` sites, filled in instance order: each row opens with a tap, a tap
   follows whenever the cells since the last one would span more than tap_every_um, each row
   closes with a tap, fill makes up the width. Rows alternate R0 / MX (shared rails), so the
   placement is a pure function of the YAML. Two well domains (floorplan `wells: split`, the
   default): always-on cells (cell.yaml `well: kapwr`) fill row pairs whose n-well the `tap` ties
   to KAPWR, the others pairs whose n-well `tap_vpwr` ties to the switched VPWR.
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
    well: str = "kapwr"          # the row's n-well net domain: kapwr or vpwr
    tap: bool = False            # a tap the tiler placed


WELL_NET = {"kapwr": "KAPWR", "vpwr": "VPWR"}


@dataclass
class Tiling:
    module: Module                       # the design plus taps and fill
    placed: list
    rows: int
    row_sites: int
    row_wells: list = field(default_factory=list)   # per row: kapwr or vpwr

    def utilization(self) -> float:
        logic = sum(p.width_sites for p in self.placed if not p.inst.name.startswith(("TAP_", "FILL_")))
        return logic / (self.rows * self.row_sites)

    def body_nets(self) -> dict:
        """instance -> {VPB: its row well's net, VNB: VGND} (the LVS reference's bodies)."""
        return {p.inst.name: {"VPB": WELL_NET[p.well], "VNB": "VGND"} for p in self.placed}

    def wells_text(self) -> str:
        """Row wells bottom to top, e.g. 'VVKKVV' (V: VPWR well, K: KAPWR well)."""
        return "".join("K" if w == "kapwr" else "V" for w in self.row_wells)


def _sites(cell_name: str) -> int:
    return int(cells.find(cell_name).stick_source().width)


def _tap_cells(design: Design) -> dict:
    """well -> the tap cell that ties a row's n-well to that net (checked against cell.yaml)."""
    fp = design.floorplan
    taps = {"kapwr": fp.tap} if fp.wells == "kapwr" else {"kapwr": fp.tap, "vpwr": fp.tap_vpwr}
    for well, name in taps.items():
        cell = cells.find(name)
        if cell.kind != "tap" or cell.well != well:
            raise AlkeepError(f"{design.path}: floorplan tap {name} must be a tap cell with well {well} "
                              f"(it is kind {cell.kind}, well {cell.well})")
    return taps


def instance_wells(design: Design) -> dict:
    """instance name -> the well it needs (cell.yaml `well`), after checking every cell's declared
    well against its netlist and in-cell ties: an always-on cell declared for a VPWR well would be
    placed in a switched row, so the tiler refuses it, naming the design file, line and instance."""
    out, problems = {}, {}
    for inst in design.module.instances:
        cell = cells.find(inst.cell)
        if inst.cell not in problems:
            problems[inst.cell] = cells.well_problems(cell)
        if problems[inst.cell]:
            raise AlkeepError(f"{design.path}:{inst.line}: {inst.name} ({inst.cell}) would sit in a "
                              f"{cell.well.upper()} well: {'; '.join(problems[inst.cell])}")
        out[inst.name] = cell.well if design.floorplan.wells == "split" else "kapwr"
    return out


def _pack(design: Design, instances: list, tap_cell: str, tap_span: int, capacity: int) -> list:
    """Rows of (instance, sites) in instance order, a tap (a placeholder Instance with no name)
    opening each row, wherever the cells since the last tap would span more than tap_span, and
    closing it."""
    fp = design.floorplan
    tap_w = _sites(tap_cell)
    rows, row, since_tap = [], [], 0

    def tap():
        nonlocal since_tap
        row.append((Instance(tap_cell, "", {}, 0), tap_w))
        since_tap = 0

    def close_row():
        nonlocal row
        if since_tap or len(row) == 1:
            tap()
        rows.append(row)
        row = []

    tap()
    for inst in instances:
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
    return rows


def _tap_row(tap_cell: str) -> list:
    w = _sites(tap_cell)
    return [(Instance(tap_cell, "", {}, 0), w), (Instance(tap_cell, "", {}, 0), w)]


def tile(design: Design) -> Tiling:
    """Pack the instances in order into rows (taps at both ends and wherever the cells since the
    last tap would span more than the tap distance), each row filled to `density` of its width;
    then spread each row: the spare sites go as fill into the gaps between its items, evenly
    (room for the router between cells). The tap distance is taken at `density`, so it still
    holds once the row is spread.

    Wells (floorplan `wells: split`): rows alternate R0 / MX, so rows 2k and 2k+1 (mirrored about
    their shared VPWR rail) share one n-well and rows mirrored about VGND keep their wells
    2 x 1.87 um apart (nwell.2a asks 1.27 between wells of different nets). The always-on cells
    (cell.yaml well: kapwr) are packed into rows of their own tapped by `tap` (VPB on KAPWR), the
    others into rows tapped by `tap_vpwr` (VPB on VPWR); each domain's rows come in whole pairs
    (a row of taps and fill evens them), and the pairs of both domains are stacked in the order of
    the mean design position of their instances, so each always-on pair lies beside the switched
    pairs it talks to. `wells: kapwr`: one domain, every row tapped by `tap`."""
    fp = design.floorplan
    r = load_rules()
    site_w = r.site_width
    every = fp.tap_every_um or 2 * min(r["LU.2"], r["LU.3"]) - 1.0
    tap_span = int(every / site_w * fp.density)        # sites of cells between two taps, packed
    capacity = int(fp.row_sites * fp.density)
    fills = sorted(((f, _sites(f)) for f in fp.fill), key=lambda t: -t[1])
    taps = _tap_cells(design)
    wells = instance_wells(design)
    groups = {w: [i for i in design.module.instances if wells[i.name] == w] for w in ("vpwr", "kapwr")}
    packed = {w: _pack(design, g, taps[w], tap_span, capacity) for w, g in groups.items() if g}
    if not packed:
        packed = {"kapwr": []}
    # Pairs of rows (one n-well each), per domain in instance order; then all pairs sorted by the
    # mean design position of the instances they hold, so the always-on cells sit beside the
    # switched cells they talk to (a tap-only pair keeps its place in its domain's order).
    order = {i.name: k for k, i in enumerate(design.module.instances)}
    pairs = []                                         # (key, well, rows)
    for well, block_rows in packed.items():
        for k in range(0, len(block_rows), 2):
            two = block_rows[k:k + 2]
            idx = [order[i.name] for row in two for i, _ in row if i.name]
            pairs.append((sum(idx) / len(idx) if idx else len(order), well, two))
    pairs.sort(key=lambda t: (t[0], t[1]))
    for _, well, two in pairs[:-1]:                    # a lone row below another pair: its pair
        if len(two) == 1:                              # mate is a row of taps (and fill)
            two.append(_tap_row(taps[well]))
    rows, row_wells = [], []
    for _, well, two in pairs:
        rows += two
        row_wells += [well] * len(two)
    while len(rows) < MIN_ROWS:      # rows of tap and fill only
        well = row_wells[-1] if row_wells else "kapwr"
        rows.append(_tap_row(taps[well]))
        row_wells.append(well)
    placed, extra = [], []
    for n, items in enumerate(rows):
        orient = "R0" if n % 2 == 0 else "MX"
        well = row_wells[n]
        spare = fp.row_sites - sum(w for _, w in items)
        x = 0
        for k, (inst, w) in enumerate(items):
            is_tap = not inst.name
            if is_tap:
                inst = Instance(inst.cell, f"TAP_{n}_{x}", {}, 0)
                extra.append(inst)
            placed.append(Placed(inst, n, x, w, orient, well, is_tap))
            x += w
            # after each item a gap of its width x (1/density - 1), so no span grows beyond
            # 1/density (the tap distance holds); what is left closes the row
            gap = min(spare, int(w * (1 / fp.density - 1))) if k < len(items) - 1 else fp.row_sites - x
            spare -= gap
            for name, fw in fills:
                while gap >= fw:
                    f = Instance(name, f"FILL_{n}_{x}", {}, 0)
                    extra.append(f)
                    placed.append(Placed(f, n, x, fw, orient, well))
                    x += fw
                    gap -= fw
    t = Tiling(Module(design.module.name, design.module.ports, design.module.inputs, design.module.outputs,
                      list(design.module.instances) + extra), placed, len(rows), fp.row_sites, row_wells)
    check_wells(t, design, taps)
    return t


def check_wells(t: Tiling, design: Design, taps: dict):
    """The tiling's well invariants: both rows of a pair (mirrored about VPWR, one n-well) are
    one domain; every row's taps are its domain's tap; every design instance sits in a row of the
    well its cell asks for."""
    wells = instance_wells(design)
    for n in range(0, t.rows - 1, 2):
        if t.row_wells[n] != t.row_wells[n + 1]:
            raise AlkeepError(f"{design.path}: rows {n} and {n + 1} share an n-well but are "
                              f"{t.row_wells[n]} and {t.row_wells[n + 1]}")
    for p in t.placed:
        if p.well != t.row_wells[p.row]:
            raise AlkeepError(f"{design.path}: {p.inst.name} in row {p.row} marked {p.well}")
        if p.tap and p.inst.cell != taps[p.well]:
            raise AlkeepError(f"{design.path}: {p.inst.name} ({p.inst.cell}) taps a {p.well} row")
        if p.inst.name in wells and wells[p.inst.name] != p.well:
            raise AlkeepError(f"{design.path}:{p.inst.line}: {p.inst.name} ({p.inst.cell}) needs a "
                              f"{wells[p.inst.name]} well, placed in {p.well} row {p.row}")


def placement_tcl(t: Tiling, fp: block.Floorplan) -> str:
    """odb calls that place every instance (FIRM) on the rows pnr.tcl made; and
    alkeep_body_connect: each instance's VPB to its row well's net (pnr.tcl calls it in place of
    the one VPB -> KAPWR rule)."""
    r = load_rules().template["site"]
    w, h = r["width"], r["height"]
    lines = ["# written by alkeep.tile: the tiler's placement. pnr.tcl places the taps before",
             "# pdngen (as tapcell does) and the other cells after it.",
             "proc alkeep_place {taps} {", "set block [ord::get_db_block]",
             "set dbu [$block getDbUnitsPerMicron]"]
    for taps in (1, 0):
        lines.append(f"if {{$taps == {taps}}} {{")
        for p in t.placed:
            if p.tap != bool(taps):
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
    lines += ["# the n-well (VPB) of each instance on its row's well net (tiler: wells per row pair)",
              "proc alkeep_body_connect {} {"]
    for p in t.placed:
        lines.append(f"add_global_connection -net {WELL_NET[p.well]} -inst_pattern {{^{p.inst.name}$}} "
                     "-pin_pattern {^VPB$} -power")
    lines.append("}")
    return "\n".join(lines) + "\n"


@dataclass
class TileReport:
    name: str
    rows: int
    row_sites: int
    area_um2: float
    utilization: float
    wells: str = ""                      # row wells bottom to top (K KAPWR, V VPWR)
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
                f"{self.area_um2:.1f} um2, utilization {self.utilization:.2f}, wells {self.wells or '-'}; route_drc="
                f"{self.pnr.route_drc if self.pnr else '-'} power_grid={grid} klayout_drc={self.klayout_drc} "
                f"magic_drc={self.magic_drc} lvs={'match' if not self.lvs else '; '.join(self.lvs)} "
                f"drt_iterations={len(self.pnr.drt_violations) if self.pnr else '-'} "
                f"[{' '.join(f'{k}={v:.1f}s' for k, v in self.seconds.items())}]")


def run(path, out: Path | None = None, progress=print, placer: str = "tiler") -> TileReport:
    """Tile (placer='tiler') or let OpenROAD place (placer='openroad') the design, route, sign off."""
    t0 = time.monotonic()
    design = load(path)
    name = design.module.name
    out = Path(out or OUT / (name if placer == "tiler" else f"{name}_openroad")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    used = sorted({i.cell for i in design.module.instances} | {design.floorplan.tap, *design.floorplan.fill}
                  | ({design.floorplan.tap_vpwr} if placer == "tiler" and design.floorplan.wells == "split" else set()))
    for c in used:
        if not cells.find(c).out(".lef").is_file():
            raise AlkeepError(f"cell {c} is not built (run: alkeep cells build)")
    site = load_rules().template["site"]
    if placer == "tiler":
        t = tile(design)
        module, rows = t.module, t.rows
        util = t.utilization()
        progress(f"tiled {name}: {len(t.placed)} instances in {rows} rows of {t.row_sites} sites "
                 f"(utilization {util:.2f}; row wells {t.wells_text()})")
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
    report = TileReport(name, rows, fp.sites, rows * fp.sites * site["width"] * site["height"], util,
                        wells=t.wells_text() if placer == "tiler" else "K" * rows)
    progress(f"openroad: {'routing the tiled placement' if ptcl else 'place and route'}")
    budget = max(block.OPENROAD_TIMEOUT, block.OPENROAD_SECONDS_PER_INSTANCE * len(module.instances))
    report.pnr = block.run_pnr(out, vpath, fp, placement_tcl=ptcl, timeout=budget)
    report.seconds["openroad"] = report.pnr.seconds
    progress(f"route: {report.pnr.route_drc} violations"
             + (" (the route of an earlier run of the same inputs, block.route_key)" if report.pnr.cached else "")
             + "; merging GDS")
    placed_cells = sorted(set(report.pnr.components.values()))
    report.gds = block.merge_gds(report.pnr.def_path, out / f"{name}.gds", placed_cells, top=name)
    progress("sign-off: KLayout deck, Magic DRC, LVS")
    t_signoff = time.monotonic()
    res = block.signoff_gds(report.gds, block.read_verilog(vpath), out,
                            body_nets=t.body_nets() if placer == "tiler" else None)
    report.klayout_drc, report.magic_drc = res["klayout"].count, res["magic"].count
    report.rules = {"klayout": res["klayout"].by_rule(), "magic": res["magic"].by_rule()}
    report.lvs = res["lvs"].reasons
    report.seconds["signoff"] = time.monotonic() - t_signoff
    report.lef = _macro_lef(out / "mag" / f"{name}.mag", out)
    report.seconds["total"] = time.monotonic() - t0
    (out / "report.txt").write_text(report.summary() + "\n")
    progress(report.summary())
    return report


def _macro_lef(mag: Path, out: Path) -> Path:
    run_magic(f"load {mag.stem}\nproperty LEFclass BLOCK\nlef write {out / mag.stem}.lef -hide\n",
              mag.parent, "lef")
    return out / f"{mag.stem}.lef"
