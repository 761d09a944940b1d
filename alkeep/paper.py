"""Document 1's Tables 1-3, read from the reference text at run time (not copied into the
project) for the side-by-side comparison in reports/scl.md.

The reference folder is $ALKEEP_REFERENCE or ../shared/reference beside the repository; its
INDEX.md names document 1's file. Tables are tab-separated lines after a 'Table N.' caption."""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import REPO
from .errors import AlkeepError


def reference_dir() -> Path:
    return Path(os.environ.get("ALKEEP_REFERENCE", REPO.parent / "shared" / "reference"))


def document1(folder: Path | None = None) -> Path:
    folder = Path(folder or reference_dir())
    index = folder / "INDEX.md"
    if not index.is_file():
        raise AlkeepError(f"reference index not found: {index} (set ALKEEP_REFERENCE)")
    m = re.search(r"^## Document 1: (\S+)", index.read_text(), re.M)
    if not m:
        raise AlkeepError(f"{index}: no '## Document 1: FILE' heading")
    return folder / m.group(1)


def _number(text: str) -> float:
    m = re.match(r"\s*([0-9.]+)", text)
    if not m:
        raise ValueError(text)
    return float(m.group(1))


def tables(path: Path) -> dict[int, dict]:
    """{n: {"caption", "header": [...], "rows": [[cells...]]}} for Tables 1-3 of the text."""
    lines = Path(path).read_text().splitlines()
    out = {}
    for k, line in enumerate(lines):
        m = re.match(r"^Table (\d)\. (.*)$", line.strip())
        if not m or int(m.group(1)) in out:
            continue
        rows = []
        for more in lines[k + 1:]:
            if not more.strip():
                if rows:
                    break
                continue
            if "\t" not in more:
                break
            rows.append([c.strip() for c in more.split("\t")])
        if len(rows) >= 2:
            out[int(m.group(1))] = {"caption": m.group(2), "header": rows[0], "rows": rows[1:]}
    missing = {1, 2, 3} - set(out)
    if missing:
        raise AlkeepError(f"{path}: tables {sorted(missing)} not found")
    return out


def rows_numeric(table: dict) -> list[dict]:
    """Table 1/2 rows as numbers: iss (their unit), power (their unit), delay, pdp (aJ)."""
    out = []
    for r in table["rows"]:
        iss, p, d, pdp = (_number(c) for c in r[:4])
        out.append({"iss": iss, "power": p, "delay": d, "pdp_aJ": pdp})
    return out
