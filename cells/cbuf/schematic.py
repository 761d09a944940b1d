"""cbuf: inverter into a wider inverter; `supply` picks the pull-ups' source rail.

cbuf_ao (kapwr) stays powered while VPWR sleeps and has an off device across KAPWR in each
stage whatever A is: its pfets are pfet_01v8_hvt and every gate L 0.25 (static KAPWR current)."""
import hdl21 as h

from alkeep.devices import add_supplies, nfet, pfet, pfet_hvt


def schematic(supply="vpwr", wn1=0.68, wp1=1.02, wn2=1.02, wp2=1.36):
    m = h.Module(name="cbuf")
    m.A, m.X = h.Input(), h.Output()
    add_supplies(m)
    up = {"vpwr": m.VPWR, "kapwr": m.KAPWR}[supply]
    p, l = (pfet_hvt, 0.25) if supply == "kapwr" else (pfet, 0.15)
    m.mid = h.Signal()
    m.mn1 = nfet(wn1, l)(d=m.mid, g=m.A, s=m.VGND, b=m.VNB)
    m.mp1 = p(wp1, l)(d=m.mid, g=m.A, s=up, b=m.VPB)
    m.mn2 = nfet(wn2, l)(d=m.X, g=m.mid, s=m.VGND, b=m.VNB)
    m.mp2 = p(wp2, l)(d=m.X, g=m.mid, s=up, b=m.VPB)
    return m
