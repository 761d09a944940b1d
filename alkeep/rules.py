"""The template and rule values, read from rules/sky130_template.yaml (the one place they live)."""
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from . import REPO
from .errors import AlkeepError

RULES_FILE = REPO / "rules" / "sky130_template.yaml"
GRID = 0.005  # Magic's internal grid for sky130A (magscale 1 2 on a 10 nm lambda)


@dataclass(frozen=True)
class Rules:
    rules: dict
    template: dict
    magic_types: dict

    def __getitem__(self, rule_id: str) -> float:
        try:
            return self.rules[rule_id]["value"]
        except KeyError:
            raise AlkeepError(f"{RULES_FILE}: no rule '{rule_id}'") from None

    # Grid geometry -------------------------------------------------------
    @property
    def column_pitch(self) -> float:
        return self.template["column_pitch"]

    @property
    def track_pitch(self) -> float:
        return self.template["tracks"]["pitch"]

    @property
    def site_width(self) -> float:
        return self.template["site"]["width"]

    @property
    def row_height(self) -> float:
        return self.template["site"]["height"]

    def x(self, column: float) -> float:
        return snap(column * self.column_pitch)

    def y(self, track: float) -> float:
        return snap(track * self.track_pitch)

    def layer(self, stick_layer: str) -> str:
        return self.magic_types[stick_layer]


def snap(value: float) -> float:
    """Round to Magic's 5 nm grid (values from the data file are exact multiples)."""
    return round(round(value / GRID) * GRID, 4)


@lru_cache(maxsize=None)
def load(path: Path = RULES_FILE) -> Rules:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise AlkeepError(f"{path}: cannot read rules: {exc}") from None
    rules = Rules(data["rules"], data["template"], data["magic_types"])
    height = rules.template["tracks"]["count"] * rules.track_pitch
    if abs(height - rules.row_height) > 1e-9:
        raise AlkeepError(f"{path}: tracks x pitch ({height}) != site height ({rules.row_height})")
    return rules
