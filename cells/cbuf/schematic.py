"""cbuf: inverter into a wider inverter; `supply` picks the pull-ups' source rail."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet


def schematic(supply="vpwr", wn1=0.68, wp1=1.02, wn2=1.02, wp2=1.36):
    m = h.Module(name="cbuf")
    m.A, m.X = h.Input(), h.Output()
    add_supplies(m)
    up = {"vpwr": m.VPWR, "kapwr": m.KAPWR}[supply]
    m.mid = h.Signal()
    m.mn1 = nfet(wn1)(d=m.mid, g=m.A, s=m.VGND, b=m.VNB)
    m.mp1 = pfet(wp1)(d=m.mid, g=m.A, s=up, b=m.VPB)
    m.mn2 = nfet(wn2)(d=m.X, g=m.mid, s=m.VGND, b=m.VNB)
    m.mp2 = pfet(wp2)(d=m.X, g=m.mid, s=up, b=m.VPB)
    return m
