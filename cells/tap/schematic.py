"""tap, tap_vpwr: no devices; the n-well joins KAPWR (tap) or VPWR (tap_vpwr), the p-well VGND
(cell.yaml `joins`, checked on the extraction)."""
import hdl21 as h

from alkeep.devices import add_supplies


def schematic():
    m = h.Module(name="tap")
    add_supplies(m)
    return m
