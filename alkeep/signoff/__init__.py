"""Sign-off checks: Magic DRC, KLayout DRC (kit deck), netgen LVS."""
from ..magic import ERROR_MARK, run_magic, tcl_quote  # noqa: F401
