"""Netgen LVS with the kit setup; a strict verdict (netgen's json has no pass flag)."""
import json
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from ..errors import AlkeepError

MATCH = "Circuits match uniquely"
PROPERTY_ERRORS = "Property errors were found"
PIN_FAILURE = "failed pin matching"


@dataclass
class LvsResult:
    passed: bool
    reasons: list = field(default_factory=list)   # why it failed, one line each
    report: Path | None = None                    # netgen comparison output
    json_path: Path | None = None
    seconds: float = 0.0

    @property
    def reason(self) -> str:
        return "; ".join(self.reasons)


def lvs(layout_spice, layout_cell: str, schematic_spice, schematic_cell: str,
        report_path) -> LvsResult:
    """Compare layout_cell (extracted) with schematic_cell (reference)."""
    lay, sch = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    for path in (lay, sch):
        if not path.is_file():
            raise AlkeepError(f"LVS input not found: {path}")
    report = Path(report_path).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    json_path = report.with_suffix(".json")
    report.unlink(missing_ok=True)
    json_path.unlink(missing_ok=True)
    cmd = [pdk.tool("netgen"), "-batch", "lvs", f"{lay} {layout_cell}", f"{sch} {schematic_cell}",
           str(pdk.netgen_setup()), str(report), "-json"]
    start = time.monotonic()
    proc = subprocess.run(cmd, cwd=report.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    seconds = time.monotonic() - start
    report.with_suffix(".log").write_text(proc.stdout + proc.stderr)
    if not report.is_file():
        raise AlkeepError(f"netgen wrote no report {report} (exit {proc.returncode})")
    reasons = verdict(report.read_text(), json_path)
    return LvsResult(not reasons, reasons, report, json_path, seconds)


def verdict(text: str, json_path: Path) -> list[str]:
    """Reasons the comparison fails; empty means PASS."""
    reasons = []
    if MATCH not in text:
        final = [l.strip() for l in text.splitlines() if l.startswith("Final result")]
        reasons.append(f"no '{MATCH}' ({final[-1] if final else 'no final result'})")
    if PROPERTY_ERRORS in text:
        reasons.append(PROPERTY_ERRORS + ": " + _property_lines(text))
    if PIN_FAILURE in text:
        reasons.append("Top level cell failed pin matching: " + _pin_lines(text))
    if not json_path.is_file():
        return reasons + [f"netgen wrote no json {json_path}"]
    for entry in json.loads(json_path.read_text()):
        name = entry.get("name", ["?"])[0]
        for key in ("badnets", "badelements"):
            if entry.get(key):
                reasons.append(f"{name}: {len(entry[key])} {key}: {json.dumps(entry[key])[:300]}")
        if entry.get("properties"):
            reasons.append(f"{name}: property mismatch: {json.dumps(entry['properties'])[:300]}")
    return reasons


def _property_lines(text: str) -> str:
    lines = [" ".join(l.split()) for l in text.splitlines() if " vs. " in l or "circuit1:" in l]
    return " / ".join(lines[:6]) or "see report"


def _pin_lines(text: str) -> str:
    lines = [" ".join(l.split()) for l in text.splitlines() if "**Mismatch**" in l and "|" in l]
    return " / ".join(lines[:6]) or "see report"


def port_groups(ext_path) -> list[set]:
    """Which ports of a cell share a net, from Magic's .ext (its `port` and `equiv` lines).

    Used for cells with no devices (tap, fill), where netgen has nothing to compare."""
    ports, parent = [], {}

    def find(x):
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x

    for line in Path(ext_path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["port"]:
            ports.append(words[1].strip('"'))
        elif words[:1] == ["equiv"]:
            parent[find(words[1].strip('"'))] = find(words[2].strip('"'))
    groups = {}
    for p in ports:
        groups.setdefault(find(p), set()).add(p)
    return sorted(groups.values(), key=lambda g: sorted(g))


def joins_verdict(ext_path, ports, joins) -> list[str]:
    """Reasons the port nets differ from the expected ones (`joins`: lists of ports on one net)."""
    want = {frozenset(g) for g in joins}
    joined = set().union(*want) if want else set()
    want |= {frozenset([p]) for p in ports if p not in joined}
    got = {frozenset(g) for g in port_groups(ext_path)}
    reasons = [f"ports {'+'.join(sorted(g))} should share one net" if len(g) > 1 else
               f"port {next(iter(g))} should be a net of its own" for g in want - got]
    reasons += [f"layout nets {'+'.join(sorted(g))} differ from the definition" for g in got - want]
    return reasons


def joined_reference(sch_spice, cell: str, layout_ports: list, joins, out_path) -> Path:
    """A copy of the schematic netlist with each group of `joins` made one net, named as the
    layout names it (Magic keeps one port of ports that share a net and drops the others):
    the reference for a cell whose layout ties supplies together (an in-cell tap). The joins
    themselves are checked on the extraction by joins_verdict; this copy lets netgen compare
    the devices. Every group must keep exactly one of its ports in the layout."""
    import re
    rename = {}
    for group in joins:
        kept = [p for p in group if p in layout_ports]
        if len(kept) != 1:
            raise AlkeepError(f"{cell}: layout ports {' '.join(layout_ports)} keep {len(kept)} of the joined "
                              f"ports {'+'.join(group)} (expected one)")
        rename.update({p: kept[0] for p in group if p != kept[0]})
    text = re.sub(r"\n\+", " ", Path(sch_spice).read_text())
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            line = " ".join(words[:2] + [w for w in words[2:] if w not in rename])
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and not words[0].startswith("*"):
            line = " ".join(rename.get(w, w) for w in words)
        out.append(line)
    Path(out_path).write_text("\n".join(out) + "\n")
    return Path(out_path)
