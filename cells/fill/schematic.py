"""fill: no devices."""
import hdl21 as h

from alkeep.devices import add_supplies


def schematic():
    m = h.Module(name="fill")
    add_supplies(m)
    return m
