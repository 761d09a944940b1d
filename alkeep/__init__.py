"""Alkeep: a source-coupled-logic standard-cell library for SKY130."""
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
__version__ = "0.1.0"
