"""`alkeep sleep-leak lfsr16`: the tiled macro, Magic-extracted, through alkeep.macro's
sleep/retain/wake transient per corner; its sleep current by rail beside the same LFSR built from
sky130_fd_sc_hd (alkeep.kitlfsr: synthesized, placed and routed by ORFS, Magic-extracted, DC
leakage of its states). Writes reports/sleep-leak.md."""
from __future__ import annotations

import time
from pathlib import Path

from . import BUILD, REPO, design, kitlfsr, macro, scl, tile
from .errors import AlkeepError

REPORT = REPO / "reports" / "sleep-leak.md"
DESIGNS = REPO / "tests" / "cases"
TARGETS = {25.0: 0.2, 125.0: 0.1}      # ours / kit at tt (the brief's targets)


def design_path(name: str) -> Path:
    path = DESIGNS / f"{name}.yaml"
    if not path.is_file():
        raise AlkeepError(f"no design '{name}' ({path} not found)")
    return path


def netlist(name: str, progress=print, out: Path | None = None,
            require_signoff: bool = True) -> tuple[Path, tile.TileReport, macro.Lfsr]:
    """Tile, route and sign off the macro; flat extraction with C as a bench subckt; its model."""
    lfsr = macro.lfsr_of(design.load(design_path(name)))
    rep = tile.run(design_path(name), out=out, progress=progress)
    if require_signoff and not rep.passed:
        raise AlkeepError(f"{name}: the tiled macro does not sign off: {rep.summary()}")
    wd = (Path(out) if out else BUILD / "macro" / name) / "extract"
    wd.mkdir(parents=True, exist_ok=True)
    flat = kitlfsr.extract(rep.gds, wd, top=name)
    return macro.bench_netlist(flat, wd / f"{name}_bench.spice", lfsr), rep, lfsr


def run(name: str = "lfsr16", points=(("tt", 25.0), ("ss", 25.0)), iss: float = 1e-8,
        progress=print, out_md: Path = REPORT) -> dict:
    t0 = time.monotonic()
    net, rep, lfsr = netlist(name, progress)
    rows = []
    for corner, temp in points:
        progress(f"{name}: sleep/retain/wake transient, {corner} {temp:g} C, ISS {iss:g} A")
        r = macro.run(net, corner, iss, temp, lfsr=lfsr, workdir=BUILD / "macro" / name / f"tran_{corner}_{temp:g}C")
        kit = kitlfsr.kit_lfsr_leakage(corner, temp)
        r["kit_sleep"] = kit["mean_nA"] * 1e-9
        r["ratio"] = r["i_kapwr_total"] / r["kit_sleep"]
        rows.append(r)
        progress(f"  function {'pass' if r['passed'] else 'FAIL: ' + '; '.join(r['failures'][:2])}; sleep "
                 f"KAPWR {scl.fmt_si(r['i_kapwr_total'], 'A')} (VPWR via headers {scl.fmt_si(r['i_vpwr_via_headers'], 'A')}), "
                 f"kit {scl.fmt_si(r['kit_sleep'], 'A')}, ratio {r['ratio']:.3f}")
    write_report(name, rep, rows, out_md, time.monotonic() - t0)
    return {"tile": rep, "rows": rows}


def write_report(name, rep, rows, out_md, seconds):
    lines = [f"# {name}: sleep leakage beside sky130_fd_sc_hd", "",
             f"Written by `alkeep sleep-leak {name}` in {seconds:.0f} s. Ours: tests/cases/{name}.yaml tiled by "
             "`alkeep tile` (routed by OpenROAD, signed off), flattened and Magic-extracted with C; one "
             "ngspice transient per corner (alkeep.macro): reset, clock, save, sleep, wake, restore, clock on, "
             "every state compared with the reference model. Sleep current: mean over the second half of the "
             "sleep phase. Kit: the same LFSR from sky130_fd_sc_hd (alkeep.kitlfsr), mean DC leakage of its states.", "",
             f"Macro: {rep.rows} rows x {rep.row_sites} sites, {rep.area_um2:.0f} um2; sign-off: {rep.summary()}", "",
             "| corner | T (C) | function | VPWR asleep | KAPWR asleep (total) | of it into VPWR (headers) | always-on | "
             "IREF asleep | kit LFSR | ratio | target | active (KAPWR) | wake time | wake energy |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        target = TARGETS.get(r["temp"]) if r["corner"] == "tt" else None
        lines.append(
            f"| {r['corner']} | {r['temp']:g} | {'pass' if r['passed'] else 'FAIL'} | {r['vpwr_asleep']:.3f} V | "
            f"{scl.fmt_si(r['i_kapwr_total'], 'A')} | {scl.fmt_si(r['i_vpwr_via_headers'], 'A')} | "
            f"{scl.fmt_si(r['i_always_on'], 'A')} | {scl.fmt_si(r['i_iref'], 'A')} | {scl.fmt_si(r['kit_sleep'], 'A')} | "
            f"{r['ratio']:.3f} | {('<= ' + str(target)) if target else '-'} | {scl.fmt_si(r['i_active'], 'A')} at "
            f"{1 / r['period'] / 1e3:.0f} kHz | {scl.fmt_si(r['t_wake'], 's')} | {scl.fmt_si(r['e_wake'], 'J')} |")
    for r in rows:
        if r["failures"]:
            lines += ["", f"Failures ({r['corner']} {r['temp']:g} C): " + "; ".join(r["failures"][:5])]
    Path(out_md).write_text("\n".join(lines) + "\n")
