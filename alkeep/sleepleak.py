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
        progress=print, out_md: Path = REPORT, transient: bool = True) -> dict:
    """Per point: the settled asleep currents by rail (macro.asleep) beside the kit LFSR's, and,
    with `transient`, the sleep/retain/wake transient (function, active current, wake time and
    energy; over an hour for lfsr16)."""
    t0 = time.monotonic()
    net, rep, lfsr = netlist(name, progress)
    rows = []
    for corner, temp in points:
        progress(f"{name}: settled asleep currents, {corner} {temp:g} C")
        r = macro.asleep(net, corner, temp, lfsr=lfsr, workdir=BUILD / "macro" / name / f"asleep_{corner}_{temp:g}C")
        kit = kitlfsr.kit_lfsr_leakage(corner, temp, progress)
        r["kit_sleep"] = kit["mean_nA"] * 1e-9
        r["ratio"] = r["i_kapwr_total"] / r["kit_sleep"]
        r["tran"] = None
        progress(f"  KAPWR {scl.fmt_si(r['i_kapwr_total'], 'A')} (into VPWR via headers "
                 f"{scl.fmt_si(r['i_vpwr_via_headers'], 'A')}), VPWR {r['vpwr_asleep']:.3f} V, kit "
                 f"{scl.fmt_si(r['kit_sleep'], 'A')}, ratio {r['ratio']:.3f}"
                 + (f"; {len(r['latches_lost'])} retention latches unresolved" if r["latches_lost"] else ""))
        if transient:
            progress(f"{name}: sleep/retain/wake transient, {corner} {temp:g} C, ISS {iss:g} A (lfsr16: over an hour)")
            tr = macro.run(net, corner, iss, temp, lfsr=lfsr, workdir=BUILD / "macro" / name / f"tran_{corner}_{temp:g}C")
            r["tran"] = tr
            progress(f"  function {'pass' if tr['passed'] else 'FAIL: ' + '; '.join(tr['failures'][:2])}; "
                     f"active {scl.fmt_si(tr['i_active'], 'A')}, wake {scl.fmt_si(tr['t_wake'], 's')}")
        r["passed"] = not macro.asleep_failures(r) and (r["tran"] is None or r["tran"]["passed"])
        rows.append(r)
    write_report(name, rep, rows, out_md, time.monotonic() - t0)
    return {"tile": rep, "rows": rows}


def write_report(name, rep, rows, out_md, seconds):
    lines = [f"# {name}: sleep leakage beside sky130_fd_sc_hd", "",
             f"Written by `alkeep sleep-leak {name}` in {seconds:.0f} s. Ours: tests/cases/{name}.yaml tiled by "
             "`alkeep tile` (routed by OpenROAD, signed off), flattened and Magic-extracted with C. Asleep "
             "currents (alkeep.macro.asleep): the macro held asleep (sleep high, every other input low, IREF "
             "off) for 2 ms from an initial state with each retention latch set, averaged over the second ms. "
             "Kit: the same LFSR from sky130_fd_sc_hd (alkeep.kitlfsr), mean DC leakage of its states, same "
             "models and corner.", "",
             f"Macro: {rep.rows} rows x {rep.row_sites} sites, {rep.area_um2:.0f} um2; sign-off: {rep.summary()}", "",
             "| corner | T (C) | KAPWR asleep (total) | into VPWR (headers) | always-on rest | VPWR asleep (drift over 1 ms) | "
             "kit LFSR | ratio | target |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        target = TARGETS.get(r["temp"]) if r["corner"] == "tt" else None
        lines.append(
            f"| {r['corner']} | {r['temp']:g} | {scl.fmt_si(r['i_kapwr_total'], 'A')} | "
            f"{scl.fmt_si(r['i_vpwr_via_headers'], 'A')} | {scl.fmt_si(r['i_always_on'], 'A')} | "
            f"{r['vpwr_asleep']:.3f} V ({r['vpwr_drift'] * 1e3:+.0f} mV) | {scl.fmt_si(r['kit_sleep'], 'A')} | "
            f"{r['ratio']:.3f} | {('<= ' + str(target) + (' met' if r['ratio'] <= target else ' MISSED')) if target else '-'} |")
    trans = [r for r in rows if r["tran"]]
    if trans:
        lines += ["", "Sleep/retain/wake transient (alkeep.macro.run): reset, clock, save, sleep 2 ms, wake, "
                  "restore, clock on, every state compared with the reference model.", "",
                  "| corner | T (C) | function | states checked | active (KAPWR) | wake time | wake energy | KAPWR asleep in the transient |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in trans:
            tr = r["tran"]
            lines.append(f"| {r['corner']} | {r['temp']:g} | {'pass' if tr['passed'] else 'FAIL'} | {len(tr['rows'])} | "
                         f"{scl.fmt_si(tr['i_active'], 'A')} at {1 / tr['period'] / 1e3:.0f} kHz | "
                         f"{scl.fmt_si(tr['t_wake'], 's')} | {scl.fmt_si(tr['e_wake'], 'J')} | {scl.fmt_si(tr['i_kapwr_total'], 'A')} |")
        for r in trans:
            if r["tran"]["failures"]:
                lines += ["", f"Failures ({r['corner']} {r['temp']:g} C): " + "; ".join(r["tran"]["failures"][:5])]
    Path(out_md).write_text("\n".join(lines) + "\n")
