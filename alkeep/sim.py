"""`alkeep sim`: the SCL benches (alkeep.scl) on the Magic-extracted netlists (C parasitics)
of every laid-out SCL cell variant, tails biased as in alkeep.scl; writes reports/scl.md."""
from pathlib import Path

import re

from . import REPO, cells, check, extract, paper, scl
from .errors import AlkeepError

REPORT = REPO / "reports" / "scl.md"


def extracted(cell) -> Path:
    """Build the cell's layout and views, then extract it with parasitic capacitance."""
    check.build_cell(cell)
    return extract.extract_pex(cell.out(".mag"), cell.name, cell.build)


def laid_out_scl(names=None) -> list:
    """SCL cell variants with a layout (all of them, or `names`, which must be such cells)."""
    if names:
        chosen = [cells.find(n) for n in names]
        for c in chosen:
            if c.kind != "scl":
                raise AlkeepError(f"{c.name} is a {c.kind} cell, not an SCL cell")
            if c.pending:
                raise AlkeepError(f"{c.name}: layout pending (cells/{c.base}/cell.yaml); no extracted netlist")
        return chosen
    # the chain benches need an input the output follows: an edge-triggered flop (scl_dff) is
    # signed off by its truth table; its latches are measured as scl_latch
    return [c for c in (cells.find(n) for n in cells.names()) if c.kind == "scl" and scl.chainable(c)]


def run(names=None, corners=("tt", "ss"), iss=("1n", "10n", "100n"), out_md=REPORT, jobs=2,
        progress=print, truth=True, kit_compare=True, temps=(27.0,), bias_check=True) -> dict:
    selected = laid_out_scl(names)
    if not selected:
        raise AlkeepError("no SCL cell has a layout yet (every cells/scl_*/cell.yaml says layout: pending)")
    bias = cells.find("scl_bias")
    bias_net = None
    if not bias.pending:
        progress("extracting scl_bias")
        bias_net = extracted(bias)
    setups = {}
    for c in selected:
        progress(f"extracting {c.name}")
        s = scl.setup_for(c, extracted(c))
        if bias_net:
            s.bias_netlist = bias_net
        setups[c.name] = s
    summary = scl.sim_report(corners=corners, iss_list=iss, out_md=out_md, progress=progress, jobs=jobs,
                             truth=truth, setups=setups, source="Magic-extracted (C)", temps=temps,
                             bias_check=bias_check)
    kit = {}
    if kit_compare:
        from . import kitcells
        progress("kit cells at tt 25 C (our ngspice run of the kit SPICE)")
        kit = kitcells.measure(sorted(set(KIT_PEERS.values())), corner="tt", temp=25)
    text = Path(out_md).read_text() + paper_section(summary) + kit_section(summary, kit)
    Path(out_md).write_text(text)
    summary["kit"] = kit
    return summary


# the nearest sky130_fd_sc_hd cell of each SCL function (an SCL gate gives both polarities)
KIT_PEERS = {"scl_buf": "sky130_fd_sc_hd__buf_2", "scl_nand2": "sky130_fd_sc_hd__and2_1",
             "scl_xor2": "sky130_fd_sc_hd__xor2_1", "scl_mux2": "sky130_fd_sc_hd__mux2_1",
             "scl_latch": "sky130_fd_sc_hd__dlxtp_1", "scl_dff": "sky130_fd_sc_hd__dfxtp_1"}
_PREFIX = {"p": 1e-12, "n": 1e-9, "μ": 1e-6, "u": 1e-6, "m": 1e-3}


def _unit(header: str) -> float:
    """SI factor of a column header such as 'Delay (p sec)' or 'Power Dissipation (μ W)'."""
    m = re.search(r"\(\s*([pnμum]?)\s*(A|W|sec)\s*\)", header)
    if not m:
        raise AlkeepError(f"no unit in table header '{header}'")
    return _PREFIX.get(m.group(1), 1.0)


def _ours(summary, load, corner="tt"):
    return sorted((r for r in summary["results"] if "error" not in r and r["corner"] == corner
                   and r["cell"] == f"scl_buf_{load}_t1"), key=lambda r: r["iss"])


def paper_section(summary) -> str:
    """Document 1's Tables 1-3 beside our scl_buf (t1) at tt, read from the reference text."""
    lines = ["", "## Beside document 1 (Tables 1-3)", ""]
    try:
        doc = paper.document1()
        tabs = paper.tables(doc)
    except AlkeepError as exc:
        return "\n".join(lines + [f"Not compared: {exc}", ""])
    lines += [f"Read at run time from {doc.name} (not copied here). Ours: scl_buf t1 at tt, extracted; "
              "document 1 does not state its process or VDD. Implied VDD = P / ISS is compared, not "
              "used as a pass mark (Table 2's changes from row to row).", ""]
    for n, load, what in ((1, "dt", "DTSCL"), (2, "cm", "current-mirror SCL")):
        t = tabs[n]
        fi, fp, fd = (_unit(h) for h in t["header"][:3])
        lines += [f"Table {n} ({what}): {t['caption']}", "",
                  "| source | ISS | P | tp | PDP | implied VDD |", "|---|---|---|---|---|---|"]
        for r in paper.rows_numeric(t):
            iss, p, d = r["iss"] * fi, r["power"] * fp, r["delay"] * fd
            lines.append(f"| document 1 | {scl.fmt_si(iss, 'A')} | {scl.fmt_si(p, 'W')} | {scl.fmt_si(d, 's')} | "
                         f"{r['pdp_aJ']:.0f} aJ | {p / iss:.2f} V |")
        ours = _ours(summary, load)
        if not ours:
            lines.append(f"| ours (scl_buf_{load}_t1) | not measured here (no extracted {load} cell in this run) | | | | |")
        for r in ours:
            lines.append(f"| ours scl_buf_{load}_t1 | {scl.fmt_si(r['iss'], 'A')} | {scl.fmt_si(r['power'], 'W')} | "
                         f"{scl.fmt_si(r['tp'], 's')} | {r['pdp'] * 1e18:.0f} aJ | {r['power'] / r['iss']:.2f} V |")
        lines.append("")
    t3 = tabs[3]
    lines += ["Table 3 (" + t3["caption"] + "):", "", "| " + " | ".join(t3["header"]) + " |",
              "|" + "---|" * len(t3["header"])]
    lines += ["| " + " | ".join(r) + " |" for r in t3["rows"]]
    for load in ("dt", "cm"):
        for r in _ours(summary, load):
            lines.append(f"| ours scl_buf_{load}_t1 | {scl.fmt_si(r['iss'], 'A')} | {scl.fmt_si(r['power'], 'W')} | "
                         f"{scl.fmt_si(r['tp'], 's')} | {r['pdp'] * 1e18:.0f} |")
    lines.append("")
    return "\n".join(lines)


def kit_section(summary, kit: dict) -> str:
    """Each SCL function's t1 cm variant at tt beside its nearest kit cell (kitcells: same
    ngspice, kit SPICE). Delay at fan-out 1 for both. SCL energy per transition = P x tp (the
    energy a gate spends in one delay: eq. 6's PDP); its static current is the tail's."""
    if not kit:
        return ""
    lines = ["", "## Beside the kit (tt)", "",
             "Ours: t1 cm variant, extracted, 27 C, delay at fan-out 1 (a copy of itself), energy per "
             "transition = P x tp, static = tail current. Kit: sky130_fd_sc_hd by our ngspice run of "
             "its SPICE at 25 C (alkeep.kitcells), delay at fan-out 1, energy per output transition, "
             "static = mean over input states. Areas: our stick width x 4.08; kit LEF SIZE.", "",
             "| cell | ISS | area um2 | x kit | tp | energy | static | kit cell | kit area | kit tp | kit energy | kit static |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for base, peer in KIT_PEERS.items():
        k = kit.get(peer)
        rows = [r for r in summary["results"] if "error" not in r and r["corner"] == "tt"
                and r["cell"] == f"{base}_cm_t1"]
        if not rows or not k:
            continue
        area = cells.find(f"{base}_cm_t1").stick_source().width * 0.46 * 4.08
        for r in sorted(rows, key=lambda r: r["iss"]):
            lines.append(f"| {r['cell']} | {scl.fmt_si(r['iss'], 'A')} | {area:.1f} | {area / k['area_um2']:.1f} | "
                         f"{scl.fmt_si(r['tp'], 's')} | {scl.fmt_si(r['pdp'], 'J')} | {scl.fmt_si(r['i_tail'], 'A')} | "
                         f"{peer.replace('sky130_fd_sc_hd__', '')} | {k['area_um2']:.2f} | "
                         f"{scl.fmt_si(k.get('delay_fo1_s'), 's')} | {scl.fmt_si(k.get('energy_J'), 'J')} | "
                         f"{scl.fmt_si(k.get('static_mean_A'), 'A')} |")
    lines.append("")
    return "\n".join(lines)
