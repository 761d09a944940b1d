"""The `alkeep` command."""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import REPO, cells, pdk
from .errors import AlkeepError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alkeep", description="Alkeep SCL cell library for SKY130")
    sub = parser.add_subparsers(dest="command", required=True)
    c = sub.add_parser("cells", help="build or check cells").add_subparsers(dest="action", required=True)
    b = c.add_parser("build", help="netlists, layouts and views of every cell, then their sign-off")
    b.add_argument("names", nargs="*", help="cells (default: all)")
    b.add_argument("--jobs", type=int, default=2)
    b.add_argument("--no-signoff", action="store_true", help="only build the views")
    b.add_argument("--keep-scl-liberty", action="store_true",
                   help="leave the SCL Liberty views as committed (their sweeps take minutes each)")
    k = c.add_parser("check", help="Magic DRC, KLayout DRC, netgen LVS and extracted simulation of cells")
    k.add_argument("names", nargs="+", metavar="CELL")
    k.add_argument("--jobs", type=int, default=2)
    c.add_parser("list", help="list the cells")
    pic = c.add_parser("picture", help="render docs/template.png from built cells")
    pic.add_argument("--out", default=str(REPO / "docs" / "template.png"))
    sm = sub.add_parser("sim", help="SCL benches on the extracted netlists (reports/scl.md)")
    sm.add_argument("--corners", default="tt,ss", help="comma-separated, e.g. tt,ss")
    sm.add_argument("--iss", default="1n,10n,100n", help="unit tail currents, e.g. 1n,10n,100n")
    sm.add_argument("--cells", default="", help="comma-separated SCL cell variants (default: all laid out)")
    sm.add_argument("--jobs", type=int, default=2)
    sm.add_argument("--out", default=None, help="report path (default reports/scl.md)")
    tl = sub.add_parser("tile", help="tile a macro from its YAML, route it with OpenROAD, sign it off")
    tl.add_argument("design", help="design YAML (e.g. tests/cases/lfsr16.yaml)")
    tl.add_argument("--placer", choices=("tiler", "openroad"), default="tiler",
                    help="our deterministic tiler (default) or OpenROAD's placer")
    sl = sub.add_parser("sleep-leak", help="the macro's sleep current by rail beside the kit's LFSR (reports/sleep-leak.md)")
    sl.add_argument("design", help="design name in tests/cases (e.g. lfsr16)")
    sl.add_argument("--corners", default="tt,ss", help="comma-separated corners")
    sl.add_argument("--temps", default="25", help="comma-separated temperatures in C, each at every corner (e.g. 25,125)")
    sl.add_argument("--iss", default="10n", help="unit tail current while awake")
    sl.add_argument("--no-transient", action="store_true",
                    help="asleep currents only, without the sleep/retain/wake transient (over an hour for lfsr16)")
    sub.add_parser("corners", help="ff, -40 C, 125 C benches and the kit baseline (reports/corners.md)")
    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            return _cells(args)
        if args.command == "sim":
            from . import sim
            kw = {"out_md": args.out} if args.out else {}
            summary = sim.run([c for c in args.cells.split(",") if c] or None, corners=_csv(args.corners),
                              iss=_csv(args.iss), jobs=args.jobs, progress=_progress, **kw)
            from .scl import pass_mark_misses
            misses = pass_mark_misses(summary["results"])
            for m in misses:
                _progress(f"MISS {m}")
            _progress(f"{'FAIL' if misses else 'PASS'}: {len(summary['results']) - len(misses)} of "
                      f"{len(summary['results'])} points meet every pass mark")
            return 1 if misses else 0
        if args.command == "tile":
            from . import tile
            return 0 if tile.run(args.design, progress=_progress, placer=args.placer).passed else 1
        if args.command == "sleep-leak":
            from . import scl, sleepleak
            res = sleepleak.run(args.design, [(c, t) for c in _csv(args.corners) for t in _numbers(args.temps)],
                                scl.parse_current(args.iss), progress=_progress, transient=not args.no_transient)
            return 0 if all(r["passed"] for r in res["rows"]) else 1
        if args.command == "corners":
            from . import corners
            corners.run(progress=_progress)
            return 0
    except AlkeepError as exc:
        print(f"alkeep: error: {exc}", file=sys.stderr)
        return 2
    return 0


def _library_report(result):
    """The every-cell block routed and signed off, the kit peers measured, reports/library.md."""
    from . import block, kitcells, library_report
    _progress("every-cell block: OpenROAD place and route, sign-off")
    try:
        blk = block.run()
        _progress(blk.summary())
    except AlkeepError as exc:
        _progress(f"every-cell block failed: {exc}")
        blk = None
    peers = sorted({f"sky130_fd_sc_hd__{p}" for p in library_report.KIT_PEER.values() if p})
    _progress(f"kit peers: {len(peers)} cells at tt 25 C")
    kit = kitcells.measure(peers, corner="tt", temp=25)
    library_report.write(result, blk, kit)
    _progress(f"wrote {library_report.REPORT}")


def _csv(text):
    items = [t.strip() for t in text.split(",") if t.strip()]
    if not items:
        raise AlkeepError(f"empty list '{text}'")
    return items


def _numbers(text):
    try:
        return [float(t) for t in _csv(text)]
    except ValueError:
        raise AlkeepError(f"not a list of numbers: '{text}'") from None


def _progress(msg):
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _cells(args):
    if args.action == "list":
        print("\n".join(cells.names()))
        return 0
    if args.action == "picture":
        from .render import template_picture
        print(template_picture(args.out))
        return 0
    for tool in pdk.TOOLS + ("iverilog",):
        pdk.tool(tool)
    pdk.pdk_root()
    from . import check, report
    names = args.names or cells.names()
    selected = [cells.find(n) for n in names]
    needed = {c.name: c for c in selected}
    needed.setdefault(check.TAP, cells.find(check.TAP))
    t0 = time.monotonic()
    _progress(f"building {len(needed)} cells")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for cell, secs in zip(needed.values(), pool.map(check.build_cell, needed.values())):
            _progress(f"built {cell.name} ({secs['build']:.1f} s)")
    if args.action == "build" and args.no_signoff:
        return 0
    whole = args.action == "build" and not args.names
    workdir = None if whole else check.SIGNOFF / ("check_" + "_".join(sorted(names)))[:100]
    result = check.signoff(selected, progress=_progress, jobs=args.jobs, array=whole or len(selected) > 1,
                           workdir=workdir)
    if whole:
        from . import liberty, views
        views.write_library_views(selected)
        _progress("liberty: tt and ss")
        liberty.write_views(progress=_progress, jobs=args.jobs, scl=not args.keep_scl_liberty)
    result["total_seconds"] = time.monotonic() - t0
    report.write(result, whole_library=whole)
    if whole:
        _library_report(result)
    failed = [r.name for r in result["cells"].values() if not r.passed]
    arr = result["array"]
    if arr:
        _progress(f"{'PASS' if arr['magic_drc'] == 0 and arr['klayout_drc'] == 0 else 'FAIL'} abutment array: "
                  f"magic_drc={arr['magic_drc']} klayout_drc={arr['klayout_drc']}")
        if arr["magic_drc"] or arr["klayout_drc"]:
            failed.append("abutment_array")
    _progress(f"{len(selected) - len([f for f in failed if f != 'abutment_array'])}/{len(selected)} cells pass; "
              f"{result['total_seconds']:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
