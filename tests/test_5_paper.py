"""Document 1's Tables 1-3 read by alkeep.paper (fixture: an excerpt, tests/fixtures/reference)."""
from pathlib import Path

import pytest

from alkeep import paper, sim
from alkeep.errors import AlkeepError

FIX = Path(__file__).parent / "fixtures" / "reference"


def test_tables_parse_with_units():
    t = paper.tables(paper.document1(FIX))
    assert [len(t[n]["rows"]) for n in (1, 2, 3)] == [3, 4, 3]
    t1 = paper.rows_numeric(t[1])
    assert t1[0] == {"iss": 1.0, "power": 0.1096, "delay": 5200.0, "pdp_aJ": 569.71}
    assert [sim._unit(h) for h in t[1]["header"][:3]] == [1e-12, 1e-9, 1e-9]
    assert [sim._unit(h) for h in t[2]["header"][:3]] == [1e-3, 1e-6, 1e-12]
    # Table 2's implied VDD (P / ISS) changes from row to row: 1.64 V at 10 uA, 0.84 V at 10 mA
    t2 = paper.rows_numeric(t[2])
    assert round(t2[0]["power"] * 1e-6 / (t2[0]["iss"] * 1e-3), 2) == 1.64


def test_missing_reference_is_named(tmp_path):
    with pytest.raises(AlkeepError, match="INDEX.md"):
        paper.document1(tmp_path)
    (tmp_path / "INDEX.md").write_text("## Document 1: d.txt\n")
    (tmp_path / "d.txt").write_text("Table 1. only one table\n\na\tb\nc\td\n")
    with pytest.raises(AlkeepError, match=r"tables \[2, 3\] not found"):
        paper.tables(paper.document1(tmp_path))
