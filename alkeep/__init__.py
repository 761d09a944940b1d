"""Alkeep: a source-coupled-logic standard-cell library for SKY130."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
# ALKEEP_BUILD moves the build folder (each parallel test worker has its own)
BUILD = Path(os.environ.get("ALKEEP_BUILD") or REPO / "build").resolve()
__version__ = "0.1.0"
