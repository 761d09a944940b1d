"""tie: a pfet pulls HI to VPWR under gate LO; an nfet pulls LO to VGND under gate HI."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet


def schematic(wn=0.68, wp=1.02):
    m = h.Module(name="tie")
    m.HI, m.LO = h.Output(), h.Output()
    add_supplies(m)
    m.mn = nfet(wn)(d=m.LO, g=m.HI, s=m.VGND, b=m.VNB)
    m.mp = pfet(wp)(d=m.HI, g=m.LO, s=m.VPWR, b=m.VPB)
    return m
