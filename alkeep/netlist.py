"""Schematic stage: a cell's Hdl21 module -> SPICE subcircuit (the LVS and simulation reference)."""
import io
import os
import tempfile

import hdl21 as h
import sky130_hdl21 as sky130

from .errors import AlkeepError


def write_schematic(cell) -> str:
    """Write build/cells/<name>/<name>.sch.spice; return its text."""
    module = cell.schematic()
    ports = [p for p in module.ports]
    if ports != cell.all_ports:
        raise AlkeepError(f"{cell.folder}/schematic.py: ports {ports} differ from cell.yaml's {cell.all_ports}")
    module.name = cell.name
    sky130.compile(module)
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    cell.build.mkdir(parents=True, exist_ok=True)
    out = cell.out(".sch.spice")
    if out.is_file() and out.read_text() == text:
        return text
    fd, tmp = tempfile.mkstemp(dir=cell.build, prefix=f".{cell.name}.", suffix=".tmp")  # one per writer
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    return text
