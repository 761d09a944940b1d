"""tie: HI from a pfet whose gate a diode-connected nfet holds low; LO from an nfet whose gate a
diode-connected pfet holds high. No gate meets a rail, and there is one stable state."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet


def schematic(wn=0.68, wp=1.02):
    m = h.Module(name="tie")
    m.HI, m.LO = h.Output(), h.Output()
    add_supplies(m)
    m.a, m.b = h.Signal(), h.Signal()
    m.mna = nfet(wn)(d=m.a, g=m.a, s=m.VGND, b=m.VNB)      # holds a near VGND
    m.mphi = pfet(wp)(d=m.HI, g=m.a, s=m.VPWR, b=m.VPB)
    m.mpb = pfet(wp)(d=m.b, g=m.b, s=m.VPWR, b=m.VPB)      # holds b near VPWR
    m.mnlo = nfet(wn)(d=m.LO, g=m.b, s=m.VGND, b=m.VNB)
    return m
