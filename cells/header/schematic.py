"""header: `fingers` pfet_01v8_hvt in parallel, source KAPWR, drain VPWR, gate SLEEP."""
import hdl21 as h

from alkeep.devices import add_supplies, pfet_hvt


def schematic(fingers=2, w=1.19):
    m = h.Module(name="header")
    m.SLEEP = h.Input()
    add_supplies(m)
    for k in range(fingers):
        setattr(m, f"mp{k}", pfet_hvt(w)(d=m.VPWR, g=m.SLEEP, s=m.KAPWR, b=m.VPB))
    return m
