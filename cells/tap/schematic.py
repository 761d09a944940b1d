"""tap: no devices; the n-well joins KAPWR and the p-well joins VGND."""
import hdl21 as h

from alkeep.devices import add_supplies


def schematic():
    m = h.Module(name="tap")
    add_supplies(m)
    return m
