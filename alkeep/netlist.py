"""Schematic stage: a cell's Hdl21 module -> SPICE subcircuit (the LVS and simulation reference)."""
import io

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
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return text
