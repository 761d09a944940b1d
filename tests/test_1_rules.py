"""Level 1: the rules data file: every value has a kit rule ID, and the template is consistent."""
import re

import yaml

from alkeep import rules

ID = re.compile(r"^(difftap|nsd|hvtp|poly|licon|li|ct|met1|via|met2|via2|nwell|LU)\.[0-9]+[a-z]?$")


def test_every_rule_has_a_kit_id_and_value():
    data = yaml.safe_load(rules.RULES_FILE.read_text())
    for rule_id, entry in data["rules"].items():
        assert ID.match(rule_id), rule_id
        assert isinstance(entry["value"], (int, float)) and entry["value"] > 0, rule_id
        assert entry["what"], rule_id


def test_template_grid():
    r = rules.load()
    assert r.row_height == 4.08 and r.site_width == 0.46
    assert r.template["tracks"]["count"] * r.track_pitch == r.row_height
    assert 2 * r.column_pitch == r.site_width
    # a contacted gate fits the column pitch: licon half + licon.11 + half gate
    assert r["licon.1"] / 2 + r["licon.11"] + r["poly.1a"] / 2 <= r.column_pitch
    # licon pitch equals the track pitch, so one contact per track is legal
    assert abs(r["licon.1"] + r["licon.2"] - r.track_pitch) < 1e-9


def test_implant_split_leaves_device_room():
    r = rules.load()
    t = r.template
    assert t["nwell_bottom"] - r["difftap.9"] >= r.y(3)        # ndiff up to track 3 fits
    assert t["nwell_bottom"] + r["difftap.8"] <= r.y(7)        # pdiff from track 7 fits
    for name, rail in t["met2_rails"].items():
        assert rail["width"] >= r["via2.1a"] + 2 * r["via2.4"], name   # a via2 lands


def test_edge_keepouts_are_half_spacings():
    r = rules.load()
    k = r.template["edge_keepout"]
    assert k["diff"] * 2 >= r["difftap.3"] and k["poly"] * 2 >= r["poly.2"]
    assert k["diff"] >= r["nsd.2"] / 2 + r["nsd.5a"] - 1e-9   # generated implants of neighbours stay apart
    assert k["hvt_gate"] >= r["hvtp.2"] / 2 + r.template["hvtp_grow"] - 1e-9
    assert k["li"] * 2 >= r["li.3"] and k["island_nwell"] >= r["nwell.2a"]


def test_damaged_rules_file_is_refused(tmp_path):
    bad = tmp_path / "rules.yaml"
    text = rules.RULES_FILE.read_text().replace("count: 12", "count: 11")
    bad.write_text(text)
    import pytest
    from alkeep.errors import AlkeepError
    with pytest.raises(AlkeepError, match="site height"):
        rules.load(bad)
