"""`alkeep sim`: the SCL benches (alkeep.scl) on the Magic-extracted netlists (C parasitics)
of every laid-out SCL cell variant, tails biased as in alkeep.scl; writes reports/scl.md."""
from pathlib import Path

from . import REPO, cells, check, extract, scl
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
    return [cells.find(n) for n in cells.names() if cells.find(n).kind == "scl"]


def run(names=None, corners=("tt", "ss"), iss=("1n", "10n", "100n"), out_md=REPORT, jobs=2,
        progress=print, truth=True) -> dict:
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
    return scl.sim_report(corners=corners, iss_list=iss, out_md=out_md, progress=progress, jobs=jobs,
                          truth=truth, setups=setups, source="Magic-extracted (C)")
